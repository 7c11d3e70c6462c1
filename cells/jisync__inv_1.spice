* jisync__inv_1, written by jisync::write_schematic from the topology in tcl/cells/inv_1.tcl
* widths mn 0.650 mp 1.000
.subckt jisync__inv_1 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends jisync__inv_1
