* jisync__buf_2, written by jisync::write_schematic from the topology in tcl/cells/buf_2.tcl
* widths mn1 0.420 mp1 0.640 mn2 0.650 mp2 1.000
.subckt jisync__buf_2 A VGND VNB VPB VPWR X
XMN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN2A X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN2B X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP2A X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP2B X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends jisync__buf_2
