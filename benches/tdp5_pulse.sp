* tdp5_pulse.sp
* Runs: gw_tdp5_1 pulse widths and sky130_fd_sc_hd__inv_1 FO4 at two corners in one
*   session: tt, 25 C, VDD 1.80 V; ss, 100 C, VDD 1.60 V.
* Case pulse: XT, Y loaded with 5 fF. A rises at 1.025 ns and falls at 6.025 ns (50 %,
*   50 ps edges, 5 ns apart).
* Case fo4: source A drives inv_1 XDRV into N1; inv_1 XFO drives N2 loaded by four inv_1
*   XL1..XL4 (outputs open). N1 rise to N2 fall and N1 fall to N2 rise at 50 % VDD.
* Step: tran tstep 1 ps, tmax 1 ps, to 11 ns.
* Netlist: benches/tdp5_pulse.cir. The deck converts the CDL M-lines to X-lines into
*   build/benches/gw_tdp5_1.cdl and writes the corner lines into build/benches/tdp5_pulse_corner.inc.
* Usage: from the repo root, ngspice -b benches/tdp5_pulse.sp
* Prints: per corner CORNER in (tt, ss):
*   ymax_rise_CORNER, ymax_fall_CORNER = highest Y level in the pulse after the rising and
*     the falling A edge, in V.
*   pw_rise_CORNER, pw_fall_CORNER = Y pulse width at 50 % VDD after the rising and the
*     falling A edge, in s.
*   fo4_tphl_CORNER, fo4_tplh_CORNER = inv_1 FO4 delays (N2 falling, N2 rising), in s.
*   fo4_CORNER = mean of fo4_tphl and fo4_tplh, in s.
.control
set num_threads=1
set rndseed=1
set ngbehavior=hsa
set ng_nomodcheck
shell mkdir -p build/benches
shell sed -n "s/^M/X/;w build/benches/gw_tdp5_1.cdl" cells/gw_tdp5_1/gw_tdp5_1.cdl
set corners = ( tt ss )
set temps = ( 25 100 )
set vdds = ( 1.80 1.60 )
let k = 1
while k le 2
  set c = $corners[$&k]
  let vdd = $vdds[$&k]
  let vh = vdd/2
  echo .lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice $c > build/benches/tdp5_pulse_corner.inc
  echo .temp $temps[$&k] >> build/benches/tdp5_pulse_corner.inc
  echo .param vdd=$vdds[$&k] >> build/benches/tdp5_pulse_corner.inc
  source benches/tdp5_pulse.cir
  save v(y) v(n1) v(n2)
  tran 1p 11n 0 1p
  meas tran ymaxr max v(y) from=1n to=6n
  meas tran ymaxf max v(y) from=6n to=11n
  meas tran pwr trig v(y) val=$&vh rise=1 targ v(y) val=$&vh fall=1
  meas tran pwf trig v(y) val=$&vh rise=2 targ v(y) val=$&vh fall=2
  meas tran tphl trig v(n1) val=$&vh rise=1 targ v(n2) val=$&vh fall=1
  meas tran tplh trig v(n1) val=$&vh fall=1 targ v(n2) val=$&vh rise=1
  let fo4 = (tphl+tplh)/2
  echo "ymax_rise_$c = $&ymaxr"
  echo "ymax_fall_$c = $&ymaxf"
  echo "pw_rise_$c = $&pwr"
  echo "pw_fall_$c = $&pwf"
  echo "fo4_tphl_$c = $&tphl"
  echo "fo4_tplh_$c = $&tplh"
  echo "fo4_$c = $&fo4"
  destroy all
  remcirc
  let k = k + 1
end
.endc
.end
