* Current-steering charge pump with replica matching and unity-gain dummy buffer
* Junction areas and perimeters written by benches/junctions.py

.subckt cp up upb dn dnb icp0 icp1 icp_ref iamp vctrl vbuf vdd vss

* Reference and code segments
* The code scales the reference current, so the pump, its replica and
* every device below run at one current density per code.
* The mirror runs at 2 um in moderate inversion, as far up as the bias
* output's headroom at 0.665 V allows. At 100 nm in weak inversion each
* device's threshold spread moved the pump's current by 6 to 9 %.
Nref icp_ref icp_ref vss vss nmos_lvt nfin=4 m=24 l=2u aseo=3.672e-15 adeo=3.672e-15 pseo=2.84e-07 pdeo=2.84e-07   $ 10 uA in, 96 fins for 0.31 mV sigma, gm/Id 13 to 19
Nbase bsrc icp_ref vss vss nmos_lvt nfin=4 m=24 l=2u aseo=3.672e-15 adeo=3.672e-15 pseo=2.84e-07 pdeo=2.84e-07   $ two units, 50 %
Nseg0 s0src icp_ref vss vss nmos_lvt nfin=4 m=12 l=2u aseo=3.672e-15 adeo=3.672e-15 pseo=2.84e-07 pdeo=2.84e-07   $ one unit, 25 %
Nseg1 s1src icp_ref vss vss nmos_lvt nfin=4 m=24 l=2u aseo=3.672e-15 adeo=3.672e-15 pseo=2.84e-07 pdeo=2.84e-07   $ two units, 50 %
Nbase_on vbp vdd bsrc vss nmos_lvt nfin=4 l=21n aseo=3.672e-15 adeo=3.672e-15 pseo=2.84e-07 pdeo=2.84e-07
Nseg0_on vbp icp0 s0src vss nmos_lvt nfin=4 l=21n aseo=3.672e-15 adeo=3.672e-15 pseo=2.84e-07 pdeo=2.84e-07
Nseg1_on vbp icp1 s1src vss nmos_lvt nfin=4 l=21n aseo=3.672e-15 adeo=3.672e-15 pseo=2.84e-07 pdeo=2.84e-07

* Up source bias
Npdiode vbp vbp vdd vdd pmos_lvt nfin=8 m=31 l=1u aseo=7.344e-15 adeo=7.344e-15 pseo=5e-07 pdeo=5e-07   $ one unit short of 1:5 makes up the bias output's loss at Nref's higher Vgs

* Up source and its steering pair
Nup_src usrc vbp vdd vdd pmos_lvt nfin=8 m=160 l=1u aseo=7.344e-15 adeo=7.344e-15 pseo=5e-07 pdeo=5e-07   $ fins and length four times 320 at 250 nm: the same Vov at a quarter of the sigma
Nup_on vctrl upb usrc vdd pmos_lvt nfin=8 m=12 l=42n aseo=7.344e-15 adeo=7.344e-15 pseo=5e-07 pdeo=5e-07   $ 2 x Lmin for leakage, 20 mV drop at the top of the range
Nup_off vbuf up usrc vdd pmos_lvt nfin=8 m=12 l=42n aseo=7.344e-15 adeo=7.344e-15 pseo=5e-07 pdeo=5e-07

* Down sink and its steering pair
Ndn_src dsrc vbn vss vss nmos_lvt nfin=8 m=40 l=250n aseo=7.344e-15 adeo=7.344e-15 pseo=5e-07 pdeo=5e-07   $ 1 % sigma; larger would load vbn, the amplifier's compensated node
Ndn_on vctrl dn dsrc vss nmos_lvt nfin=8 m=8 l=42n aseo=7.344e-15 adeo=7.344e-15 pseo=5e-07 pdeo=5e-07   $ NMOS conducts more a fin, so fewer fins
Ndn_off vbuf dnb dsrc vss nmos_lvt nfin=8 m=8 l=42n aseo=7.344e-15 adeo=7.344e-15 pseo=5e-07 pdeo=5e-07

