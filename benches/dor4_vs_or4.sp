dor4_vs_or4: gw_dor4_1 extracted beside sky130_fd_sc_hd__or4_1 extracted and plain
.control
set num_threads=1
set rndseed=1
set ngbehavior=hsa
set ng_nomodcheck
set noglob
shell mkdir -p build/benches

* the extracted or4_1 has the kit's subcircuit name, so the deck includes a renamed copy
* no copy is written unless exactly one .subckt line, or4_1's, and one .ends line match, and the include of the copy then fails
set or4 = build/extracted/sky130_fd_sc_hd__or4_1.spice
set copy = build/benches/sky130_fd_sc_hd__or4_1_extracted.spice
shell sh -c "rm -f $copy; if grep -ciE '^[.]subckt ' $or4 | grep -qx 1 && grep -ciE '^[.]subckt sky130_fd_sc_hd__or4_1 ' $or4 | grep -qx 1 && grep -ciE '^[.]ends( |$)' $or4 | grep -qx 1; then sed -E -e 's/^[.]subckt sky130_fd_sc_hd__or4_1 /.subckt sky130_fd_sc_hd__or4_1_extracted /I' -e 's/^[.]ends.*/.ends/I' $or4 > $copy; else echo error: $or4 does not hold exactly one .subckt line, of sky130_fd_sc_hd__or4_1, and one .ends line; fi"

set corners = ( tt ss )
set temps = ( 25 100 )
set vdds = ( 1.80 1.60 )
* or4_1 pin A capacitance in the kit's liberty
set or4_a_cap_liberty = ( 1.438e-15 1.373e-15 )

* full ramp of the liberty slew point, which is measured from 20 to 80 %
let ramp = 0.0531329e-9/0.6

let k = 1
while k le 2
  set c = $corners[$&k]
  set vdd = $vdds[$&k]

  * the kit's paths go through a file because circbyline lowercases its lines
  * ngspice puts in PDK_ROOT from the environment, and without it the library is not found and the run stops
  shell sh -c "rm -f build/benches/dor4_vs_or4_kit.inc; echo .lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $c > build/benches/dor4_vs_or4_kit.inc; echo .include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice >> build/benches/dor4_vs_or4_kit.inc"

  circbyline dor4_vs_or4 $c
  circbyline .include build/benches/dor4_vs_or4_kit.inc
  circbyline .temp $temps[$&k]
  circbyline .param vdd=$vdd ramp=$&ramp
  circbyline .include build/extracted/gw_dor4_1.spice
  circbyline .include $copy
  circbyline VDD vdd 0 {vdd}
  circbyline VCLK clk 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 4n {vdd} {4n+ramp} 0 7n 0 {7n+ramp} {vdd})
  circbyline VAG ag 0 pwl(0 0 0.5n 0 {0.5n+ramp} {vdd} 5n {vdd} {5n+ramp} 0 8n 0 {8n+ramp} {vdd})
  circbyline XG ag 0 0 0 clk 0 0 vdd vdd xg gw_dor4_1
  circbyline CXG xg 0 3.4f
  * or4_1 extracted and plain, each with its own source of the same wave
  circbyline VAR ar 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 4n {vdd} {4n+ramp} 0)
  circbyline XR ar 0 0 0 0 0 vdd vdd xr sky130_fd_sc_hd__or4_1_extracted
  circbyline CXR xr 0 3.4f
  circbyline VAP ap 0 pwl(0 0 1n 0 {1n+ramp} {vdd} 4n {vdd} {4n+ramp} 0)
  circbyline XP ap 0 0 0 0 0 vdd vdd xp sky130_fd_sc_hd__or4_1
  circbyline CXP xp 0 3.4f
  circbyline .end

  save v(clk) v(ag) v(xg) v(ar) v(xr) v(ap) v(xp) i(vag) i(var) i(vap)
  tran 1p 11n 0 1p

  let vh = $vdd/2
  set measures = ( dor4_rise dor4_fall or4_rise or4_fall or4p_rise or4p_fall dor4_q or4_q or4p_q )
  * a failed measure leaves this placeholder, which stops the run below
  foreach m $measures
    let $m = -1e99
  end

  * delays, A of dor4 high before CLK rises
  meas tran dor4_rise trig v(clk) val=vh rise=1 targ v(xg) val=vh rise=1
  meas tran dor4_fall trig v(clk) val=vh fall=1 targ v(xg) val=vh fall=1
  meas tran or4_rise trig v(ar) val=vh rise=1 targ v(xr) val=vh rise=1
  meas tran or4_fall trig v(ar) val=vh fall=1 targ v(xr) val=vh fall=1
  meas tran or4p_rise trig v(ap) val=vh rise=1 targ v(xp) val=vh rise=1
  meas tran or4p_fall trig v(ap) val=vh fall=1 targ v(xp) val=vh fall=1

  * charge drawn by a rising A, integrated until the cell settles so that it includes the miller charge
  * dor4 in evaluation with CLK high, B C D low and DYN precharged
  meas tran dor4_q integ i(vag) from=8n to=10.5n
  * or4, extracted and plain, with B C D low
  meas tran or4_q integ i(var) from=1n to=3.5n
  meas tran or4p_q integ i(vap) from=1n to=3.5n

  foreach m $measures
    if $m eq -1e99
      echo "error: measure $m failed at $c"
      quit 1
    end
  end

  let dor4_rise_ps = dor4_rise*1e12
  let dor4_fall_ps = dor4_fall*1e12
  let or4_rise_ps = or4_rise*1e12
  let or4_fall_ps = or4_fall*1e12
  let or4p_rise_ps = or4p_rise*1e12
  let or4p_fall_ps = or4p_fall*1e12
  let dor4_cap_ff = -dor4_q/$vdd*1e15
  let or4_cap_ff = -or4_q/$vdd*1e15
  let or4p_cap_ff = -or4p_q/$vdd*1e15
  let rise_ratio = dor4_rise/or4_rise
  let rise_ratio_p = dor4_rise/or4p_rise
  let cap_ratio = dor4_cap_ff/or4_cap_ff
  let cap_ratio_p = dor4_cap_ff/or4p_cap_ff
  let liberty_ratio_p = or4p_cap_ff/($or4_a_cap_liberty[$&k]*1e15)
  echo "dor4_clk_x_rise_ps_$c = $&dor4_rise_ps"
  echo "dor4_clk_x_fall_ps_$c = $&dor4_fall_ps"
  echo "or4_a_x_rise_ps_$c = $&or4_rise_ps"
  echo "or4_a_x_fall_ps_$c = $&or4_fall_ps"
  echo "or4_plain_a_x_rise_ps_$c = $&or4p_rise_ps"
  echo "or4_plain_a_x_fall_ps_$c = $&or4p_fall_ps"
  echo "dor4_a_cap_ff_$c = $&dor4_cap_ff"
  echo "or4_a_cap_ff_$c = $&or4_cap_ff"
  echo "or4_plain_a_cap_ff_$c = $&or4p_cap_ff"
  echo "dor4_over_or4_rise_$c = $&rise_ratio"
  echo "dor4_over_or4_plain_rise_$c = $&rise_ratio_p"
  echo "dor4_over_or4_a_cap_$c = $&cap_ratio"
  echo "dor4_over_or4_plain_a_cap_$c = $&cap_ratio_p"
  echo "or4_plain_a_cap_over_liberty_$c = $&liberty_ratio_p"

  destroy all
  remcirc
  let k = k + 1
end
quit 0
.endc
.end
