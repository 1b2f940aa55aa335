dor4_clk_check: the extracted gw_dor4_1's CLK to X rise and fall over its 15 side states, apart from char/
.control
set num_threads=1
set rndseed=1
set ngbehavior=hsa
set ng_nomodcheck
set noglob
shell mkdir -p build/benches
shell sh -c "rm -f build/benches/dor4_clk_check_kit.inc; echo .lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt > build/benches/dor4_clk_check_kit.inc"

* the liberty point, 0.0531329 ns from 20 to 80 %, as a full ramp
let ramp = 0.0531329e-9/0.6

* one instance for each side state, named by its high inputs, all on one clock
circbyline dor4_clk_check tt
circbyline .include build/benches/dor4_clk_check_kit.inc
circbyline .temp 25
circbyline .param ramp=$&ramp
circbyline .include build/extracted/gw_dor4_1.spice
circbyline VDD vdd 0 1.8
circbyline VCLK clk 0 pwl(0 0 0.2n 0 {0.2n+ramp} 1.8 2.2n 1.8 {2.2n+ramp} 0)
circbyline XA vdd 0 0 0 clk 0 0 vdd vdd xa gw_dor4_1
circbyline XB 0 vdd 0 0 clk 0 0 vdd vdd xb gw_dor4_1
circbyline XC 0 0 vdd 0 clk 0 0 vdd vdd xc gw_dor4_1
circbyline XD 0 0 0 vdd clk 0 0 vdd vdd xd gw_dor4_1
circbyline XAB vdd vdd 0 0 clk 0 0 vdd vdd xab gw_dor4_1
circbyline XAC vdd 0 vdd 0 clk 0 0 vdd vdd xac gw_dor4_1
circbyline XAD vdd 0 0 vdd clk 0 0 vdd vdd xad gw_dor4_1
circbyline XBC 0 vdd vdd 0 clk 0 0 vdd vdd xbc gw_dor4_1
circbyline XBD 0 vdd 0 vdd clk 0 0 vdd vdd xbd gw_dor4_1
circbyline XCD 0 0 vdd vdd clk 0 0 vdd vdd xcd gw_dor4_1
circbyline XABC vdd vdd vdd 0 clk 0 0 vdd vdd xabc gw_dor4_1
circbyline XABD vdd vdd 0 vdd clk 0 0 vdd vdd xabd gw_dor4_1
circbyline XACD vdd 0 vdd vdd clk 0 0 vdd vdd xacd gw_dor4_1
circbyline XBCD 0 vdd vdd vdd clk 0 0 vdd vdd xbcd gw_dor4_1
circbyline XABCD vdd vdd vdd vdd clk 0 0 vdd vdd xabcd gw_dor4_1
circbyline CA xa 0 3.47293f
circbyline CB xb 0 3.47293f
circbyline CC xc 0 3.47293f
circbyline CD xd 0 3.47293f
circbyline CAB xab 0 3.47293f
circbyline CAC xac 0 3.47293f
circbyline CAD xad 0 3.47293f
circbyline CBC xbc 0 3.47293f
circbyline CBD xbd 0 3.47293f
circbyline CCD xcd 0 3.47293f
circbyline CABC xabc 0 3.47293f
circbyline CABD xabd 0 3.47293f
circbyline CACD xacd 0 3.47293f
circbyline CBCD xbcd 0 3.47293f
circbyline CABCD xabcd 0 3.47293f
circbyline .end

* X against the clock's crossing of half VDD, which the straight ramp puts at its middle
set states = ( a b c d ab ac ad bc bd cd abc abd acd bcd abcd )
save v(xa) v(xb) v(xc) v(xd) v(xab) v(xac) v(xad) v(xbc) v(xbd) v(xcd) v(xabc) v(xabd) v(xacd) v(xbcd) v(xabcd)
tran 0.1p 4.5n 0 1p
let rise_worst = -1e99
let fall_worst = -1e99
foreach s $states
  * a failed measure leaves its placeholder, which stops the run below
  let trise = -1e99
  let tfall = -1e99
  let xhigh = -1e99
  let xlow = -1e99
  meas tran trise when v(x$s)=0.9 rise=1 td=0.2n
  meas tran tfall when v(x$s)=0.9 fall=1 td=2.2n
  meas tran xhigh find v(x$s) at=2.2n
  meas tran xlow find v(x$s) at=4.4n
  if trise eq -1e99 or tfall eq -1e99 or xhigh eq -1e99 or xlow eq -1e99
    echo "error: a measure of x$s failed"
    quit 1
  end
  if xhigh lt 1.62 or xlow gt 0.18
    echo "error: x$s did not settle, $&xhigh V before the fall and $&xlow V at the end"
    quit 1
  end
  let rise_ps = (trise - 0.2e-9 - ramp/2)*1e12
  let fall_ps = (tfall - 2.2e-9 - ramp/2)*1e12
  echo "clk_x_rise_ps_$s = $&rise_ps"
  echo "clk_x_fall_ps_$s = $&fall_ps"
  if rise_ps gt rise_worst
    let rise_worst = rise_ps
  end
  if fall_ps gt fall_worst
    let fall_worst = fall_ps
  end
end

echo "clk_x_rise_ps_tt = $&rise_worst"
echo "clk_x_fall_ps_tt = $&fall_worst"
quit 0
.endc
.end