* Replica of the pump, switches held on
* Full size rather than scaled, so that its own mismatch adds no more than
* the pump's to the up/down error.
Nrep_src rusrc vbp vdd vdd pmos_lvt nfin=8 m=160 l=1u aseo=7.344e-15 adeo=7.344e-15 pseo=5e-07 pdeo=5e-07
Nrep_up replica vss rusrc vdd pmos_lvt nfin=8 m=12 l=42n aseo=7.344e-15 adeo=7.344e-15 pseo=5e-07 pdeo=5e-07
Nrep_dn replica vdd rdsrc vss nmos_lvt nfin=8 m=8 l=42n aseo=7.344e-15 adeo=7.344e-15 pseo=5e-07 pdeo=5e-07
Nrep_snk rdsrc vbn vss vss nmos_lvt nfin=8 m=40 l=250n aseo=7.344e-15 adeo=7.344e-15 pseo=5e-07 pdeo=5e-07

* Amplifier bias from iamp
Nadiode iamp iamp vss vss nmos_lvt nfin=4 m=4 l=100n aseo=3.672e-15 adeo=3.672e-15 pseo=2.84e-07 pdeo=2.84e-07   $ 10 uA in
Napmirror pbias iamp vss vss nmos_lvt nfin=4 m=4 l=100n aseo=3.672e-15 adeo=3.672e-15 pseo=2.84e-07 pdeo=2.84e-07
Npdiode_amp pbias pbias vdd vdd pmos_lvt nfin=4 m=4 l=100n aseo=3.672e-15 adeo=3.672e-15 pseo=2.84e-07 pdeo=2.84e-07

* Dummy buffer, NMOS half
* Both input pairs sit in weak inversion so that together they cover
* vctrl from 0.15 V to vdd - 0.15 V at 0.665 V.
Nbn_tail bntail iamp vss vss nmos_lvt nfin=4 m=8 l=100n aseo=3.672e-15 adeo=3.672e-15 pseo=2.84e-07 pdeo=2.84e-07   $ 20 uA
Nbn_in bnload vctrl bntail vss nmos_lvt nfin=8 m=12 l=42n aseo=7.344e-15 adeo=7.344e-15 pseo=5e-07 pdeo=5e-07   $ 0.1 uA a fin, weak inversion
Nbn_fb vbuf vbuf bntail vss nmos_lvt nfin=8 m=12 l=42n aseo=7.344e-15 adeo=7.344e-15 pseo=5e-07 pdeo=5e-07
Nbn_diode bnload bnload vdd vdd pmos_lvt nfin=8 m=4 l=42n aseo=7.344e-15 adeo=7.344e-15 pseo=5e-07 pdeo=5e-07   $ low Vsg keeps the pair saturated at vdd - 0.15 V
Nbn_mirror vbuf bnload vdd vdd pmos_lvt nfin=8 m=4 l=42n aseo=7.344e-15 adeo=7.344e-15 pseo=5e-07 pdeo=5e-07

* Dummy buffer, PMOS half
Nbp_tail bptail pbias vdd vdd pmos_lvt nfin=4 m=8 l=100n aseo=3.672e-15 adeo=3.672e-15 pseo=2.84e-07 pdeo=2.84e-07   $ 20 uA
Nbp_in bpload vctrl bptail vdd pmos_lvt nfin=8 m=12 l=42n aseo=7.344e-15 adeo=7.344e-15 pseo=5e-07 pdeo=5e-07
Nbp_fb vbuf vbuf bptail vdd pmos_lvt nfin=8 m=12 l=42n aseo=7.344e-15 adeo=7.344e-15 pseo=5e-07 pdeo=5e-07
Nbp_diode bpload bpload vss vss nmos_lvt nfin=8 m=4 l=42n aseo=7.344e-15 adeo=7.344e-15 pseo=5e-07 pdeo=5e-07
Nbp_mirror vbuf bpload vss vss nmos_lvt nfin=8 m=4 l=42n aseo=7.344e-15 adeo=7.344e-15 pseo=5e-07 pdeo=5e-07

* Replica amplifier, input pairs
* Each pair works into diodes and the currents are summed by mirrors at
* vbn, so vbn can sit near 0.3 V whatever the input common mode.
Nrn_tail rntail iamp vss vss nmos_lvt nfin=4 m=2 l=100n aseo=3.672e-15 adeo=3.672e-15 pseo=2.84e-07 pdeo=2.84e-07   $ 5 uA
Nrn_in srcsum replica rntail vss nmos_lvt nfin=8 m=3 l=42n aseo=7.344e-15 adeo=7.344e-15 pseo=5e-07 pdeo=5e-07
Nrn_ref nref_load vctrl rntail vss nmos_lvt nfin=8 m=3 l=42n aseo=7.344e-15 adeo=7.344e-15 pseo=5e-07 pdeo=5e-07
Nrp_tail rptail pbias vdd vdd pmos_lvt nfin=4 m=2 l=100n aseo=3.672e-15 adeo=3.672e-15 pseo=2.84e-07 pdeo=2.84e-07
Nrp_in snksum replica rptail vdd pmos_lvt nfin=8 m=3 l=42n aseo=7.344e-15 adeo=7.344e-15 pseo=5e-07 pdeo=5e-07
Nrp_ref pref_load vctrl rptail vdd pmos_lvt nfin=8 m=3 l=42n aseo=7.344e-15 adeo=7.344e-15 pseo=5e-07 pdeo=5e-07

