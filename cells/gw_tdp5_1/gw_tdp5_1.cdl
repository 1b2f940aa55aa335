* gw_tdp5_1: transition pulse generator, Y pulses high on each edge of A
* B is A delayed and inverted by five long-channel inverters; Y = XNOR(A, B) through
* NB = NAND(A, B) and Y = !((A | B) & NB).
.subckt gw_tdp5_1 A VGND VNB VPB VPWR Y
MN1 S1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.30
MP1 S1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.59 l=0.30
MN2 S2 S1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.30
MP2 S2 S1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.59 l=0.30
MN3 S3 S2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.30
MP3 S3 S2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.59 l=0.30
MN4 S4 S3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.30
MP4 S4 S3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.59 l=0.30
MN5 B S4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.30
MP5 B S4 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.59 l=0.30
MNA NB A M1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MNB M1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MPA NB A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
MPB NB B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
MOA M2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MOB M2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MONB Y NB M2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MPOA P1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
MPOB Y B P1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
MPONB Y NB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15
.ends
