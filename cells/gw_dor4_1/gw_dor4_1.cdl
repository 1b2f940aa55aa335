* gw_dor4_1: footed domino OR4 with a full keeper and an output inverter.
* Hand-written schematic; ports in hd order: inputs, VGND VNB VPB VPWR, outputs.
*
* Function: X = CLK & (A | B | C | D). CLK low precharges DYN high (X low);
* CLK high evaluates: any input high discharges DYN through the foot and X rises.
*
* Devices (W, L in um):
* - MPRE  pfet_01v8_hvt 0.42/0.15, gate CLK: precharges DYN while CLK is low.
* - MA MB MC MD  nfet_01v8 0.42/0.15: the OR, from DYN to the foot node F.
* - MFOOT nfet_01v8 0.42/0.15, gate CLK: the foot, F to VGND, open while CLK is low,
*   so no input can fight the precharge.
* - MKP   pfet_01v8_hvt 0.42/0.15, gate X: holds DYN high while X is low.
* - MKN   nfet_01v8 0.42/0.15, gate X, DYN to F: holds DYN low while X is high and
*   CLK is high, after every input has fallen back low (second review, case 3). It meets
*   VGND only through the foot, so it never fights the precharge. Run
*   `ngspice -b benches/dor4_keeper_low.sp` (ss, 100 C, 1.60 V, 100 us with CLK high after
*   A's pulse): with MKN DYN stays at 0.15 mV; without it DYN rises to 66 mV and is still
*   rising at 100 us, and X stays high. Hotter corners (ff, 125 C) come with Order 13.
* - MNO/MPO nfet_01v8 0.65/0.15, pfet_01v8_hvt 0.90/0.15: the output inverter, X = !DYN.
*   0.90 um is the widest pfet under the frame's gate-contact band.
* Keeper sizes: one input nfet in series with the foot, both 0.42 um, pulls DYN below the
* inverter's threshold against MKP. Run `ngspice -b benches/dor4_eval.sp`, 5 fF on X:
* CLK to X 171 ps at tt 25 C 1.80 V and 292 ps at ss 100 C 1.60 V, X at full VDD; all four
* inputs held at one DC level during evaluation flip X at 1.02 V (tt) and 1.01 V (ss).
* The study's noise-margin and hold rows re-size them.
.subckt gw_dor4_1 A B C D CLK VGND VNB VPB VPWR X
MPRE DYN CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MA DYN A F VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MB DYN B F VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MC DYN C F VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MD DYN D F VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MFOOT F CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MKP DYN X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MKN DYN X F VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MNO X DYN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MPO X DYN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.90 l=0.15
.ends
