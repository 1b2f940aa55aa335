* dor4_eval.sp
* Runs: gw_dor4_1 evaluation and DC noise margin at two corners in one session:
*   tt, 25 C, VDD 1.80 V; ss, 100 C, VDD 1.60 V.
* Case eval: XE, X loaded with 5 fF. CLK low precharges DYN from 0 s. A rises at 0.525 ns
*   (50 %, 50 ps edge) while CLK is low. CLK rises at 1.025 ns (50 %, 50 ps edge).
*   B, C, D tie to VGND. tran tstep 1 ps, tmax 1 ps, to 4 ns.
* Case nm: XN, CLK tied to VDD, A B C D on one source VIN. .nodeset holds X of XN at 0 V,
*   so the sweep starts with DYN precharged. dc VIN 0 V to VDD, step 1 mV. The sweep runs
*   past 0.80 V because X of XN stays below VDD/2 up to 0.80 V at both corners.
* Netlist: benches/dor4_eval.cir. The deck converts the CDL M-lines to X-lines into
*   build/benches/gw_dor4_1.cdl and writes the corner lines into build/benches/dor4_eval_corner.inc.
* Usage: from the repo root, ngspice -b benches/dor4_eval.sp
* Prints: per corner CORNER in (tt, ss):
*   tclk_x_CORNER = CLK rise (50 %) to X rise (50 %), in s.
*   xmax_CORNER   = highest X level in the eval case, in V.
*   xmax_frac_CORNER = xmax / VDD; above 0.90 means input nfet and foot overpower MKP.
*   x_vin0_CORNER = X level at VIN = 0 V in the nm case, in V (checks the start state).
*   x_vin080_CORNER = X level at VIN = 0.80 V in the nm case, in V.
*   vin_trip_CORNER = VIN at which X of XN rises past VDD/2, in V.
.control
set num_threads=1
set rndseed=1
set ngbehavior=hsa
set ng_nomodcheck
shell mkdir -p build/benches
shell sed -n "s/^M/X/;w build/benches/gw_dor4_1.cdl" cells/gw_dor4_1/gw_dor4_1.cdl
set corners = ( tt ss )
set temps = ( 25 100 )
set vdds = ( 1.80 1.60 )
let k = 1
while k le 2
  set c = $corners[$&k]
  let vdd = $vdds[$&k]
  let vh = vdd/2
  echo .lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice $c > build/benches/dor4_eval_corner.inc
  echo .temp $temps[$&k] >> build/benches/dor4_eval_corner.inc
  echo .param vdd=$vdds[$&k] >> build/benches/dor4_eval_corner.inc
  source benches/dor4_eval.cir
  save v(clk) v(xe)
  tran 1p 4n 0 1p
  meas tran tclkx trig v(clk) val=$&vh rise=1 targ v(xe) val=$&vh rise=1
  meas tran xmax max v(xe)
  let xfrac = xmax/vdd
  echo "tclk_x_$c = $&tclkx"
  echo "xmax_$c = $&xmax"
  echo "xmax_frac_$c = $&xfrac"
  destroy all
  save v(xn)
  dc VIN 0 $&vdd 0.001
  meas dc x0 find v(xn) at=0
  meas dc x080 find v(xn) at=0.8
  meas dc vtrip when v(xn)=$&vh rise=1
  echo "x_vin0_$c = $&x0"
  echo "x_vin080_$c = $&x080"
  echo "vin_trip_$c = $&vtrip"
  destroy all
  remcirc
  let k = k + 1
end
.endc
.end
