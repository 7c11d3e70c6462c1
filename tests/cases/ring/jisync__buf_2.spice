* jisync__buf_2, a stand-in for the extracted netlist with its port order
.subckt jisync__buf_2 A VGND VNB VPB VPWR X
X0 VPWR A n1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
X1 VPWR n1 X VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X2 VGND A n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X3 VGND n1 X VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends jisync__buf_2
