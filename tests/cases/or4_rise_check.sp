or4_rise_check: the extracted or4_1's A to X rise and A's capacitance, and gw_dor4_1's CLK to X rise, by other methods than benches/dor4_vs_or4.sp
.control
set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
set noglob
shell mkdir -p build/benches
shell sh -c "rm -f build/benches/or4_rise_check_kit.inc; echo .lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt > build/benches/or4_rise_check_kit.inc"

* the liberty slew point, 0.0531 ns from 20 to 80 %, as a full ramp
let ramp = 0.0531329e-9/0.6

* the extracted netlists, or4_1 under the kit's own name, with B, C and D low and 3.4 fF on X
* XT for or4_1's rise, XC for its capacitance, XD for gw_dor4_1's rise
circbyline or4_rise_check tt
circbyline .include build/benches/or4_rise_check_kit.inc
circbyline .temp 25
circbyline .param ramp=$&ramp
circbyline .include build/extracted/sky130_fd_sc_hd__or4_1.spice
circbyline .include build/extracted/gw_dor4_1.spice
circbyline VDD vdd 0 1.8
circbyline VAT at 0 pwl(0 0 1n 0 {1n+ramp} 1.8)
circbyline XT at 0 0 0 0 0 vdd vdd xt sky130_fd_sc_hd__or4_1
circbyline CXT xt 0 3.4f
circbyline VAC ain 0 dc 0 ac 1
circbyline XC ain 0 0 0 0 0 vdd vdd xc sky130_fd_sc_hd__or4_1
circbyline CXC xc 0 3.4f
* A rises half a nanosecond before CLK, as in the bench, because it charges the foot node F
circbyline VAD ad 0 pwl(0 0 0.5n 0 {0.5n+ramp} 1.8)
circbyline XD ad 0 0 0 at 0 0 vdd vdd xd gw_dor4_1
circbyline CXD xd 0 3.4f
circbyline .end

* rises: each X's samples below half VDD on a 0.1 ps grid from 1 ns, against the crossing of
* its input at the middle of the ramp
save v(xt) v(xd) i(vac)
tran 0.1p 1.5n 1n 1p
linearize
set nodes = ( xt xd )
set names = ( or4_a_x_rise_ps_tt dor4_clk_x_rise_ps_tt )
let j = 1
while j le 2
  set node = $nodes[$&j]
  set name = $names[$&j]
  let below = v($node) lt 0.9
  let n = mean(below)*length(below)
  * X must start below and end above, and cross once, so that the samples below are the first n
  if n lt 1 or n gt length(below) - 1
    echo "error: $node does not cross half VDD from 1 to 1.5 ns"
    quit 1
  end
  let last = n - 1
  if mean(below[0,$&last]) ne 1
    echo "error: $node crosses half VDD more than once"
    quit 1
  end
  let tx = (n - 0.5)*0.1e-12
  let rise_ps = (tx - ramp/2)*1e12
  echo "$name = $&rise_ps"
  let j = j + 1
end
destroy all

* capacitance: the small-signal capacitance of A at 1 MHz, at DC points 5 mV apart from 0 to 1.8 V,
* summed into A's charge over the swing by the trapezoid rule
let q = 0
let cprev = 0
let n = 0
while n le 360
  let va = n*0.005
  alter vac dc = $&va
  ac lin 1 1meg 1meg
  let cc = -imag(i(vac))/(2*pi*1e6)
  if n gt 0
    let q = q + (cc + cprev)/2*0.005
  end
  let cprev = cc
  destroy
  let n = n + 1
end
let cap_ff = q/1.8*1e15
if cap_ff le 0
  echo "error: no capacitance from the ac runs"
  quit 1
end
echo "or4_a_cap_ff_tt = $&cap_ff"
quit 0
.endc
.end
