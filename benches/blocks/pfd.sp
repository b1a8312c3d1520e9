pfd: enable, up and down pulse widths for ref leading by 0, +50 and -50 ps, reset pulse, zero-charge offset, power
.include header.spice
.include cells.spice

* Supplies, one a block for the power figures
Vpfd vdd_pfd 0 {vdd}
Vcp vdd_cp 0 {vdd}
Vbias vdd_bias 0 {vdd}

* Reference, a slow 50 ps edge through 500 ohm
* Cycle 1 comes while the detector is disabled; then ref leads fdiv by 0, +50, -50, +5, -5 ps,
* timed at the 50 % points of the sources.
Vref ref_source 0 pwl(0 0 1.9750n 0 2.0250n {vdd} 3.9750n {vdd} 4.0250n 0
+ 5.9750n 0 6.0250n {vdd} 7.9750n {vdd} 8.0250n 0 9.9250n 0 9.9750n {vdd} 11.9250n {vdd} 11.9750n 0
+ 14.0250n 0 14.0750n {vdd} 16.0250n {vdd} 16.0750n 0 17.9700n 0 18.0200n {vdd} 19.9700n {vdd} 20.0200n 0
+ 21.9800n 0 22.0300n {vdd} 23.9800n {vdd} 24.0300n 0)
Rref ref_source ref 500

* Feedback, as from the divider's TSPC flop, 20 ps edges through 200 ohm
Vfdiv fdiv_source 0 pwl(0 0 1.9900n 0 2.0100n {vdd} 3.9900n {vdd} 4.0100n 0
+ 5.9900n 0 6.0100n {vdd} 7.9900n {vdd} 8.0100n 0 9.9900n 0 10.0100n {vdd} 11.9900n {vdd} 12.0100n 0
+ 13.9900n 0 14.0100n {vdd} 15.9900n {vdd} 16.0100n 0 17.9900n 0 18.0100n {vdd} 19.9900n {vdd} 20.0100n 0
+ 21.9900n 0 22.0100n {vdd} 23.9900n {vdd} 24.0100n 0)
Rfdiv fdiv_source fdiv 200

* Enable, held off through cycle 1 and released while both inputs are high
Ven en_source 0 pwl(0 0 2.99n 0 3.01n {vdd})
Ren en_source en 200

* Detector, loaded by the pump at icp = 2 with vctrl held at vdd/2
Xpfd ref fdiv en up upb dn dnb vdd_pfd 0 pfd
Xbias vdd_bias icp_ref iamp iamp_rep vdd_bias 0 bias
Nreplica_load iamp_rep iamp_rep 0 0 nmos_lvt nfin=2 l=84n
Vicp1 icp1 0 {vdd}
Vctrl vctrl 0 {vdd/2}
Xcp up upb dn dnb 0 icp1 icp_ref iamp vctrl vbuf vdd_cp 0 cp

* The detector's latches give more than one operating point with both inputs
* low; at -40 C Newton wanders between them unless every node has a 1 Tohm shunt
.option method=trap rshunt=1e12
.control
tran 1p 25n
let half = v(vdd_pfd)[0]/2

* Disabled: neither output may move in cycle 1, and the release at 3 ns with both
* inputs high must start nothing before the edges at 6 ns
meas tran up_disabled max v(up) from=0 to=5.5e-9
meas tran dn_disabled max v(dn) from=0 to=5.5e-9
let pfd_disabled_up_v = up_disabled
let pfd_disabled_dn_v = dn_disabled
print pfd_disabled_up_v pfd_disabled_dn_v

* Each case: lead at the pins, pulse widths, charge into the pump's output
let start = 5e-9
foreach case p0 p50 m50 p5 m5
  meas tran ref_edge when v(ref)=half rise=1 td=start
  meas tran fdiv_edge when v(fdiv)=half rise=1 td=start
  meas tran up_width trig v(up) val=half rise=1 td=start targ v(up) val=half fall=1 td=start
  meas tran dn_width trig v(dn) val=half rise=1 td=start targ v(dn) val=half fall=1 td=start
  let stop = start + 2.5e-9
  meas tran charge integ i(vctrl) from=start to=stop
  let lead = (fdiv_edge - ref_edge)*1e12
  let up_ps = up_width*1e12
  let dn_ps = dn_width*1e12
  let charge_fc = charge*1e15
  echo pfd_lead_{$case}_ps = $&lead
  echo pfd_up_{$case}_ps = $&up_ps
  echo pfd_down_{$case}_ps = $&dn_ps
  echo pfd_charge_{$case}_fc = $&charge_fc
  let start = start + 4e-9
end

* Reset pulse, the later output's width with 50 ps between the edges
meas tran reset_down trig v(dn) val=half rise=1 td=9e-9 targ v(dn) val=half fall=1 td=9e-9
meas tran reset_up trig v(up) val=half rise=1 td=13e-9 targ v(up) val=half fall=1 td=13e-9
let pfd_reset_down_ps = reset_down*1e12
let pfd_reset_up_ps = reset_up*1e12
print pfd_reset_down_ps pfd_reset_up_ps

* Lead that makes the net charge zero, from the +5 and -5 ps cases
meas tran lead_plus when v(ref)=half rise=1 td=17e-9
meas tran fdiv_plus when v(fdiv)=half rise=1 td=17e-9
meas tran lead_minus when v(ref)=half rise=1 td=21e-9
meas tran fdiv_minus when v(fdiv)=half rise=1 td=21e-9
meas tran q_plus integ i(vctrl) from=17e-9 to=19.5e-9
meas tran q_minus integ i(vctrl) from=21e-9 to=23.5e-9
let plus = fdiv_plus - lead_plus
let minus = fdiv_minus - lead_minus
let pfd_offset_ps = (minus - q_minus*(plus - minus)/(q_plus - q_minus))*1e12
print pfd_offset_ps

* Complements against their true outputs, up rising and dn rising at lead 0
meas tran up_skew trig v(up) val=half rise=1 td=5e-9 targ v(upb) val=half fall=1 td=5e-9
meas tran dn_skew trig v(dn) val=half rise=1 td=5e-9 targ v(dnb) val=half fall=1 td=5e-9
let pfd_upb_skew_ps = up_skew*1e12
let pfd_dnb_skew_ps = dn_skew*1e12
print pfd_upb_skew_ps pfd_dnb_skew_ps

* Power over the lead-0 cycle, 5 ns to 9 ns
meas tran i_pfd avg i(vpfd) from=5e-9 to=9e-9
meas tran i_cp avg i(vcp) from=5e-9 to=9e-9
meas tran i_bias avg i(vbias) from=5e-9 to=9e-9
let pfd_power_uw = -i_pfd*v(vdd_pfd)[0]*1e6
let cp_power_uw = -i_cp*v(vdd_cp)[0]*1e6
let bias_power_uw = -i_bias*v(vdd_bias)[0]*1e6
let total_power_uw = pfd_power_uw + cp_power_uw + bias_power_uw
print pfd_power_uw cp_power_uw bias_power_uw total_power_uw
.endc
.end
