* gw_tdp5_1: transition pulse generator. Five long-channel inverters into an XNOR;
* Y is a high pulse on each edge of A.
* Hand-written schematic; ports in hd order: inputs, VGND VNB VPB VPWR, outputs.
*
* Function: B is A delayed and inverted by the chain. At rest A != B and Y = XNOR(A, B)
* is low; after an edge of A, A == B until the chain catches up, so Y pulses high for
* about the chain's delay.
*
* Chain: five inverters, nfet_01v8 0.42/0.30 and pfet_01v8_hvt 0.59/0.30 (the nfet at the
* width of hd's _1 inputs, the pfet 1.4 times wider, the source's mobility ratio).
* First channel length: L = 0.30 um (k = 2 of the chain study's L = 0.15 um * k).
* Reason: a sweep of k = 1 to 5 on an earlier sizing of this schematic (OAI pfets 1.0 um;
* its deck was not kept) gave Y pulses of 174 and 41 ps at k = 1 (rising, falling A),
* 375 and 340 ps at k = 2, 671 and 691 ps at k = 3, at tt, 1.80 V, 5 fF on Y. k = 1 gives a
* falling-edge pulse too short to discharge a dynamic node; k = 3 and up come near 10 FO4,
* past which a D change 10 FO4 before the rising edge could still write.
* Run on these sizes: `ngspice -b benches/tdp5_pulse.sp`, 5 fF on Y:
*   tt 25 C 1.80 V: pulses 374 ps (rising A) and 278 ps (falling A); FO4 of hd inv_1 58.5 ps.
*   ss 100 C 1.60 V: pulses 589 ps and 438 ps; FO4 81.2 ps.
*   The falling-A pulse peaks at 1.68 V (tt) and 1.51 V (ss), 93 and 94 % of VDD: it rises
*   through MPOA and MPOB in series, and MPOA is held to 0.56 um (listed in signoff/pending).
* The chain study re-sizes it (Order 12).
*
* XNOR: NAND2(A, B) -> NB, then OAI21: Y = !((A | B) & NB).
* - NAND2: nfets 0.65/0.15 in series, pfets 0.65/0.15 in parallel.
* - OAI21: nfets for A and B 0.42/0.15 in parallel, NB's nfet 0.61/0.15 in series
*   (0.61 um keeps its nsdm under the frame's band at the cell's right side);
*   pfets for A and B in series, A's 0.56/0.15 (the widest pfet under a gate contact in
*   the frame's row B) and B's 0.90/0.15; NB's pfet 0.90/0.15.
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
MOA M2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MOB M2 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MONB Y NB M2 VNB sky130_fd_pr__nfet_01v8 w=0.61 l=0.15
MPOA P1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.56 l=0.15
MPOB Y B P1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.90 l=0.15
MPONB Y NB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.90 l=0.15
.ends
