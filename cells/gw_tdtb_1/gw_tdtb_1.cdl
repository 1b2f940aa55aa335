* gw_tdtb_1: transition-detecting latch, Q = D while CLK is high, ERROR set by a D change
* while CLK is high and held until the next rising CLK edge with no change of D
*
* Stack order. MP (gate P) meets K and its foot MFOOT (gate CLKP) meets VGND, so F is
* discharged in every high phase and charged only through MP. A P pulse in CLK low then
* shares K with F while MPRE is on, and MPRE restores it. The case left is a P pulse that
* ends just before the rising edge: K has shared its charge with F and MPRE has little time
* left, so the keeper pfet MKP lifts K back. With the order reversed every rising edge after
* a D change in CLK low would share K with a discharged F. The keeper nfet MKN has a foot of
* its own, MFOOTK, so that it never fights MPRE while CLK is low and F stays small.
*
* P is XOR(D, S3), an AOI22 of D with S3 (D delayed by four stages) and of DN with S2 (D
* delayed and inverted by three). P is high from each D edge until the chain catches up,
* about three stages. A pair of transmission gates fed by the chain was tried instead and
* left P at 1.14 V, because the slow chain stage must charge P through them.
*
* Sizes, all at L = 0.15 um unless given:
*   CLKN and CLKP: 0.42/0.64, as hd's latch. CLKP is CLK delayed by two stages and drives
*     MPRE and the feet. The ERROR latch is clocked by CLK and CLKN instead, so it closes a
*     stage before K starts to precharge, and a rising K cannot reach it.
*   DN: 0.42/0.64, as hd's latch; it drives the Q latch, the chain and the gates.
*   S1, S2 and S3: 0.42/0.42 at L = 0.30, slow stages that set the pulse width.
*   XOR: nfets 0.42, pfets 0.64, two in series on each side; P drives MP's gate only.
*   MP and MFOOT: 0.65, so that the stack of two pulls K below KB's switching point well
*     inside the pulse against MKP.
*   MPRE, MKP, MKN, MFOOTK: 0.42, MPRE to precharge K in a low phase, MKP and MKN a full
*     keeper that holds K high and low with CLK stopped.
*   KB: 0.42/0.42, the keeper's inverter.
*   latches, the clocked inverters and the inverters QN and EN: 0.42/0.42; Q and ERROR:
*     0.65/0.88, hd's nfet of drive 1 and the widest pfet that still leaves a gate-contact
*     row in the band.
.subckt gw_tdtb_1 CLK D VGND VNB VPB VPWR ERROR Q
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
MS1N S1 DN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.30
MS1P S1 DN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.30
MS2N S2 S1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.30
MS2P S2 S1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.30
MS3N S3 S2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.30
MS3P S3 S2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.30
MXN1 P D XA VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MXN2 XA S3 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MXN3 XB S2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MXN4 P DN XB VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MXP1 XU D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
MXP2 XU S3 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
MXP3 P S2 XU VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
MXP4 P DN XU VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
MPRE K CLKP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MP K P F VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MFOOT F CLKP VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MKN K KB FK VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MFOOTK FK CLKP VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MKP K KB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MKBN KB K VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MKBP KB K VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MEIN1 EL K VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MEIN2 EM CLK EL VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MEIP1 EU K VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MEIP2 EM CLKN EU VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MEFN1 EFL EN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MEFN2 EM CLKN EFL VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MEFP1 EFU EN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MEFP2 EM CLK EFU VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MENN EN EM VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MENP EN EM VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MERN ERROR EN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
MERP ERROR EN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.88 l=0.15
.ends
