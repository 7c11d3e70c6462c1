* jisync__fill_1, written by jisync::write_schematic from the topology in tcl/cells/fill_1.tcl
* widths
.subckt jisync__fill_1 VGND VNB VPB VPWR
.ends jisync__fill_1
