* gw_dor4_1: footed domino OR4 with a full keeper, X = CLK & (A | B | C | D)
* MKP is the keeper pfet, MKN the keeper nfet that holds DYN low through the foot once the
* input that discharged it has fallen.
* The inputs are 0.58 um, the widest that one contact serves, because A's load stays under
* or4_1's at that width. The foot is wider than the inputs, since it is in series with each of
* them. MKP's 0.30 um gate weakens the keeper against the falling DYN. MPO has two fingers for
* a rise near or4_1's.
.subckt gw_dor4_1 A B C D CLK VGND VNB VPB VPWR X
MPRE DYN CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MA DYN A F VNB sky130_fd_pr__nfet_01v8 w=0.58 l=0.15
MB DYN B F VNB sky130_fd_pr__nfet_01v8 w=0.58 l=0.15
MC DYN C F VNB sky130_fd_pr__nfet_01v8 w=0.58 l=0.15
MD DYN D F VNB sky130_fd_pr__nfet_01v8 w=0.58 l=0.15
MFOOT F CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.68 l=0.15
MKP DYN X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.30
MKN DYN X F VNB sky130_fd_pr__nfet_01v8 w=0.58 l=0.15
MNO X DYN VGND VNB sky130_fd_pr__nfet_01v8 w=0.45 l=0.15
MPO1 X DYN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
MPO2 X DYN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.96 l=0.15
.ends
