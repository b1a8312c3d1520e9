vco_startup: ring frequency from en through preset's release, with the bias and the replica bias
.include header.spice
.include cells.spice

* Checks, each on the ring's mean frequency over 40 periods:
*   f_early_pct, f at 100 ns against f at 0.9 us, must be within 0.1 %
*   f_release_pct, f just after preset falls against f before, must be within 0.1 %
*   leakage_shift_uv, offset gate against the filter's diode with preset low (DC),
*   and injection_uv, the step the switch leaves on the offset gate, must be under 200 uV

* supply; en rises at 5 ns, preset falls at 1.0 us
Vdd vdd 0 {vdd}
Vload vdd_load 0 {vdd}
Venable en enable_base pwl(0 0 5n 0 5.02n {vdd})
Venable_base enable_base 0 0
Vpreset preset preset_base pwl(0 {vdd} 1u {vdd} 1.00002u 0)
Vpreset_base preset_base 0 0
Vctrl vctrl 0 {vdd/2}

* band 26, the one nearest 7.0 GHz at tt
Vband0 band0 0 0
Vband1 band1 0 {vdd}
Vband2 band2 0 0
Vband3 band3 0 {vdd}
Vband4 band4 0 {vdd}

* bias block with its other outputs into their receiving diodes
Xbias en icp_ref iamp_cp iamp_rep vdd_load 0 bias
Nsink_cp icp_ref icp_ref 0 0 nmos_lvt nfin=4 m=4 l=100n
Nsink_amp iamp_cp iamp_cp 0 0 nmos_lvt nfin=2 l=84n
Xreplica vctrl vbn vbp iamp_rep en preset vdd 0 replica_bias
Xvco vbn vbp band0 band1 band2 band3 band4 ph0 ph1 ph2 ph3 ph4 ph5 vdd 0 vco
Cw_icp_ref icp_ref 0 {cwire*cscale}
Cw_iamp_cp iamp_cp 0 {cwire*cscale}
Cw_iamp_rep iamp_rep 0 {cwire*cscale}

Edifference difference 0 ph0 ph3 1

* The bias block's start-up stops a trapezoidal run at some corners unless abstol is
* raised as in its own deck; the step is capped at 50 per period of the ring.
.option method=trap abstol=1e-10

.control
tran 0.5p 1.1u 0 3p

* mean frequency over 40 periods from each window's start
meas tran early_first when v(difference)=0 rise=1 td=100n
meas tran early_last when v(difference)=0 rise=41 td=100n
meas tran held_first when v(difference)=0 rise=1 td=900n
meas tran held_last when v(difference)=0 rise=41 td=900n
meas tran before_first when v(difference)=0 rise=1 td=980n
meas tran before_last when v(difference)=0 rise=41 td=980n
meas tran after_first when v(difference)=0 rise=1 td=1.05u
meas tran after_last when v(difference)=0 rise=41 td=1.05u
let f_early_ghz = 40e-9 / (early_last - early_first)
let f_held_ghz = 40e-9 / (held_last - held_first)
let f_before_ghz = 40e-9 / (before_last - before_first)
let f_after_ghz = 40e-9 / (after_last - after_first)
let f_early_pct = 100 * (f_early_ghz / f_held_ghz - 1)
let f_release_pct = 100 * (f_after_ghz / f_before_ghz - 1)

* offset gate just before and 40 ns after the release
meas tran gate_before find v(xreplica.offset_gate) at=0.99u
meas tran gate_after find v(xreplica.offset_gate) at=1.04u
let injection_uv = 1e6 * (gate_after - gate_before)
print f_early_ghz f_held_ghz f_before_ghz f_after_ghz f_early_pct f_release_pct injection_uv

* DC with preset low: the gate leakage's drop over the filter resistor
let supply = v(vdd)[0]
let preset_low = -1 * supply
set supply = "$&supply"
set preset_low = "$&preset_low"
alter venable_base dc = $supply
alter vpreset_base dc = $preset_low
op
let leakage_shift_uv = 1e6 * (v(xreplica.offset_gate) - v(xreplica.filter_ref))
print leakage_shift_uv
.endc
.end
