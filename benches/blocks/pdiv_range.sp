pdiv: both ends of the clock range and a slow clock for the dynamic nodes
.include header.spice
.include cells.spice

.param freq=3.9e9 pcode=6
.param bit0='pcode-2*floor(pcode/2)' bit1='floor(pcode/2)-2*floor(pcode/4)' bit2='floor(pcode/4)'
.csparam level={vdd/2}
.csparam supply={vdd}
.csparam period={1/freq}
.csparam release=0.45n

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
Vreset resetsource 0 pwl(0 0 50p {vdd} 0.44n {vdd} 0.46n 0)
Rreset resetsource div_rst 200

* divider with its loads, the PFD input and a counter flop
Xdivider clk p0 p1 p2 div_rst fdiv cnt_tap vdd 0 pdiv
Cfdiv fdiv 0 1f
Ctap cnt_tap 0 1f

.option method=trap
.control

* cases: P = 14 at the top of the range, P = 8 at the bottom, P = 15 on a slow clock
* P = 15 holds the dynamic nodes of the last cell longest, six clk periods, so the slow
* case at a quarter of the lowest locked clock shows the margin against leakage.
let frequencies = vector(3)
let codes = vector(3)
let steps = vector(3)
let frequencies[0] = 3.9e9
let frequencies[1] = 2.0e9
let frequencies[2] = 0.5e9
let codes[0] = 6
let codes[1] = 0
let codes[2] = 7
let steps[0] = 1e-12
let steps[1] = 1e-12
let steps[2] = 2e-12

let case = 0
foreach label p14_3900mhz p8_2000mhz p15_500mhz
  let frequency = frequencies[case]
  let code = codes[case]
  let step = steps[case]
  alterparam freq = $&frequency
  alterparam pcode = $&code
  reset
  let divide = 8 + code
  let stop = release + (6 + 3.3*divide)*period
  tran 1p $&stop 0 $&step uic

  * fdiv edges after release
  meas tran captured when v(clk)=$&level rise=1 td=$&release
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
  let cycles = floor((rise1 - captured)/period)

  * latency from the last clk edge before fdiv
  let before = rise2 - period
  meas tran latency trig v(clk) val=$&level rise=1 td=$&before targ v(fdiv) val=$&level rise=1 td=$&before
  let latency = latency*1e12

  * ripple of the chain into the retiming flop, against one clk period
  let launch = rise2 - 2*period
  meas tran ripple trig v(clk) val=$&level rise=1 td=$&launch targ v(xdivider.out2) val=$&level rise=1 td=$&launch
  let slack = (period - ripple)*1e12
  let ripple = ripple*1e12

  * counter tap over four of its periods
  meas tran tap1 when v(cnt_tap)=$&level rise=1 td=$&rise1
  meas tran tap5 when v(cnt_tap)=$&level rise=5 td=$&rise1
  let tapratio = (tap5 - tap1)/(4*period)

  echo "ratio_$label = $&ratio"
  echo "period_error_$label = $&spread"
  echo "duty_$label = $&duty"
  echo "latency_ps_$label = $&latency"
  echo "ripple_ps_$label = $&ripple"
  echo "retime_slack_ps_$label = $&slack"
  echo "first_edge_cycles_$label = $&cycles"
  echo "tap_ratio_$label = $&tapratio"
  let case = case + 1
end
.endc
.end
