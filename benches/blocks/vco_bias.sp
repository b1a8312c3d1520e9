vco_bias: replica bias with the ring and the divider on vbn and vbp, DC and small-signal
.include header.spice
.include cells.spice

* supply, reference current, control; the divider draws from its own supply
Vdd vdd 0 {vdd}
Vdivider vdd_divider 0 {vdd}
Venable en 0 {vdd}
Ibias vdd ibias 10u
Vctrl vctrl 0 dc {vdd/2} ac 1

* ring and divider on band 16, trim 0, injection on
Xreplica vctrl vbn vbp ibias en 0 vdd 0 replica_bias
Xvco vbn vbp 0 0 0 0 vdd ph0 ph1 ph2 ph3 ph4 ph5 vdd 0 vco
Xilfd ph1 vbn vbp 0 0 0 0 vdd 0 0 0 0 vdd_divider ilfd_p ilfd_n vdd_divider 0 ilfd

.control
* control range from the corner's supply
op
let supply = v(vdd)
let middle = supply / 2
let high = supply - 0.15
set supply = "$&supply"
set middle = "$&middle"
set high = "$&high"

* bias over the control range: swing end against vbp, diode and tail currents
foreach point 0.15 $middle $high
  alter vctrl dc = $point
  op
  let error_mv = 1000 * (v(xreplica.replica) - v(vbp))
  let diode_ua = -1e6 * @n.xreplica.nvbp_diode[ids]
  let tail_ma = 1e3 * @n.xvco.xstage0.ntail[ids]
  echo "vctrl $point: vbp $&v(vbp) vbn $&v(vbn) replica error $&error_mv mV, diode $&diode_ua uA, tail $&tail_ma mA"
end

* disabled
alter venable dc = 0
op
let off_ua = -1e6 * i(vdd)
print off_ua
alter venable dc = $supply

* small-signal response to vctrl at vmid
alter vctrl dc = $middle
ac dec 20 1e6 1e11
let vbp_gain = vm(vbp)
let vbn_gain = vm(vbn)
let vbp_low = vbp_gain[0]
let vbn_low = vbn_gain[0]
let vbp_edge = vbp_low / sqrt(2)
let vbn_edge = vbn_low / sqrt(2)
meas ac vbp_pole_hz when vbp_gain=vbp_edge fall=1
meas ac vbn_pole_hz when vbn_gain=vbn_edge fall=1
meas ac vbn_peak max vbn_gain
let vbn_peaking_db = 20 * log10(vbn_peak / vbn_low)
print vbp_low vbn_low vbn_peaking_db
.endc
.end
