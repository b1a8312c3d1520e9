ilfd_trim: free-running trim steps at bands 0 and 31, vctrl = vdd/2
.include header.spice
.include cells.spice
.option method=trap
.csparam supply={vdd}

* supplies, bias and control
Vdd vdd 0 {vdd}
Vload vdd_load 0 {vdd}
Venable en 0 {vdd}
Vctrl vctrl 0 {vdd/2}
Xbias en icp_ref iamp_cp ibias vdd_load 0 bias
Nsink_cp icp_ref icp_ref 0 0 nmos_lvt nfin=4 m=4 l=100n
Nsink_amp iamp_cp iamp_cp 0 0 nmos_lvt nfin=2 l=84n
Xreplica vctrl vbn vbp ibias en 0 vdd 0 replica_bias

* injection drive
* inj_en is 0 throughout, so this stand-in for an oscillator node only loads the pin.
Vdrive drive 0 sin({vdd-0.13} 0.13 6g)
Rdrive drive inj 200
Vinj_en inj_en 0 0

* divider and its buffer
Xilfd inj vbn vbp band0 band1 band2 band3 band4 trim0 trim1 trim2 trim3 inj_en
+ outp outn vdd 0 ilfd
Xbuffer outp outn clock vdd 0 cml2cmos scale=1
Cclock clock 0 3.6f

* codes
Vband0 band0 0 0
Vband1 band1 0 0
Vband2 band2 0 0
Vband3 band3 0 0
Vband4 band4 0 0
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0

.ic v(xilfd.ring1p)=0.45 v(xilfd.ring1n)=0.6

.control
* Each case settles 6 ns and then times 8 divider cycles. The codes are -8, -1, 0 and 7
* (written as 8, 15, 0, 7); -1 to 0 is the carry into the sign slice.
let settle = 6n
let high = supply
foreach band 0 31
  if $band = 0
    let stop = 14n
  else
    let stop = 9n
    alter vband0 dc = $&high
    alter vband1 dc = $&high
    alter vband2 dc = $&high
    alter vband3 dc = $&high
    alter vband4 dc = $&high
  end
  foreach code 8 15 0 7
    let bits = $code
    let bit3 = floor(bits/8)
    let bit2 = floor(bits/4) - 2*bit3
    let bit1 = floor(bits/2) - 2*floor(bits/4)
    let bit0 = bits - 2*floor(bits/2)
    let level3 = high*bit3
    let level2 = high*bit2
    let level1 = high*bit1
    let level0 = high*bit0
    alter vtrim3 dc = $&level3
    alter vtrim2 dc = $&level2
    alter vtrim1 dc = $&level1
    alter vtrim0 dc = $&level0
    tran 1p $&stop 0 1p
    meas tran start when v(outp)=v(outn) rise=1 from=$&settle
    meas tran end when v(outp)=v(outn) rise=9 from=$&settle
    let frequency = 8/(end - start)
    set f_{$code} = "$&frequency"
  end
  * Results go through shell variables, because each tran starts a new plot.
  let f_ghz = 1e-9*$f_0
  let step_pct = 100*(($f_7/$f_8)^(1/15) - 1)
  let carry_pct = 100*($f_0/$f_15 - 1)
  let low_pct = 100*($f_8/$f_0 - 1)
  let high_pct = 100*($f_7/$f_0 - 1)
  echo band{$band}_f_ilfd_ghz = $&f_ghz
  echo band{$band}_trim_step_pct = $&step_pct
  echo band{$band}_trim_carry_step_pct = $&carry_pct
  echo band{$band}_trim_low_pct = $&low_pct
  echo band{$band}_trim_high_pct = $&high_pct
end
.endc
.end
