ditd_phases_check: X's widths by another method than benches/ditd_phases.sp
.control
set num_threads=1
set rndseed=1
set ngbehavior=hsa
set ng_nomodcheck
set noglob
shell mkdir -p build/benches
shell sh -c "rm -f build/benches/ditd_phases_check_kit.inc; echo .lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt > build/benches/ditd_phases_check_kit.inc"

circbyline ditd_phases_check tt
circbyline .include build/benches/ditd_phases_check_kit.inc
circbyline .temp 25
circbyline .include build/extracted/gw_ditd_1.spice
circbyline VDD vdd 0 1.8
circbyline VCLK clk 0 pulse(0 1.8 5n 50p 50p 4.95n 10n)
circbyline VRESET reset 0 pwl(0 0 1n 0 1.05n 1.8 3n 1.8 3.05n 0 21n 0 21.05n 1.8 23n 1.8 23.05n 0)
circbyline VD d 0 pwl(0 0 7n 0 7.05n 1.8 12n 1.8 12.05n 0)
circbyline XT clk d reset 0 0 vdd vdd error q gw_ditd_1
circbyline CERROR error 0 5f
circbyline CQ q 0 5f
circbyline .end

* a fixed 1 ps grid from 6 ns, so that X's width is its count of samples above half VDD
save v(xt.x)
tran 1p 14n 6n 1p
linearize
* a vector that cannot be made leaves this placeholder, which stops the run below
let xwr = -1e99
let xwf = -1e99
let above = v(xt.x) gt 0.9
let rise_part = above[0,3999]
let fall_part = above[5000,7999]
let xwr = mean(rise_part) * length(rise_part) * 1e-12
let xwf = mean(fall_part) * length(fall_part) * 1e-12
if xwr eq -1e99
  echo "error: x_width_rise failed"
  quit 1
end
if xwf eq -1e99
  echo "error: x_width_fall failed"
  quit 1
end

echo "x_width_rise_tt = $&xwr"
echo "x_width_fall_tt = $&xwf"
quit 0
.endc
.end
