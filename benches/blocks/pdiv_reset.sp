pdiv: first fdiv edge after div_rst falls, at four release phases, P = 14 at 3.5 GHz
.include header.spice
.include cells.spice

.param freq=3.5e9 phase=0.1
.param period='1/freq'
.param first='0.6n + phase*period'
.param assert='first + 5.25n'
.param second='assert + 4n'
.csparam level={vdd/2}
.csparam supply={vdd}
.csparam clockperiod={period}
.csparam firstrelease={first}
.csparam assertion={assert}
.csparam secondrelease={second}

* supplies
* Every source starts from zero with the supply ramp and the run skips the operating point,
* because the dynamic nodes of TSPC have no DC solution at ff_cold.
Vdd vdd 0 pwl(0 0 50p {vdd})

* clock, 20 ps edges through 200 ohm
Vclk clocksource 0 pulse(0 {vdd} 100p 20p 20p {0.5/freq-20p} {1/freq})
Rclk clocksource clk 200

* controls, P = 14
* div_rst is high from power-up, falls, is raised again for one reference cycle while the
* chain runs, and falls again.
Vp0 p0source 0 pwl(0 0 50p 0)
Vp1 p1source 0 pwl(0 0 50p {vdd})
Vp2 p2source 0 pwl(0 0 50p {vdd})
Rp0 p0source p0 200
Rp1 p1source p1 200
Rp2 p2source p2 200
Vreset resetsource 0 pwl(0 0 50p {vdd} {first+102p} {vdd} {first+122p} 0
+ {assert+102p} 0 {assert+122p} {vdd} {second+102p} {vdd} {second+122p} 0)
Rreset resetsource div_rst 200

* divider with its loads, the PFD input and a counter flop
Xdivider clk p0 p1 p2 div_rst fdiv cnt_tap vdd 0 pdiv
Cfdiv fdiv 0 1f
Ctap cnt_tap 0 1f

.option method=trap
.control
let index = 0
foreach offset 0.1 0.35 0.6 0.85
  alterparam phase=$offset
  reset
  let stop = secondrelease + 150e-12 + 20*clockperiod
  tran 1p $&stop 0 1p uic
  let index = index + 1

  * first release, its phase taken from the clk edge before it
  let start = firstrelease + 50e-12
  meas tran released1 when v(div_rst)=$&level fall=1 td=$&start
  meas tran captured1 when v(clk)=$&level rise=1 td=$&released1
  meas tran edge1 when v(fdiv)=$&level rise=1 td=$&released1
  meas tran edge2 when v(fdiv)=$&level rise=2 td=$&released1
  let previous = captured1 - clockperiod
  let phase1 = (released1 - previous)/clockperiod
  let cycles1 = floor((edge1 - captured1)/clockperiod)
  let next1 = (edge2 - edge1)/clockperiod

  * fdiv and the chain while div_rst is raised again
  let start = assertion + 50e-12
  meas tran asserted when v(div_rst)=$&level rise=1 td=$&start
  let start = secondrelease + 50e-12
  meas tran released2 when v(div_rst)=$&level fall=1 td=$&start
  let heldfrom = asserted + 4*clockperiod
  meas tran fdivheld max v(fdiv) from=$&heldfrom to=$&released2
  meas tran chainheld max v(xdivider.out0) from=$&heldfrom to=$&released2
  meas tran fdivlow when v(fdiv)=$&level fall=1 td=$&asserted
  let settle = (fdivlow - asserted)/clockperiod

  * second release
  meas tran captured2 when v(clk)=$&level rise=1 td=$&released2
  meas tran edge3 when v(fdiv)=$&level rise=1 td=$&released2
  meas tran edge4 when v(fdiv)=$&level rise=2 td=$&released2
  let previous = captured2 - clockperiod
  let phase2 = (released2 - previous)/clockperiod
  let cycles2 = floor((edge3 - captured2)/clockperiod)
  let next2 = (edge4 - edge3)/clockperiod

  let fdivheld = fdivheld/supply
  let chainheld = chainheld/supply
  echo "release_phase_$&index = $&phase1"
  echo "first_edge_cycles_$&index = $&cycles1"
  echo "next_period_$&index = $&next1"
  echo "reset_to_fdiv_low_cycles_$&index = $&settle"
  echo "held_fdiv_max_$&index = $&fdivheld"
  echo "held_out0_max_$&index = $&chainheld"
  echo "rerelease_phase_$&index = $&phase2"
  echo "rerelease_first_edge_cycles_$&index = $&cycles2"
  echo "rerelease_next_period_$&index = $&next2"
end
.endc
.end
