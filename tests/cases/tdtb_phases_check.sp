tdtb_phases_check: P's width and K's lowest level by another method than benches/tdtb_phases.sp
.control
set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
set noglob
shell mkdir -p build/benches
shell sh -c "rm -f build/benches/tdtb_phases_check_kit.inc; echo .lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt > build/benches/tdtb_phases_check_kit.inc"

circbyline tdtb_phases_check tt
circbyline .include build/benches/tdtb_phases_check_kit.inc
circbyline .temp 25
circbyline .include build/extracted/gw_tdtb_1.spice
circbyline VDD vdd 0 1.8
circbyline VCLK clk 0 pulse(0 1.8 5n 50p 50p 4.95n 10n)
circbyline VD d 0 pwl(0 0 17n 0 17.05n 1.8 22n 1.8 22.05n 0)
circbyline XT clk d 0 0 vdd vdd error q gw_tdtb_1
circbyline CERROR error 0 5f
circbyline CQ q 0 5f
circbyline .end

* a fixed 1 ps grid, so that P's width is its count of samples above half VDD
save v(xt.k) v(xt.p)
tran 1p 25n 16n 1p
linearize
let above = v(xt.p) gt 0.9
let rise_part = above[0,3999]
let fall_part = above[5000,8999]
let k_low = v(xt.k)[5000,8999]
let pwr = mean(rise_part) * length(rise_part) * 1e-12
let pwf = mean(fall_part) * length(fall_part) * 1e-12
let klow = vecmin(k_low)
echo "p_width_rise_tt = $&pwr"
echo "p_width_fall_tt = $&pwf"
echo "k_min_low_change_tt = $&klow"
quit 0
.endc
.end
