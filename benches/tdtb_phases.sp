tdtb_phases: gw_tdtb_1 ERROR, K, P and Q over a change of D in each clock phase, extracted netlist
.control
set num_threads=1
set rndseed=1
set ngbehavior=hsa
set ng_nomodcheck
set noglob
shell mkdir -p build/benches

set corners = ( tt ss )
set temps = ( 25 100 )
set vdds = ( 1.80 1.60 )

let k = 1
while k le 2
  set c = $corners[$&k]
  set vdd = $vdds[$&k]

  * the kit's path goes through a file because circbyline lowercases its lines
  * ngspice puts in PDK_ROOT from the environment, and without it the library is not found and the run stops
  shell sh -c "rm -f build/benches/tdtb_phases_kit.inc; echo .lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $c > build/benches/tdtb_phases_kit.inc"

  circbyline tdtb_phases $c
  circbyline .include build/benches/tdtb_phases_kit.inc
  circbyline .temp $temps[$&k]
  circbyline .param vdd=$vdd
  circbyline .include build/extracted/gw_tdtb_1.spice
  circbyline VDD vdd 0 {vdd}
  * clock high from 5, 15 and 25 ns for 5 ns each
  circbyline VCLK clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
  * a rise of D 2 ns into the second high phase, and a fall 2 ns into the low phase after it
  circbyline VD d 0 pwl(0 0 17n 0 17.05n {vdd} 22n {vdd} 22.05n 0)
  circbyline XT clk d 0 0 vdd vdd error q gw_tdtb_1
  circbyline CERROR error 0 5f
  circbyline CQ q 0 5f
  circbyline .end

  save v(error) v(q) v(xt.k) v(xt.p)
  tran 1p 30n 0 1p

  let vh = $vdd/2
  set measures = ( ebefore eafter elow eheld ecleared klow khigh pwr pwf qafter qheld )
  * a failed measure leaves this placeholder, which stops the run below
  foreach m $measures
    let $m = -1e99
  end

  * levels of ERROR around the change in the high phase, in the low phase, and after the next rise
  meas tran ebefore find v(error) at=16.5n
  meas tran eafter find v(error) at=19n
  meas tran elow find v(error) at=21.5n
  meas tran eheld find v(error) at=24.5n
  meas tran ecleared find v(error) at=29n

  * lowest K after its precharge in the low phase, and after the change in the high phase
  meas tran klow min v(xt.k) from=21n to=25n
  meas tran khigh min v(xt.k) from=17n to=20n

  * pulses of P after the rising and the falling D
  meas tran pwr trig v(xt.p) val=vh rise=1 targ v(xt.p) val=vh fall=1
  meas tran pwf trig v(xt.p) val=vh rise=2 targ v(xt.p) val=vh fall=2

  * levels of Q after the change in the high phase and after the change in the low phase
  meas tran qafter find v(q) at=19n
  meas tran qheld find v(q) at=24.5n

  foreach m $measures
    if $m eq -1e99
      echo "error: measure $m failed at $c"
      quit 1
    end
  end

  echo "error_before_high_change_$c = $&ebefore"
  echo "error_after_high_change_$c = $&eafter"
  echo "error_low_phase_$c = $&elow"
  echo "error_after_low_change_$c = $&eheld"
  echo "error_after_next_rise_$c = $&ecleared"
  echo "k_min_low_change_$c = $&klow"
  echo "k_min_high_change_$c = $&khigh"
  echo "p_width_rise_$c = $&pwr"
  echo "p_width_fall_$c = $&pwf"
  echo "q_after_high_change_$c = $&qafter"
  echo "q_after_low_change_$c = $&qheld"

  destroy all
  remcirc
  let k = k + 1
end
quit 0
.endc
.end
