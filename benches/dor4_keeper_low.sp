* dor4_keeper_low.sp
* Runs: gw_dor4_1 holding a discharged DYN at ss, 100 C, VDD 1.60 V. CLK rises at 1.00 ns
*   (50 %) and stays high. A pulses high from 2.025 ns to 3.025 ns (50 % points, 50 ps
*   edges). B, C, D tie to VGND. The transient ends 100 us after A falls (100.003025 us).
* Cases: full = gw_dor4_1 as drawn (MKP + MKN). half = gw_dor4_1_hk, the same devices
*   without MKN (benches/dor4_keeper_low.cir). One transient per case, one session.
* Step: tran tstep 10 ps, tmax 100 ps over the whole 100.005 us.
* Netlist: benches/dor4_keeper_low.cir. The deck converts the CDL M-lines to X-lines into
*   build/benches/gw_dor4_1.cdl and writes the DUT line into build/benches/dor4_keeper_low_dut.inc.
* Usage: from the repo root, ngspice -b benches/dor4_keeper_low.sp
* Prints: per case CASE in (full, half):
*   dyn_rise_CASE = time from A falling (0.80 V) to DYN rising past 0.80 V, in s, or none.
*   dyn_max_CASE  = the highest DYN level from A falling to the end, in V.
*   x_at_100us_CASE = X level 100 us after A falls, in V.
.control
set num_threads=1
set rndseed=1
set ngbehavior=hsa
set ng_nomodcheck
shell mkdir -p build/benches
shell sed -n "s/^M/X/;w build/benches/gw_dor4_1.cdl" cells/gw_dor4_1/gw_dor4_1.cdl
set cases = ( full half )
set duts = ( gw_dor4_1 gw_dor4_1_hk )
let k = 1
while k le 2
  set case = $cases[$&k]
  echo XDUT A 0 0 0 CLK 0 0 VDD VDD X $duts[$&k] > build/benches/dor4_keeper_low_dut.inc
  source benches/dor4_keeper_low.cir
  save v(a) v(xdut.dyn) v(x)
  tran 10p 100.005u 0 100p
  meas tran dynmax max v(xdut.dyn) from=3.025n to=100.003025u
  meas tran xend find v(x) at=100.003025u
  if dynmax gt 0.8
    meas tran tdyn trig v(a) val=0.8 fall=1 targ v(xdut.dyn) val=0.8 rise=1
    echo "dyn_rise_$case = $&tdyn"
  else
    echo "dyn_rise_$case = none"
  end
  echo "dyn_max_$case = $&dynmax"
  echo "x_at_100us_$case = $&xend"
  destroy all
  remcirc
  let k = k + 1
end
.endc
.end
