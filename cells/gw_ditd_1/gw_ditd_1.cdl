* gw_ditd_1: delay-initiated transition detector, Q = D while CLK is high, ERROR set by a D
* change while CLK is high and cleared by RESET or by a D change while CLK is low
*
* S1 to S5 are five long-channel inverters from D, as gw_tdp5_1's chain. XN is XNOR(D, S5), an
* AOI22 of D with S5 and DN with S4, so it pulses low on each D edge until the chain catches
* up. A rising D ends its pulse at S5 and a falling D at S4, so the falling D's pulse is about
* one long stage shorter. X is NOR(XN, RESET), drawn beside the hold cell, so RESET holds X
* low and no write starts while it is high.
*
* The hold cell is a pair of inverters S and SB. While X is high the stack MW1X and MW1C pulls
* SB low when CLKP is high (writes 1), and MW0X and MW0C pulls S low when CLKN is high (writes 0).
* MRST pulls S low while RESET is high, so RESET wins over a write. The X devices sit at the
* storage nodes, so that the clock devices below them never share charge with S or SB while X is
* low, and each write path is a stack of two devices that are not both on in a hold.
*
* Sizes, all at L = 0.15 um unless given:
*   CLKN, CLKP, DN, the Q latch, Q and ERROR: as gw_tdtb_1.
*   S1 to S5: 0.42/0.59 at L = 0.30, gw_tdp5_1's chain, until the chain study picks its own.
*   AOI22: nfets 0.42, pfets 0.64, as gw_tdtb_1's.
*   NOR: nfets 0.65, on the hold cell's strip, pfets 0.64, two in series as the AOI22's.
*   MHN1, MHN2: 0.65, the write stacks' width, so the hold cell's nfets share one strip.
*   MHP1, MHP2: 0.42, hd's least pfet, so that a stack of two 0.65 um nfets pulls its node
*     well below the inverters' switching point inside X's pulse.
*   MW1X, MW1C, MW0X, MW0C: 0.65, hd's nfet of drive 1, for that stack.
*   MRST: 0.65, on the same strip, against MHP2 alone.
.subckt gw_ditd_1 CLK D RESET VGND VNB VPB VPWR ERROR Q
MCKNN CLKN CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MCKNP CLKN CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
MCKPN CLKP CLKN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MCKPP CLKP CLKN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
MDNN DN D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MDNP DN D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
MQIN1 QL DN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MQIN2 QM CLKP QL VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MQIP1 QU DN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MQIP2 QM CLKN QU VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MQFN1 QFL QN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MQFN2 QM CLKN QFL VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MQFP1 QFU QN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MQFP2 QM CLKP QFU VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MQNN QN QM VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MQNP QN QM VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MQN Q QN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MQP Q QN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.88 l=0.15
MS1N S1 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.30
MS1P S1 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.59 l=0.30
MS2N S2 S1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.30
MS2P S2 S1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.59 l=0.30
MS3N S3 S2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.30
MS3P S3 S2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.59 l=0.30
MS4N S4 S3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.30
MS4P S4 S3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.59 l=0.30
MS5N S5 S4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.30
MS5P S5 S4 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.59 l=0.30
MXN1 XN D XA VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MXN2 XA S5 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MXN3 XB S4 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MXN4 XN DN XB VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MXP1 XU D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
MXP2 XU S5 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
MXP3 XN S4 XU VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
MXP4 XN DN XU VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
MNXN X XN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MNXR X RESET VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MPXR XM RESET VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
MPXN X XN XM VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
MHN1 SB S VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MHP1 SB S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MHN2 S SB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MHP2 S SB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MW1X SB X W1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MW1C W1 CLKP VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MW0X S X W0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MW0C W0 CLKN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MRST S RESET VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MERN ERROR SB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MERP ERROR SB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.88 l=0.15
.ends
