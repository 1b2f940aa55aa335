dor4_eval netlist (sourced by benches/dor4_eval.sp)
.include build/benches/dor4_eval_corner.inc
.include build/benches/gw_dor4_1.cdl
VDD VDD 0 {vdd}
VCLK CLK 0 pwl(0 0 1n 0 1.05n {vdd})
VA A 0 pwl(0 0 0.5n 0 0.55n {vdd})
XE A 0 0 0 CLK 0 0 VDD VDD XE gw_dor4_1
CXE XE 0 5f
VIN VIN 0 0
XN VIN VIN VIN VIN VDD 0 0 VDD VDD XN gw_dor4_1
.nodeset v(XN)=0
.end
