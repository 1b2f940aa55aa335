dor4_keeper_low netlist (sourced by benches/dor4_keeper_low.sp)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 100
.include build/benches/gw_dor4_1.cdl
* gw_dor4_1_hk: gw_dor4_1 without MKN (half keeper). Devices as in the CDL, X-lines.
.subckt gw_dor4_1_hk A B C D CLK VGND VNB VPB VPWR X
XPRE DYN CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XA DYN A F VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XB DYN B F VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XC DYN C F VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XD DYN D F VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XFOOT F CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XKP DYN X VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNO X DYN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XPO X DYN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.90 l=0.15
.ends
VDD VDD 0 1.6
VCLK CLK 0 pwl(0 0 0.975n 0 1.025n 1.6)
VA A 0 pwl(0 0 2n 0 2.05n 1.6 3n 1.6 3.05n 0)
.include build/benches/dor4_keeper_low_dut.inc
.end
