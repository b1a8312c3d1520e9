ilfd: lock and free-running beside the oscillator, band 15, vctrl = vdd/2
.include header.spice
.include cells.spice
.option method=trap
.csparam supply={vdd}

* supplies, bias and control
* The divider and its buffer have their own supply, so its current is their power.
Vdd vdd 0 {vdd}
Vilfd vdd_ilfd 0 {vdd}
Vload vdd_load 0 {vdd}
Venable en 0 {vdd}
Vctrl vctrl 0 {vdd/2}
Xbias en icp_ref iamp_cp ibias vdd_load 0 bias
Nsink_cp icp_ref icp_ref 0 0 nmos_lvt nfin=4 m=4 l=100n
Nsink_amp iamp_cp iamp_cp 0 0 nmos_lvt nfin=2 l=84n

* oscillator and clkout
Xreplica vctrl vbn vbp ibias en 0 vdd 0 replica_bias
Xvco vbn vbp band0 band1 band2 band3 band4 ph0 ph1 ph2 ph3 ph4 ph5 vdd 0 vco
Xclkout ph0 ph3 clkout vdd_load 0 cml2cmos scale=4
Cclkout clkout 0 20f

* divider on ph1
* Vinject measures the current into the divider's injection pin. Cclock is the divider's
* clock input as the cml2cmos deck measures it.
Vinject ph1 inj 0
Xilfd inj vbn vbp band0 band1 band2 band3 band4 trim0 trim1 trim2 trim3 inj_en
+ outp outn vdd_ilfd 0 ilfd
Xbuffer outp outn clock vdd_ilfd 0 cml2cmos scale=1
Cclock clock 0 3.6f

* codes: band 15, trim 0
Vband0 band0 0 {vdd}
Vband1 band1 0 {vdd}
Vband2 band2 0 {vdd}
Vband3 band3 0 {vdd}
Vband4 band4 0 0
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vinj_en inj_en 0 {vdd}

* Starting points off the rails; a node held at vdd stalls the operating point.
.ic v(ph0)=0.45 v(ph3)=0.6 v(xilfd.ring1p)=0.45 v(xilfd.ring1n)=0.6

.control
* Each case settles 10 ns, which at tt covers the pull-in at the trim ends. Then 16
* divider cycles and the 32 oscillator cycles that start with them are timed; locked,
* both spans are the same time and drift_ps is near zero.
let settle = 10n
let high = supply

* locked, trim 0
tran 1p 19n 0 1p
meas tran ilfd_start when v(outp)=v(outn) rise=1 from=$&settle
meas tran ilfd_end when v(outp)=v(outn) rise=17 from=$&settle
meas tran vco_start when v(ph0)=v(ph3) rise=1 from=$&ilfd_start
meas tran vco_end when v(ph0)=v(ph3) rise=33 from=$&ilfd_start
meas tran ilfd_current avg i(vilfd) from=$&ilfd_start to=$&ilfd_end
let locked_f_vco_ghz = 32e-9/(vco_end - vco_start)
let locked_f_ilfd_ghz = 16e-9/(ilfd_end - ilfd_start)
let locked_ratio = (vco_end - vco_start)/(ilfd_end - ilfd_start)
let locked_drift_ps = 1e12*((ilfd_end - ilfd_start) - (vco_end - vco_start))
let ilfd_power_uw = -1e6*supply*ilfd_current
echo locked_f_vco_ghz = $&locked_f_vco_ghz
echo locked_f_ilfd_ghz = $&locked_f_ilfd_ghz
echo locked_ratio = $&locked_ratio
echo locked_drift_ps = $&locked_drift_ps
echo ilfd_power_uw = $&ilfd_power_uw

* injection pin capacitance, for the oscillator's dummy on ph4
linearize v(inj) i(vinject)
let settled = time gt 10n
let slope = deriv(v(inj))
let inj_cin_ff = 1e15*mean(i(vinject)*slope*settled)/mean(slope*slope*settled)
echo inj_cin_ff = $&inj_cin_ff

* free-running, trim 0
alter vinj_en dc = 0
tran 1p 19n 0 1p
meas tran ilfd_start when v(outp)=v(outn) rise=1 from=$&settle
meas tran ilfd_end when v(outp)=v(outn) rise=17 from=$&settle
meas tran vco_start when v(ph0)=v(ph3) rise=1 from=$&ilfd_start
meas tran vco_end when v(ph0)=v(ph3) rise=33 from=$&ilfd_start
let free_f_vco_ghz = 32e-9/(vco_end - vco_start)
let free_f_ilfd_ghz = 16e-9/(ilfd_end - ilfd_start)
let free_ratio = (vco_end - vco_start)/(ilfd_end - ilfd_start)
echo free_f_vco_ghz = $&free_f_vco_ghz
echo free_f_ilfd_ghz = $&free_f_ilfd_ghz
echo free_ratio = $&free_ratio

* both trim ends, free-running and then locked
foreach end 0 1
  if $end = 0
    set code = minus8
    alter vtrim3 dc = $&high
  else
    set code = plus7
    alter vtrim3 dc = 0
    alter vtrim2 dc = $&high
    alter vtrim1 dc = $&high
    alter vtrim0 dc = $&high
  end
  foreach lock 0 1
    if $lock = 0
      set state = free
      alter vinj_en dc = 0
    else
      set state = locked
      alter vinj_en dc = $&high
    end
    tran 1p 19n 0 1p
    meas tran ilfd_start when v(outp)=v(outn) rise=1 from=$&settle
    meas tran ilfd_end when v(outp)=v(outn) rise=17 from=$&settle
    meas tran vco_start when v(ph0)=v(ph3) rise=1 from=$&ilfd_start
    meas tran vco_end when v(ph0)=v(ph3) rise=33 from=$&ilfd_start
    let ratio = (vco_end - vco_start)/(ilfd_end - ilfd_start)
    let drift = 1e12*((ilfd_end - ilfd_start) - (vco_end - vco_start))
    echo trim_{$code}_{$state}_ratio = $&ratio
    echo trim_{$code}_{$state}_drift_ps = $&drift
  end
end
.endc
.end
