dor4_keeper_low: gw_dor4_1 hold with the clock stopped, both starts, extracted netlist
.control
set num_threads=1
set rndseed=1
set ngbehavior=hsa
set ng_nomodcheck
set noglob
shell mkdir -p build/benches

* copy without the keeper nfet, found by its nets and gate
* no copy is written unless exactly one line matches, and the include of the copy then fails
set keeper = '^x[^ ]* +(dyn +x +f|f +x +dyn) +[^ ]+ +sky130_fd_pr__nfet'
shell sh -c "rm -f build/benches/gw_dor4_1_no_keeper.spice; if grep -ciE '$keeper' build/extracted/gw_dor4_1.spice | grep -qx 1; then sed -E -e '/$keeper/Id' -e 's/^[.]subckt gw_dor4_1 /.subckt gw_dor4_1_no_keeper /I' -e 's/^[.]ends.*/.ends/' build/extracted/gw_dor4_1.spice > build/benches/gw_dor4_1_no_keeper.spice; else echo error: the keeper nfet filter does not match exactly one line of build/extracted/gw_dor4_1.spice; fi"

set corners = ( tt ss )
set temps = ( 25 100 )
set vdds = ( 1.80 1.60 )

let k = 1
while k le 2
  set c = $corners[$&k]
  set vdd = $vdds[$&k]

  * the kit's path goes through a file because circbyline lowercases its lines
  * ngspice puts in PDK_ROOT from the environment, and without it the library is not found and the run stops
  shell sh -c "rm -f build/benches/dor4_keeper_low_kit.inc; echo .lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $c > build/benches/dor4_keeper_low_kit.inc"

  circbyline dor4_keeper_low $c
  circbyline .include build/benches/dor4_keeper_low_kit.inc
  circbyline .temp $temps[$&k]
  circbyline .param vdd=$vdd
  circbyline .include build/extracted/gw_dor4_1.spice
  circbyline .include build/benches/gw_dor4_1_no_keeper.spice
  * gmin is lowered because the default 1e-12 S across each junction leaks as much as the devices
  circbyline .option gmin=1e-15
  * the breakpoints of this pulse train keep steps below 1 ps over the edges because tmax is 1 us
  circbyline VFINE fine 0 pulse(0 1 0 1p 1p 1p 4p 1000)
  circbyline VDD vdd 0 {vdd}
  circbyline VCLK clk 0 pwl(0 0 1n 0 1.05n {vdd})
  circbyline VA ab 0 pwl(0 0 2n 0 2.05n {vdd} 3n {vdd} 3.05n 0)
  * start a with every input low, start b with a pulse on A in evaluation
  circbyline XA 0 0 0 0 clk 0 0 vdd vdd xa gw_dor4_1
  circbyline XB ab 0 0 0 clk 0 0 vdd vdd xb gw_dor4_1
  circbyline XN ab 0 0 0 clk 0 0 vdd vdd xn gw_dor4_1_no_keeper
  circbyline .end

  * quiet span of 10 ms from the end of A's fall at tmax 1 us
  let tq = 3.05n
  let tend = tq + 10m
  save v(xa.dyn) v(xb.dyn) v(xn.dyn)
  tran 1p $&tend 0 1u

  let vlow = 0.2*$vdd
  let vhigh = 0.8*$vdd
  set measures = ( a0 b0 n0 amin bmax nmax )
  * a failed measure leaves this placeholder, which stops the run below
  foreach m $measures
    let $m = -1e99
  end
  meas tran a0 find v(xa.dyn) at=tq
  meas tran b0 find v(xb.dyn) at=tq
  meas tran n0 find v(xn.dyn) at=tq
  meas tran amin min v(xa.dyn) from=tq to=tend
  meas tran bmax max v(xb.dyn) from=tq to=tend
  meas tran nmax max v(xn.dyn) from=tq to=tend
  foreach m $measures
    if $m eq -1e99
      echo "error: measure $m failed at $c"
      quit 1
    end
  end

  * start states
  if a0 < vhigh
    echo "error: start a, DYN is not high at $c"
    quit 1
  end
  if b0 > vlow
    echo "error: start b, DYN is not low at $c"
    quit 1
  end
  if n0 > vlow
    echo "error: start b without keeper, DYN is not low at $c"
    quit 1
  end

  * holds, capped at 10 ms
  let hold_a = 10m
  if amin < vhigh
    let ta = -1e99
    meas tran ta when v(xa.dyn)=vhigh fall=1 from=tq
    if ta eq -1e99
      echo "error: measure ta failed at $c"
      quit 1
    end
    let hold_a = ta - tq
  end
  let hold_b = 10m
  if bmax > vlow
    let tb = -1e99
    meas tran tb when v(xb.dyn)=vlow rise=1 from=tq
    if tb eq -1e99
      echo "error: measure tb failed at $c"
      quit 1
    end
    let hold_b = tb - tq
  end
  let hold_n = 10m
  if nmax > vlow
    let tn = -1e99
    meas tran tn when v(xn.dyn)=vlow rise=1 from=tq
    if tn eq -1e99
      echo "error: measure tn failed at $c"
      quit 1
    end
    let hold_n = tn - tq
  end

  let hold_a_us = hold_a*1e6
  let hold_b_us = hold_b*1e6
  let hold_us = hold_a_us
  if hold_b_us < hold_a_us
    let hold_us = hold_b_us
  end
  let hold_n_us = hold_n*1e6
  echo "hold_a_us_$c = $&hold_a_us"
  echo "hold_b_us_$c = $&hold_b_us"
  echo "hold_us_$c = $&hold_us"
  echo "hold_b_no_keeper_us_$c = $&hold_n_us"

  destroy all
  remcirc
  let k = k + 1
end
quit 0
.endc
.end
