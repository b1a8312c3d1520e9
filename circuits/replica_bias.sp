* Replica bias of the ring: vctrl sets the load current, a replica half cell sets the tail
* Junction areas and perimeters written by benches/junctions.py
.subckt replica_bias vctrl vbn vbp ibias en vdd vss

* enable
Nenable_n enb en vss vss nmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Nenable_p enb en vdd vdd pmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07

* reference current in, held off when disabled
Nreference ibias ibias vss vss nmos_lvt nfin=2 l=84n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07   $ 10 uA
Nreference_off ibias enb vss vss nmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07

* load gate
* vbp is the gate of a diode whose current the cells' loads copy 28 times over, so
* the ring's current follows the diode's and f rises with it. At the low end of the
* swing both load devices of a side sit at vbp, which is what the replica below keeps.
Nvbp_diode vbp vbp vdd vdd pmos_lvt nfin=16 l=42n aseo=1.469e-14 adeo=1.469e-14 pseo=9.32e-07 pdeo=9.32e-07   $ 43 uA at vmid, tt
Nvbp_off vbp en vdd vdd pmos_lvt nfin=4 aseo=3.672e-15 adeo=3.672e-15 pseo=2.84e-07 pdeo=2.84e-07

* control transconductors
* An offset current holds vmid; the NMOS adds current above vmid and the PMOS, whose
* current is taken away from the diode, removes it below, so both are on around vmid
* and the gain there is set mostly by the two resistors.
Noffset vbp ibias vss vss nmos_lvt nfin=9 l=84n aseo=8.262e-15 adeo=8.262e-15 pseo=5.54e-07 pdeo=5.54e-07   $ 4.5 x ibias, 45 uA
Nrise vbp vctrl rise_source vss nmos_lvt nfin=16 nf=2 l=84n aseo=2.938e-14 adeo=1.469e-14 pseo=1.864e-06 pdeo=9.32e-07   $ long for flicker
Rrise rise_source rise_switch {10k*rscale}
Nrise_switch rise_switch en vss vss nmos_lvt nfin=4 aseo=3.672e-15 adeo=3.672e-15 pseo=2.84e-07 pdeo=2.84e-07
Nfall vbp vctrl fall_source vdd pmos_lvt nfin=16 nf=3 l=84n aseo=2.938e-14 adeo=2.938e-14 pseo=1.864e-06 pdeo=1.864e-06   $ long for flicker
Rfall fall_source vdd {10k*rscale}

* replica half cell, a quarter of a delay cell with its input high
Nreplica_diode replica replica vdd vdd pmos_lvt nfin=14 nf=4 l=42n aseo=3.856e-14 adeo=2.57e-14 pseo=2.472e-06 pdeo=1.648e-06
Nreplica_control replica vbp vdd vdd pmos_lvt nfin=14 nf=4 l=42n aseo=3.856e-14 adeo=2.57e-14 pseo=2.472e-06 pdeo=1.648e-06
Nreplica_pair replica vdd replica_tail vss nmos_lvt nfin=16 nf=8 l=42n aseo=7.344e-14 adeo=5.875e-14 pseo=4.66e-06 pdeo=3.728e-06
Nreplica_tail replica_tail vbn vss vss nmos_lvt nfin=18 nf=4 l=42n aseo=4.957e-14 adeo=3.305e-14 pseo=3.12e-06 pdeo=2.08e-06

* error amplifier: vbn rises while the replica output sits above vbp
* The pair runs in weak inversion so its common source stays above vss with the
* inputs near 0.3 V at ss_hot.
Namp_plus amp_mirror replica amp_tail vss nmos_lvt nfin=16 l=42n aseo=1.469e-14 adeo=1.469e-14 pseo=9.32e-07 pdeo=9.32e-07
Namp_minus vbn vbp amp_tail vss nmos_lvt nfin=16 l=42n aseo=1.469e-14 adeo=1.469e-14 pseo=9.32e-07 pdeo=9.32e-07
Namp_tail amp_tail ibias vss vss nmos_lvt nfin=8 l=84n aseo=7.344e-15 adeo=7.344e-15 pseo=5e-07 pdeo=5e-07   $ 40 uA
Namp_diode amp_mirror amp_mirror amp_supply vdd pmos_lvt nfin=4 l=42n aseo=3.672e-15 adeo=3.672e-15 pseo=2.84e-07 pdeo=2.84e-07
Namp_load vbn amp_mirror amp_supply vdd pmos_lvt nfin=4 l=42n aseo=3.672e-15 adeo=3.672e-15 pseo=2.84e-07 pdeo=2.84e-07

* held off when disabled
* With vbp pulled up the amplifier's pair conducts from its mirror into vbn, so its
* supply is switched off too; otherwise vbn sits near 0.14 V and the tails leak.
Namp_supply amp_supply enb vdd vdd pmos_lvt nfin=8 aseo=7.344e-15 adeo=7.344e-15 pseo=5e-07 pdeo=5e-07
Nvbn_off vbn enb vss vss nmos_lvt nfin=4 aseo=3.672e-15 adeo=3.672e-15 pseo=2.84e-07 pdeo=2.84e-07

* wire loads
Cw_vctrl vctrl vss {cwire*cscale}
Cw_vbn vbn vss {cwire*cscale}
Cw_vbp vbp vss {cwire*cscale}
Cw_ibias ibias vss {cwire*cscale}
Cw_en en vss {cwire*cscale}
Cw_enb enb vss {cwire*cscale}
Cw_rise_source rise_source vss {cwire*cscale}
Cw_rise_switch rise_switch vss {cwire*cscale}
Cw_fall_source fall_source vss {cwire*cscale}
Cw_replica replica vss {cwire*cscale}
Cw_replica_tail replica_tail vss {cwire*cscale}
Cw_amp_mirror amp_mirror vss {cwire*cscale}
Cw_amp_tail amp_tail vss {cwire*cscale}
Cw_amp_supply amp_supply vss {cwire*cscale}
.ends replica_bias
