tdp5_pulse netlist (sourced by benches/tdp5_pulse.sp)
.include build/benches/tdp5_pulse_corner.inc
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/benches/gw_tdp5_1.cdl
VDD VDD 0 {vdd}
VA A 0 pwl(0 0 1n 0 1.05n {vdd} 6n {vdd} 6.05n 0)
XT A 0 0 VDD VDD Y gw_tdp5_1
CY Y 0 5f
XDRV A 0 0 VDD VDD N1 sky130_fd_sc_hd__inv_1
XFO N1 0 0 VDD VDD N2 sky130_fd_sc_hd__inv_1
XL1 N2 0 0 VDD VDD N3A sky130_fd_sc_hd__inv_1
XL2 N2 0 0 VDD VDD N3B sky130_fd_sc_hd__inv_1
XL3 N2 0 0 VDD VDD N3C sky130_fd_sc_hd__inv_1
XL4 N2 0 0 VDD VDD N3D sky130_fd_sc_hd__inv_1
.end
