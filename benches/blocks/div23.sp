div23: ratio, modulus pulse and delays of one cell at 3.5 GHz, min high
.include header.spice
.include cells.spice

.param freq=3.5e9 swallow=0
.csparam level={vdd/2}
.csparam period={1/freq}
.csparam release=0.6n

* supplies
* Every source starts from zero with the supply ramp and the run skips the operating point,
* because the dynamic nodes of TSPC have no DC solution at ff_cold.
Vdd vdd 0 pwl(0 0 50p {vdd})

* clock, 20 ps edges through 200 ohm
Vclk clocksource 0 pulse(0 {vdd} 100p 20p 20p {0.5/freq-20p} {1/freq})
Rclk clocksource clk 200

* controls
* min is held high, as at the last cell of the chain, so the cell swallows every cycle
* when p is high.
Vp psource 0 pwl(0 0 50p {swallow*vdd})
Vmin minsource 0 pwl(0 0 50p {vdd})
Vrstb rstbsource 0 pwl(0 0 0.59n 0 0.61n {vdd})
Rp psource p 200
Rmin minsource min 200
Rrstb rstbsource rstb 200

* cell under test
Xcell clk p min rstb mout out vdd 0 div23

* loads: the next cell on out, the modulus flop of the previous cell on mout
Xnext out 0 vdd rstb nextmout nextout vdd 0 div23
Xprevious clk mout vdd rstb previousq previousqb vdd 0 tspc_dff

.option method=trap
.control
foreach code 0 1
  alterparam swallow=$code
  reset
  let divide = 2 + $code
  let stop = release + (4 + 5*divide)*period
  tran 1p $&stop 0 1p uic

  * out and mout edges after release
  meas tran rise2 when v(out)=$&level rise=2 td=$&release
  meas tran rise5 when v(out)=$&level rise=5 td=$&release
  meas tran modrise when v(mout)=$&level rise=1 td=$&rise2
  meas tran modfall when v(mout)=$&level fall=1 td=$&modrise
  let ratio = (rise5 - rise2)/(3*period)
  let width = (modfall - modrise)/period

  * clk to out and clk to mout
  let before = rise5 - period
  meas tran outdelay trig v(clk) val=$&level rise=1 td=$&before targ v(out) val=$&level rise=1 td=$&before
  let before = modrise - period
  meas tran moddelay trig v(clk) val=$&level rise=1 td=$&before targ v(mout) val=$&level rise=1 td=$&before
  let outdelay = outdelay*1e12
  let moddelay = moddelay*1e12

  echo "ratio_p$code = $&ratio"
  echo "mout_width_p$code = $&width"
  echo "clk_to_out_ps_p$code = $&outdelay"
  echo "clk_to_mout_ps_p$code = $&moddelay"
end
.endc
.end
