* jisync__conb_1, written by jisync::write_schematic from the topology in tcl/cells/conb_1.tcl
* widths mn 0.420 mp 0.420
.subckt jisync__conb_1 VGND VNB VPB VPWR HI LO
XMN LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP HI LO VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends jisync__conb_1
