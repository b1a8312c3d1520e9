* Bias reference: a fraction of vdd forced over a resistor, PMOS mirror outputs
* Junction areas and perimeters written by benches/junctions.py

.subckt bias en icp_ref iamp_cp iamp_rep vdd vss

* Reference voltage, 0.4 vdd
* The enable switch sits below a 160k leg, so its on-resistance moves
* vref by well under 1 %.
Rtop vdd vref {240k*rscale}
Rbot vref dividend {160k*rscale}
Ndivider_on dividend en vss vss nmos_lvt nfin=4 m=4 l=21n aseo=3.672e-15 adeo=3.672e-15 pseo=2.84e-07 pdeo=2.84e-07   $ under 0.5 kohm

* Voltage over the set resistor, 10 uA at tt
Npass vset vbp vdd vdd pmos_lvt nfin=4 m=6 l=400n aseo=3.672e-15 adeo=3.672e-15 pseo=2.84e-07 pdeo=2.84e-07   $ 24 fins at 400 nm, Vsg near 0.38 V leaves the pair headroom
Rset vset vss {28k*rscale}   $ 0.4 vdd / 28k is 10 uA at tt

* Amplifier, PMOS pair on vref and vset
* Output on the vref side, so a rising vset lifts vbp and cuts the current.
Ntail tail vbp vdd vdd pmos_lvt nfin=4 m=3 l=400n aseo=3.672e-15 adeo=3.672e-15 pseo=2.84e-07 pdeo=2.84e-07   $ 5 uA
Nin_ref vbp vref tail vdd pmos_lvt nfin=8 m=2 l=42n aseo=7.344e-15 adeo=7.344e-15 pseo=5e-07 pdeo=5e-07   $ weak inversion at vref
Nin_set fold vset tail vdd pmos_lvt nfin=8 m=2 l=42n aseo=7.344e-15 adeo=7.344e-15 pseo=5e-07 pdeo=5e-07
Nload_diode fold fold vss vss nmos_lvt nfin=4 l=100n aseo=3.672e-15 adeo=3.672e-15 pseo=2.84e-07 pdeo=2.84e-07
Nload_mirror vbp fold vss vss nmos_lvt nfin=4 l=100n aseo=3.672e-15 adeo=3.672e-15 pseo=2.84e-07 pdeo=2.84e-07
Ccomp vdd vbp {1p*cscale}   $ dominant pole on vbp, also holds Vsg against supply steps

* Outputs, 10 uA each at tt
Nout_cp icp_ref vbp vdd vdd pmos_lvt nfin=4 m=6 l=400n aseo=3.672e-15 adeo=3.672e-15 pseo=2.84e-07 pdeo=2.84e-07
Nout_amp iamp_cp vbp vdd vdd pmos_lvt nfin=4 m=6 l=400n aseo=3.672e-15 adeo=3.672e-15 pseo=2.84e-07 pdeo=2.84e-07
Nout_rep iamp_rep vbp vdd vdd pmos_lvt nfin=4 m=6 l=400n aseo=3.672e-15 adeo=3.672e-15 pseo=2.84e-07 pdeo=2.84e-07

* Start-up
* At zero current the amplifier's tail is off and nothing moves vbp, so
* Nkick feeds the load diode, which pulls vbp down, until the monitor
* mirror lifts detect.
Nmonitor detect vbp vdd vdd pmos_lvt nfin=4 m=3 l=400n aseo=3.672e-15 adeo=3.672e-15 pseo=2.84e-07 pdeo=2.84e-07   $ 5 uA, far above the weak pull-down
Nweak detect en vss vss nmos_lvt nfin=1 l=2u aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07   $ about 1 to 2 uA
Nkick fold detect vdd vdd pmos_lvt nfin=2 l=42n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07

* Power-down
* Every node that would float is tied to a rail, the outputs too, so this
* block and the receiving diodes start from a known state when en rises.
Nenb_n enb en vss vss nmos_lvt nfin=1 l=21n aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Nenb_p enb en vdd vdd pmos_lvt nfin=1 l=21n aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Noff_bp vbp en vdd vdd pmos_lvt nfin=4 l=21n aseo=3.672e-15 adeo=3.672e-15 pseo=2.84e-07 pdeo=2.84e-07
Noff_detect detect en vdd vdd pmos_lvt nfin=2 l=21n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Noff_fold fold enb vss vss nmos_lvt nfin=2 l=21n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Noff_tail tail enb vss vss nmos_lvt nfin=2 l=21n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Noff_icp icp_ref enb vss vss nmos_lvt nfin=2 l=21n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Noff_amp iamp_cp enb vss vss nmos_lvt nfin=2 l=21n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Noff_rep iamp_rep enb vss vss nmos_lvt nfin=2 l=21n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07

* Wire load
Cw_en en vss {cwire*cscale}
Cw_icp_ref icp_ref vss {cwire*cscale}
Cw_iamp_cp iamp_cp vss {cwire*cscale}
Cw_iamp_rep iamp_rep vss {cwire*cscale}
Cw_enb enb vss {cwire*cscale}
Cw_vref vref vss {cwire*cscale}
Cw_dividend dividend vss {cwire*cscale}
Cw_vset vset vss {cwire*cscale}
Cw_vbp vbp vss {cwire*cscale}
Cw_tail tail vss {cwire*cscale}
Cw_fold fold vss {cwire*cscale}
Cw_detect detect vss {cwire*cscale}
.ends bias
