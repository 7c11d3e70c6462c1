* jisync__sync2rtp_1, written by jisync::write_schematic from the topology in tcl/cells/sync2rtp_1.tcl
* widths mn 1.360 mp 1.330 fb 1.020 fbp 0.655 lvt 0 smn 1.360 smp 0.990 kn 0.680 kp 0.650
.subckt jisync__sync2rtp_1 CLK D RESET_B VGND VNB VPB VPWR Q
XKN1 clkn CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XKP1 clkn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.28 l=0.15
XKN2 clkp clkn VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XKP2 clkp clkn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.28 l=0.15
XMN_1 mb_1 m_1 VGND VNB sky130_fd_pr__nfet_01v8 w=1.36 l=0.15
XMP_1 mb_1 m_1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.33 l=0.15
XN2_1 x1_1 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3_1 m_1 clkn x1_1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2_1 x2_1 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP3_1 m_1 clkp x2_1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN4_1 m_1 clkp x3_1 VNB sky130_fd_pr__nfet_01v8 w=1.02 l=0.15
XN5_1 x3_1 mb_1 x4_1 VNB sky130_fd_pr__nfet_01v8 w=1.02 l=0.15
XN6_1 x4_1 RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=1.02 l=0.15
XP4_1 m_1 clkn x5_1 VPB sky130_fd_pr__pfet_01v8 w=0.655 l=0.15
XP5_1 x5_1 mb_1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.655 l=0.15
XP6_1 x5_1 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN7_1 y1_1 m_1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN8_1 s_1 clkp y1_1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP7_1 y2_1 m_1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP8_1 s_1 clkn y2_1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN9_1 s_1 clkn x7_1 VNB sky130_fd_pr__nfet_01v8 w=0.68 l=0.15
XN10_1 x7_1 sb_1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.68 l=0.15
XP9_1 s_1 clkp x8_1 VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XP10_1 x8_1 sb_1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XN11_1 x6_1 RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=1.36 l=0.15
XN12_1 sb_1 s_1 x6_1 VNB sky130_fd_pr__nfet_01v8 w=1.36 l=0.15
XP11_1 sb_1 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP12_1 sb_1 s_1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.99 l=0.15
XN13_1 q1 sb_1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP13_1 q1 sb_1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMN_2 mb_2 m_2 VGND VNB sky130_fd_pr__nfet_01v8 w=1.36 l=0.15
XMP_2 mb_2 m_2 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.33 l=0.15
XN2_2 x1_2 q1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN3_2 m_2 clkn x1_2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP2_2 x2_2 q1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP3_2 m_2 clkp x2_2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN4_2 m_2 clkp x3_2 VNB sky130_fd_pr__nfet_01v8 w=1.02 l=0.15
XN5_2 x3_2 mb_2 x4_2 VNB sky130_fd_pr__nfet_01v8 w=1.02 l=0.15
XN6_2 x4_2 RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=1.02 l=0.15
XP4_2 m_2 clkn x5_2 VPB sky130_fd_pr__pfet_01v8 w=0.655 l=0.15
XP5_2 x5_2 mb_2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.655 l=0.15
XP6_2 x5_2 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XN7_2 y1_2 m_2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XN8_2 s_2 clkp y1_2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XP7_2 y2_2 m_2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XP8_2 s_2 clkn y2_2 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XN9_2 s_2 clkn x7_2 VNB sky130_fd_pr__nfet_01v8 w=0.68 l=0.15
XN10_2 x7_2 sb_2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.68 l=0.15
XP9_2 s_2 clkp x8_2 VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XP10_2 x8_2 sb_2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XN11_2 x6_2 RESET_B VGND VNB sky130_fd_pr__nfet_01v8 w=1.36 l=0.15
XN12_2 sb_2 s_2 x6_2 VNB sky130_fd_pr__nfet_01v8 w=1.36 l=0.15
XP11_2 sb_2 RESET_B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP12_2 sb_2 s_2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.99 l=0.15
XN13_2 Q sb_2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XP13_2 Q sb_2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends jisync__sync2rtp_1
