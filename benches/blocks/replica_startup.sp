replica_startup: the offset gate's charge from en with preset high, and its release
.include header.spice
.include cells.spice

* Figures, the offset gate against its level just before the release at 400 ns:
*   gate_50ns_mv and gate_100ns_mv, en at 5 ns; the sequencer holds preset for
*   at least its 100 ns of power-up
*   release_uv, the gate 200 ns after preset falls, switch injection and the
*   boost's own offset included
*   leakage_shift_uv, offset gate against the filter's diode with preset low (DC)

* supply; en rises at 5 ns, preset falls at 400 ns
Vdd vdd 0 {vdd}
Vload vdd_load 0 {vdd}
Venable en enable_base pwl(0 0 5n 0 5.02n {vdd})
Venable_base enable_base 0 0
Vpreset preset preset_base pwl(0 {vdd} 400n {vdd} 400.02n 0)
Vpreset_base preset_base 0 0
Vctrl vctrl 0 {vdd/2}

* bias block with its other outputs into their receiving diodes; the ring's
* gates on vbn and vbp stand as capacitors, so the deck runs in seconds
Xbias en icp_ref iamp_cp iamp_rep vdd_load 0 bias
Nsink_cp icp_ref icp_ref 0 0 nmos_lvt nfin=4 m=4 l=100n
Nsink_amp iamp_cp iamp_cp 0 0 nmos_lvt nfin=2 l=84n
Xreplica vctrl vbn vbp iamp_rep en preset vdd 0 replica_bias
Cvbn vbn 0 20f
Cvbp vbp 0 100f
Cw_icp_ref icp_ref 0 {cwire*cscale}
Cw_iamp_cp iamp_cp 0 {cwire*cscale}
Cw_iamp_rep iamp_rep 0 {cwire*cscale}

* The bias block's start-up stops a trapezoidal run at some corners unless abstol is
* raised as in its own deck.
.option method=trap abstol=1e-10

.control
tran 5p 600n 0 20p
let gate = v(xreplica.offset_gate)
meas tran held find gate at=399n
meas tran gate_50ns find gate at=50n
meas tran gate_100ns find gate at=100n
meas tran released find gate at=600n
let gate_50ns_mv = 1000 * (gate_50ns - held)
let gate_100ns_mv = 1000 * (gate_100ns - held)
let release_uv = 1e6 * (released - held)
print gate_50ns_mv gate_100ns_mv release_uv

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
