* jisync__tapvpwrvgnd_1, written by jisync::write_schematic from the topology in tcl/cells/tapvpwrvgnd_1.tcl
* widths
.subckt jisync__tapvpwrvgnd_1 VGND VPWR
.ends jisync__tapvpwrvgnd_1
