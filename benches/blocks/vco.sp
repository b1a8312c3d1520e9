vco: ring and replica bias on band 26 at vmid, with the clkout buffer and the divider's input
.include header.spice
.include cells.spice

* supply, reference current, control; the clkout buffer and loads draw from vdd_load
Vdd vdd 0 {vdd}
Vload vdd_load 0 {vdd}
Venable en 0 {vdd}
Ibias vdd_load ibias 10u
Vctrl vctrl 0 {vdd/2}

* band 26, the one nearest 7.0 GHz at tt
Vband0 band0 0 0
Vband1 band1 0 {vdd}
Vband2 band2 0 0
Vband3 band3 0 {vdd}
Vband4 band4 0 {vdd}

Xreplica vctrl vbn vbp ibias en 0 vdd 0 replica_bias
Xvco vbn vbp band0 band1 band2 band3 band4 ph0 ph1 ph2 ph3 ph4 ph5 vdd 0 vco

* clkout buffer on ph0/ph3
Xclkout ph0 ph3 clkout vdd_load 0 cml2cmos scale=4
Cclkout clkout 0 20f

* divider's injection input on ph1, copied from the divider; ph4 as at the top level
Cinjection ph1 injection_gate {50f*cscale}
Rinjection vbn injection_gate {50k*rscale}
Ninjection vdd_load injection_gate 0 0 nmos_lvt nfin=56 l=42n
Cw_injection_gate injection_gate 0 {cwire*cscale}

* differential output, sensed without load
Edifference difference 0 ph0 ph3 1

* start-up kick, about 0.3 V on a node
Ikick ph3 ph0 pulse(0 1.5m 0 5p 5p 40p)

.option method=trap
.tran 0.5p 5n 0 2p

* the bias loop settles in about 2 ns after the kick, so the periods are taken later
.meas tran first when v(difference)=0 rise=20
.meas tran last when v(difference)=0 rise=30
.meas tran f_ghz param='10e-9/(last-first)'
.meas tran high max v(difference) from=3n to=5n
.meas tran low min v(difference) from=3n to=5n
.meas tran swing_v param='(high-low)/2'
.meas tran supply_a avg i(vdd) from=3n to=5n
.meas tran power_mw param='-1e3*supply_a*vdd'
.meas tran clock_high max v(clkout) from=3n to=5n
.meas tran clock_low min v(clkout) from=3n to=5n
.meas tran clkout_swing_v param='clock_high-clock_low'
.end
