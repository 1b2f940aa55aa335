ditd_phases: gw_ditd_1 ERROR, X, S and Q over RESET and a change of D in each clock phase, extracted netlist
.control
set num_threads=1
set rndseed=1
set ngbehavior=hsa
set ng_nomodcheck
set noglob
shell mkdir -p build/benches

set c = tt
set vdd = 1.80

* the kit's path goes through a file because circbyline lowercases its lines
* ngspice puts in PDK_ROOT from the environment, and without it the library is not found and the run stops
shell sh -c "rm -f build/benches/ditd_phases_kit.inc; echo .lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $c > build/benches/ditd_phases_kit.inc"

circbyline ditd_phases $c
circbyline .include build/benches/ditd_phases_kit.inc
circbyline .temp 25
circbyline .param vdd=$vdd
circbyline .include build/extracted/gw_ditd_1.spice
circbyline VDD vdd 0 {vdd}
* clock high from 5, 15 and 25 ns for 5 ns each
circbyline VCLK clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
* RESET pulses in the first and the third CLK low
circbyline VRESET reset 0 pwl(0 0 1n 0 1.05n {vdd} 3n {vdd} 3.05n 0 21n 0 21.05n {vdd} 23n {vdd} 23.05n 0)
* a rise of D 2 ns into the first high phase, and a fall 2 ns into the low phase after it
circbyline VD d 0 pwl(0 0 7n 0 7.05n {vdd} 12n {vdd} 12.05n 0)
circbyline XT clk d reset 0 0 vdd vdd error q gw_ditd_1
circbyline CERROR error 0 5f
circbyline CQ q 0 5f
* the hold cell starts set, so that the first RESET has an ERROR to clear
circbyline .nodeset v(xt.s)=$vdd
circbyline .end

save v(error) v(q) v(xt.x) v(xt.s)
tran 1p 25n 0 1p

let vh = $vdd/2
set measures = ( estart ereset ebefore eafter elow ecleared xwr xwf sreset safter slow scleared qafter )
* a failed measure leaves this placeholder, which stops the run below
foreach m $measures
  let $m = -1e99
end

* levels of ERROR before and after the first RESET, around the change in the high phase, after the change in the low phase and after the second RESET
meas tran estart find v(error) at=0.5n
meas tran ereset find v(error) at=4.5n
meas tran ebefore find v(error) at=6.5n
meas tran eafter find v(error) at=9.5n
meas tran elow find v(error) at=14.5n
meas tran ecleared find v(error) at=24.5n

* pulses of X after the rising and the falling D
meas tran xwr trig v(xt.x) val=vh rise=1 targ v(xt.x) val=vh fall=1
meas tran xwf trig v(xt.x) val=vh rise=2 targ v(xt.x) val=vh fall=2

* levels of S after each step
meas tran sreset find v(xt.s) at=4.5n
meas tran safter find v(xt.s) at=9.5n
meas tran slow find v(xt.s) at=14.5n
meas tran scleared find v(xt.s) at=24.5n

meas tran qafter find v(q) at=9.5n

foreach m $measures
  if $m eq -1e99
    echo "error: measure $m failed at $c"
    quit 1
  end
end

echo "error_before_first_reset_$c = $&estart"
echo "error_after_first_reset_$c = $&ereset"
echo "error_before_high_change_$c = $&ebefore"
echo "error_after_high_change_$c = $&eafter"
echo "error_after_low_change_$c = $&elow"
echo "error_after_second_reset_$c = $&ecleared"
echo "x_width_rise_$c = $&xwr"
echo "x_width_fall_$c = $&xwf"
echo "s_after_first_reset_$c = $&sreset"
echo "s_after_high_change_$c = $&safter"
echo "s_after_low_change_$c = $&slow"
echo "s_after_second_reset_$c = $&scleared"
echo "q_after_high_change_$c = $&qafter"
quit 0
.endc
.end