* Replica amplifier, summing mirrors
Nsrc_diode srcsum srcsum vdd vdd pmos_lvt nfin=8 m=2 l=42n aseo=7.344e-15 adeo=7.344e-15 pseo=5e-07 pdeo=5e-07
Nsnk_diode snksum snksum vss vss nmos_lvt nfin=8 m=2 l=42n aseo=7.344e-15 adeo=7.344e-15 pseo=5e-07 pdeo=5e-07
Nnref_diode nref_load nref_load vdd vdd pmos_lvt nfin=8 m=2 l=42n aseo=7.344e-15 adeo=7.344e-15 pseo=5e-07 pdeo=5e-07
Nnref_fold snksum nref_load vdd vdd pmos_lvt nfin=8 m=2 l=42n aseo=7.344e-15 adeo=7.344e-15 pseo=5e-07 pdeo=5e-07
Npref_diode pref_load pref_load vss vss nmos_lvt nfin=8 m=2 l=42n aseo=7.344e-15 adeo=7.344e-15 pseo=5e-07 pdeo=5e-07
Npref_fold srcsum pref_load vss vss nmos_lvt nfin=8 m=2 l=42n aseo=7.344e-15 adeo=7.344e-15 pseo=5e-07 pdeo=5e-07
Nout_src vbn srcsum vdd vdd pmos_lvt nfin=8 m=2 l=42n aseo=7.344e-15 adeo=7.344e-15 pseo=5e-07 pdeo=5e-07
Nout_snk vbn snksum vss vss nmos_lvt nfin=8 m=2 l=42n aseo=7.344e-15 adeo=7.344e-15 pseo=5e-07 pdeo=5e-07

* Compensation
* The replica sink is the amplifier's second stage, so the loop is
* Miller-compensated from vbn to the replica node.
Cmiller vbn replica {0.5p*cscale}   $ settles a 20 mV step in about 10 ns, no ringing
Cdummy vbuf vss {0.5p*cscale}   $ holds vbuf through the switching edges

* Wire load
Cw_up up vss {cwire*cscale}
Cw_upb upb vss {cwire*cscale}
Cw_dn dn vss {cwire*cscale}
Cw_dnb dnb vss {cwire*cscale}
Cw_icp0 icp0 vss {cwire*cscale}
Cw_icp1 icp1 vss {cwire*cscale}
Cw_icp_ref icp_ref vss {cwire*cscale}
Cw_iamp iamp vss {cwire*cscale}
Cw_vctrl vctrl vss {cwire*cscale}
Cw_vbuf vbuf vss {cwire*cscale}
Cw_bsrc bsrc vss {cwire*cscale}
Cw_s0src s0src vss {cwire*cscale}
Cw_s1src s1src vss {cwire*cscale}
Cw_vbp vbp vss {cwire*cscale}
Cw_vbn vbn vss {cwire*cscale}
Cw_usrc usrc vss {cwire*cscale}
Cw_dsrc dsrc vss {cwire*cscale}
Cw_rusrc rusrc vss {cwire*cscale}
Cw_rdsrc rdsrc vss {cwire*cscale}
Cw_replica replica vss {cwire*cscale}
Cw_pbias pbias vss {cwire*cscale}
Cw_bntail bntail vss {cwire*cscale}
Cw_bnload bnload vss {cwire*cscale}
Cw_bptail bptail vss {cwire*cscale}
Cw_bpload bpload vss {cwire*cscale}
Cw_rntail rntail vss {cwire*cscale}
Cw_rptail rptail vss {cwire*cscale}
Cw_srcsum srcsum vss {cwire*cscale}
Cw_snksum snksum vss {cwire*cscale}
Cw_nref_load nref_load vss {cwire*cscale}
Cw_pref_load pref_load vss {cwire*cscale}
.ends cp
