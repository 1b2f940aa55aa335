* gw_dor4_1 as its CDL, in the form that signoff extract writes, for the keeper bench's filter tests
.subckt gw_dor4_1 A B C D CLK VGND VNB VPB VPWR X
X0 dyn CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X1 dyn A f VNB sky130_fd_pr__nfet_01v8 w=0.58 l=0.15
X2 dyn B f VNB sky130_fd_pr__nfet_01v8 w=0.58 l=0.15
X3 dyn C f VNB sky130_fd_pr__nfet_01v8 w=0.58 l=0.15
X4 dyn D f VNB sky130_fd_pr__nfet_01v8 w=0.58 l=0.15
X5 f CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.68 l=0.15
X6 dyn X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.3
X7 dyn X f VNB sky130_fd_pr__nfet_01v8 w=0.58 l=0.15
X8 X dyn VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
X9 X dyn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
X10 X dyn VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
.ends
