* jisync__dfrtp_1, written by jisync::write_schematic from the topology in tcl/cells/dfrtp_1.tcl
* widths mn 1.360 mp 1.330 fb 1.020 fbp 0.655 lvt 0 smn 1.360 smp 0.990 kn 0.680 kp 0.650
.subckt jisync__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
XKN1 clkn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKP1 clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XKN2 clkp clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKP2 clkp clkn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
XMN mb m VGND VNB sky130_fd_pr__nfet_01v8 w=1.36 l=0.15
XMP mb m VPWR VPB sky130_fd_pr__pfet_01v8 w=1.33 l=0.15
XN2 x1 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3 m clkn x1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2 x2 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP3 m clkp x2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN4 m clkp x3 VNB sky130_fd_pr__nfet_01v8 w=1.02 l=0.15
XN5 x3 mb x4 VNB sky130_fd_pr__nfet_01v8 w=1.02 l=0.15
XN6 x4 RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=1.02 l=0.15
XP4 m clkn x5 VPB sky130_fd_pr__pfet_01v8 w=0.655 l=0.15
XP5 x5 mb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.655 l=0.15
XP6 x5 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN7 y1 m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN8 s clkp y1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP7 y2 m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP8 s clkn y2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN9 s clkn x7 VNB sky130_fd_pr__nfet_01v8 w=0.68 l=0.15
XN10 x7 sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.68 l=0.15
XP9 s clkp x8 VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XP10 x8 sb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XN11 x6 RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=1.36 l=0.15
XN12 sb s x6 VNB sky130_fd_pr__nfet_01v8 w=1.36 l=0.15
XP11 sb RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP12 sb s VPWR VPB sky130_fd_pr__pfet_01v8 w=0.99 l=0.15
XN13 Q sb VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP13 Q sb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends jisync__dfrtp_1
