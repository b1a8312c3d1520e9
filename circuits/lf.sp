* Loop filter with a T-switch preset to vdd/2

.subckt lf vctrl vbuf preset vdd vss r1=2.4k c1=55p c2=1.85p

* Filter
R1 vctrl vc1 {r1*rscale}
C1 vc1 vss {c1*cscale}
C2 vctrl vss {c2*cscale}

* Preset drive
Npreset_bn presetb preset vss vss nmos_lvt nfin=2 l=21n
Npreset_bp presetb preset vdd vdd pmos_lvt nfin=2 l=21n
Npreset_n presetd presetb vss vss nmos_lvt nfin=8 l=21n
Npreset_p presetd presetb vdd vdd pmos_lvt nfin=8 l=21n

* Divider, gated at its middle
* The gates sit between the resistors, so both work near vdd/2 and match
* whatever the N to P strength, and when off they isolate the middle node.
Rtop vdd divtop {40*rscale}   $ 7 mA while preset, off otherwise
Ntop_n divtop presetd middle vss nmos_lvt nfin=8 m=112 l=21n   $ P wider than N so both legs match across corners
Ntop_p divtop presetb middle vdd pmos_lvt nfin=8 m=192 l=21n
Nbot_n middle presetd divbot vss nmos_lvt nfin=8 m=112 l=21n
Nbot_p middle presetb divbot vdd pmos_lvt nfin=8 m=192 l=21n
Rbot divbot vss {40*rscale}

* Second switches, to vctrl and to C1
* C1 is driven directly because through R1 it would settle with R1*C1,
* about 170 ns at 250 pF.
Nctrl_n middle presetd vctrl vss nmos_lvt nfin=8 m=74 l=21n   $ about 20 ohm at vdd/2, ss_hot
Nctrl_p middle presetb vctrl vdd pmos_lvt nfin=8 m=74 l=21n
Ncap_n middle presetd vc1 vss nmos_lvt nfin=8 m=74 l=21n   $ about 20 ohm at vdd/2, ss_hot
Ncap_p middle presetb vc1 vdd pmos_lvt nfin=8 m=74 l=21n

* Middle node held at vbuf while released
Nhold_n middle presetb vbuf vss nmos_lvt nfin=4 m=3 l=21n   $ carries only leakage
Nhold_p middle presetd vbuf vdd pmos_lvt nfin=4 m=3 l=21n

* Wire load
Cw_vctrl vctrl vss {cwire*cscale}
Cw_vbuf vbuf vss {cwire*cscale}
Cw_preset preset vss {cwire*cscale}
Cw_vc1 vc1 vss {cwire*cscale}
Cw_presetb presetb vss {cwire*cscale}
Cw_presetd presetd vss {cwire*cscale}
Cw_divtop divtop vss {cwire*cscale}
Cw_divbot divbot vss {cwire*cscale}
Cw_middle middle vss {cwire*cscale}
.ends lf
