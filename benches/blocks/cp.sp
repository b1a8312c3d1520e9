cp: pump currents over the control range and the four codes, and the leakage into vctrl
.include header.spice
.include cells.spice

* Point p0, p1, p2 is vctrl = 0.15 V, vdd/2, vdd - 0.15 V

* Supply
Vdd vdd 0 {vdd}

* Pump with held switches, fed by the bias
Xbias vdd icp_ref iamp iamp_rep vdd 0 bias
Nreplica_load iamp_rep iamp_rep 0 0 nmos_lvt nfin=2 l=84n
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vicp0 icp0 0 0
Vicp1 icp1 0 {vdd}
Vctrl vctrl 0 {vdd/2}
Xcp up upb dn dnb icp0 icp1 icp_ref iamp vctrl vbuf vdd 0 cp

* A switch held on would drain the dummy node to a rail, which no short pulse
* does, so the dummy node is held at vctrl here as the buffer holds it in use
Ehold vbuf 0 vctrl 0 1

* Second pump with its own buffer, the filter and both switches off, for the leakage
Xbias_leak vdd icp_ref_leak iamp_leak iamp_rep_leak vdd 0 bias
Nreplica_load_leak iamp_rep_leak iamp_rep_leak 0 0 nmos_lvt nfin=2 l=84n
Vctrl_leak vctrl_leak 0 {vdd/2}
Xcp_leak 0 vdd 0 vdd icp0 icp1 icp_ref_leak iamp_leak vctrl_leak vbuf_leak vdd 0 cp
Xlf vctrl_leak vbuf_leak 0 vdd 0 lf

* The shunt and the tighter reltol help the operating points converge at -40 C
.option rshunt=1e12 reltol=1e-4

.control
* Cases follow one another by alter, each from the last solution, because
* operating points solved afresh do not all converge at -40 C
op
let full_v = v(vdd)
set full = $&full_v
let middle_v = full_v/2
set middle = $&middle_v
let top_v = full_v - 0.15
set top = $&top_v

foreach bit1 0 1
  foreach bit0 0 1
    let code_v = $bit0 + 2*$bit1
    set code = $&code_v
    let level0 = $bit0*$full
    let level1 = $bit1*$full
    alter vicp0 dc = $&level0
    alter vicp1 dc = $&level1
    set point = 0
    foreach vctrl_level 0.15 $middle $top
      alter vctrl dc = $vctrl_level
      alter vctrl_leak dc = $vctrl_level

      * Up held on
      alter vup dc = $full
      alter vupb dc = 0
      alter vdn dc = 0
      alter vdnb dc = $full
      op
      let current = i(vctrl)*1e6
      echo cp_icp{$code}_up_p{$point}_ua = $&current
      let leak = i(vctrl_leak)*1e9
      echo cp_icp{$code}_leak_p{$point}_na = $&leak

      * Down held on
      alter vup dc = 0
      alter vupb dc = $full
      alter vdn dc = $full
      alter vdnb dc = 0
      op
      let current = -i(vctrl)*1e6
      echo cp_icp{$code}_down_p{$point}_ua = $&current

      let next = $point + 1
      set point = $&next
    end
  end
end
.endc
.end
