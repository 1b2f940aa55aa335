tdp5_pulse: gw_tdp5_1 pulse widths, extracted netlist, and hd inv_1 FO4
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

  * the kit's paths go through a file because circbyline lowercases its lines
  * ngspice puts in PDK_ROOT from the environment, and without it the library is not found and the run stops
  shell sh -c "rm -f build/benches/tdp5_pulse_kit.inc; echo .lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $c > build/benches/tdp5_pulse_kit.inc; echo .include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice >> build/benches/tdp5_pulse_kit.inc"

  circbyline tdp5_pulse $c
  circbyline .include build/benches/tdp5_pulse_kit.inc
  circbyline .temp $temps[$&k]
  circbyline .param vdd=$vdd
  circbyline .include build/extracted/gw_tdp5_1.spice
  circbyline VDD vdd 0 {vdd}
  circbyline VA a 0 pwl(0 0 1n 0 1.05n {vdd} 6n {vdd} 6.05n 0)
  circbyline XT a 0 0 vdd vdd y gw_tdp5_1
  circbyline CY y 0 5f
  circbyline XDRV a 0 0 vdd vdd n1 sky130_fd_sc_hd__inv_1
  circbyline XFO n1 0 0 vdd vdd n2 sky130_fd_sc_hd__inv_1
  circbyline XL1 n2 0 0 vdd vdd n3a sky130_fd_sc_hd__inv_1
  circbyline XL2 n2 0 0 vdd vdd n3b sky130_fd_sc_hd__inv_1
  circbyline XL3 n2 0 0 vdd vdd n3c sky130_fd_sc_hd__inv_1
  circbyline XL4 n2 0 0 vdd vdd n3d sky130_fd_sc_hd__inv_1
  circbyline .end

  save v(y) v(n1) v(n2)
  tran 1p 11n 0 1p

  let vh = $vdd/2
  set measures = ( ymaxr ymaxf pwr pwf tphl tplh )
  * a failed measure leaves this placeholder, which stops the run below
  foreach m $measures
    let $m = -1e99
  end

  * pulses after rising and falling A
  meas tran ymaxr max v(y) from=1n to=6n
  meas tran ymaxf max v(y) from=6n to=11n
  meas tran pwr trig v(y) val=vh rise=1 targ v(y) val=vh fall=1
  meas tran pwf trig v(y) val=vh rise=2 targ v(y) val=vh fall=2

  * fo4
  meas tran tphl trig v(n1) val=vh rise=1 targ v(n2) val=vh fall=1
  meas tran tplh trig v(n1) val=vh fall=1 targ v(n2) val=vh rise=1

  foreach m $measures
    if $m eq -1e99
      echo "error: measure $m failed at $c"
      quit 1
    end
  end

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
quit 0
.endc
.end
