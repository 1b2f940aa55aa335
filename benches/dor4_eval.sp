dor4_eval: gw_dor4_1 evaluation and DC noise margin, extracted netlist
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
  shell sh -c "rm -f build/benches/dor4_eval_kit.inc; echo .lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $c > build/benches/dor4_eval_kit.inc"

  circbyline dor4_eval $c
  circbyline .include build/benches/dor4_eval_kit.inc
  circbyline .temp $temps[$&k]
  circbyline .param vdd=$vdd
  circbyline .include build/extracted/gw_dor4_1.spice
  circbyline VDD vdd 0 {vdd}
  circbyline VCLK clk 0 pwl(0 0 1n 0 1.05n {vdd})
  circbyline VA a 0 pwl(0 0 0.5n 0 0.55n {vdd})
  circbyline XE a 0 0 0 clk 0 0 vdd vdd xe gw_dor4_1
  circbyline CXE xe 0 5f
  circbyline VIN vin 0 0
  circbyline XN vin vin vin vin vdd 0 0 vdd vdd xn gw_dor4_1
  circbyline .nodeset v(xn)=0
  circbyline .end

  * evaluation
  save v(clk) v(xe)
  tran 1p 4n 0 1p
  let vh = $vdd/2
  set measures = ( tclkx xmax )
  * a failed measure leaves this placeholder, which stops the run below
  foreach m $measures
    let $m = -1e99
  end
  meas tran tclkx trig v(clk) val=vh rise=1 targ v(xe) val=vh rise=1
  meas tran xmax max v(xe)
  foreach m $measures
    if $m eq -1e99
      echo "error: measure $m failed at $c"
      quit 1
    end
  end
  let xfrac = xmax/$vdd
  echo "tclk_x_$c = $&tclkx"
  echo "xmax_$c = $&xmax"
  echo "xmax_frac_$c = $&xfrac"
  destroy all

  * noise margin, DYN precharged at the start of the sweep
  save v(xn)
  dc VIN 0 $vdd 0.001
  let vh = $vdd/2
  set measures = ( x0 x080 vtrip )
  foreach m $measures
    let $m = -1e99
  end
  meas dc x0 find v(xn) at=0
  meas dc x080 find v(xn) at=0.8
  meas dc vtrip when v(xn)=vh rise=1
  foreach m $measures
    if $m eq -1e99
      echo "error: measure $m failed at $c"
      quit 1
    end
  end
  echo "x_vin0_$c = $&x0"
  echo "x_vin080_$c = $&x080"
  echo "vin_trip_$c = $&vtrip"
  destroy all

  remcirc
  let k = k + 1
end
quit 0
.endc
.end
