pdiv: ratio, duty cycle, latency and power for every P at 3.5 GHz
.include header.spice
.include cells.spice

.param freq=3.5e9 pcode=0
.param bit0='pcode-2*floor(pcode/2)' bit1='floor(pcode/2)-2*floor(pcode/4)' bit2='floor(pcode/4)'
.csparam level={vdd/2}
.csparam supply={vdd}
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
Vp0 p0source 0 pwl(0 0 50p {bit0*vdd})
Vp1 p1source 0 pwl(0 0 50p {bit1*vdd})
Vp2 p2source 0 pwl(0 0 50p {bit2*vdd})
Rp0 p0source p0 200
Rp1 p1source p1 200
Rp2 p2source p2 200
Vreset resetsource 0 pwl(0 0 50p {vdd} 0.59n {vdd} 0.61n 0)
Rreset resetsource div_rst 200

* divider with its loads, the PFD input and a counter flop
Xdivider clk p0 p1 p2 div_rst fdiv cnt_tap vdd 0 pdiv
Cfdiv fdiv 0 1f
Ctap cnt_tap 0 1f

.option method=trap
.control
foreach code 0 1 2 3 4 5 6
  alterparam pcode=$code
  reset
  let divide = 8 + $code
  let stop = release + (6 + 3.3*divide)*period
  tran 1p $&stop 0 1p uic

  * fdiv edges after release
  meas tran rise1 when v(fdiv)=$&level rise=1 td=$&release
  meas tran rise2 when v(fdiv)=$&level rise=2 td=$&release
  meas tran rise3 when v(fdiv)=$&level rise=3 td=$&release
  meas tran rise4 when v(fdiv)=$&level rise=4 td=$&release
  meas tran fall2 when v(fdiv)=$&level fall=1 td=$&rise2
  let first = (rise2 - rise1)/period
  let second = (rise3 - rise2)/period
  let third = (rise4 - rise3)/period
  let ratio = (rise4 - rise1)/(3*period)
  let spread = abs(first - divide) + abs(second - divide) + abs(third - divide)
  let duty = (fall2 - rise2)/(rise3 - rise2)

  * latency from the last clk edge before fdiv
  let before = rise2 - period
  meas tran latency trig v(clk) val=$&level rise=1 td=$&before targ v(fdiv) val=$&level rise=1 td=$&before

  * counter tap over four of its periods
  meas tran tap1 when v(cnt_tap)=$&level rise=1 td=$&rise1
  meas tran tap5 when v(cnt_tap)=$&level rise=5 td=$&rise1
  let tapratio = (tap5 - tap1)/(4*period)

  * supply power over two whole fdiv periods, and the charge into clk
  meas tran current avg i(vdd) from=$&rise2 to=$&rise4
  let power = -current*supply
  let edge = rise2 - latency - 30e-12
  let halfway = edge + period/2
  meas tran charge integ i(vclk) from=$&edge to=$&halfway
  let clockcap = -charge/supply

  let latency = latency*1e12
  let power = power*1e6
  let clockcap = clockcap*1e15

  echo "ratio_p$&divide = $&ratio"
  echo "period_error_p$&divide = $&spread"
  echo "duty_p$&divide = $&duty"
  echo "latency_ps_p$&divide = $&latency"
  echo "tap_ratio_p$&divide = $&tapratio"
  echo "power_uw_p$&divide = $&power"
  echo "clk_cap_ff_p$&divide = $&clockcap"
end
.endc
.end
