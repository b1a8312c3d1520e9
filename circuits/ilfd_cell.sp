* Half-width delay cell of the ILFD ring, with its node load, band bank and trim slices
* Junction areas and perimeters written by benches/junctions.py
.subckt ilfd_cell inp inn outp outn tail next_tail vbn vbp band0 band1 band2 band3 band4
+ trimn0 trimn1 trimn2 trimn3 trimp0 trimp1 trimp2 trimp3
+ diodesource0 diodesource1 diodesource2 diodesource3 vdd vss tail_nfin=16 tail_nf=8

* pair, tail and loads at half the oscillator cell's fins
* The default tail is the cell's half tail less the trim's sign slice. The injected
* stage passes a smaller one, since the injector and its stand-in make up the rest.
Npair_p outn inp tail vss nmos_lvt nfin=16 nf=16 l=42n aseo=1.322e-13 adeo=1.175e-13 pseo=8.388e-06 pdeo=7.456e-06
Npair_n outp inn tail vss nmos_lvt nfin=16 nf=16 l=42n aseo=1.322e-13 adeo=1.175e-13 pseo=8.388e-06 pdeo=7.456e-06
Ntail tail vbn vss vss nmos_lvt nfin={tail_nfin} nf={tail_nf} l=42n aseo={(floor((tail_nf)/2)+1)*(tail_nfin)*2.7e-08*3.4e-08} adeo={floor((tail_nf+1)/2)*(tail_nfin)*2.7e-08*3.4e-08} pseo={(floor((tail_nf)/2)+1)*2*((tail_nfin)*2.7e-08+3.4e-08)} pdeo={floor((tail_nf+1)/2)*2*((tail_nfin)*2.7e-08+3.4e-08)}
Ndiode_p outp outp vdd vdd pmos_lvt nfin=13 nf=8 l=42n aseo=5.967e-14 adeo=4.774e-14 pseo=3.85e-06 pdeo=3.08e-06   $ half the cell's load less the sign slice
Ncontrol_p outp vbp vdd vdd pmos_lvt nfin=13 nf=8 l=42n aseo=5.967e-14 adeo=4.774e-14 pseo=3.85e-06 pdeo=3.08e-06
Ndiode_n outn outn vdd vdd pmos_lvt nfin=13 nf=8 l=42n aseo=5.967e-14 adeo=4.774e-14 pseo=3.85e-06 pdeo=3.08e-06
Ncontrol_n outn vbp vdd vdd pmos_lvt nfin=13 nf=8 l=42n aseo=5.967e-14 adeo=4.774e-14 pseo=3.85e-06 pdeo=3.08e-06

* node load
* Half-width devices leave a node short of the cell's device capacitance. Ngate puts
* part of it back as device capacitance, so it follows process and temperature: an idle
* NMOS on the next stage's tail, its drain left open so it carries no current. Its
* capacitance grows faster with vctrl than the cell's own devices do, so a gate the size
* of the cell's pair left the divider 6 % slow at vhi at ss_hot. We use 288 fins and let
* Cmatch carry the rest, which holds the fall of 2 f_ilfd / f_vco from vlo to vhi to
* about 3 % at ss_hot.
* Each bank has the cell's capacitor on half its switch, so the switch's RC phase at
* half the frequency is the cell's, and an idle half-switch restores the cell's off
* capacitance. The keeper has twice the cell's resistance for the same reason.
Cfixed_p outp vss {42f*cscale}
Cmatch_p outp vss {10f*cscale}
Ngate_p gatedrain_p outp next_tail vss nmos_lvt nfin=16 nf=18 l=42n aseo=1.469e-13 adeo=1.322e-13 pseo=9.32e-06 pdeo=8.388e-06
Cbank0_p outp plate0_p {5.6f*cscale}
Nswitch0_p plate0_p band0 vdd vdd pmos_lvt nfin=3 aseo=2.754e-15 adeo=2.754e-15 pseo=2.3e-07 pdeo=2.3e-07
Nidle0_p plate0_p vdd vdd vdd pmos_lvt nfin=3 aseo=2.754e-15 adeo=2.754e-15 pseo=2.3e-07 pdeo=2.3e-07
Rkeep0_p plate0_p vss {400k*rscale}
Cbank1_p outp plate1_p {11.2f*cscale}
Nswitch1_p plate1_p band1 vdd vdd pmos_lvt nfin=6 aseo=5.508e-15 adeo=5.508e-15 pseo=3.92e-07 pdeo=3.92e-07
Nidle1_p plate1_p vdd vdd vdd pmos_lvt nfin=6 aseo=5.508e-15 adeo=5.508e-15 pseo=3.92e-07 pdeo=3.92e-07
Rkeep1_p plate1_p vss {400k*rscale}
Cbank2_p outp plate2_p {22.4f*cscale}
Nswitch2_p plate2_p band2 vdd vdd pmos_lvt nfin=12 aseo=1.102e-14 adeo=1.102e-14 pseo=7.16e-07 pdeo=7.16e-07
Nidle2_p plate2_p vdd vdd vdd pmos_lvt nfin=12 aseo=1.102e-14 adeo=1.102e-14 pseo=7.16e-07 pdeo=7.16e-07
Rkeep2_p plate2_p vss {400k*rscale}
Cbank3_p outp plate3_p {44.8f*cscale}
Nswitch3_p plate3_p band3 vdd vdd pmos_lvt nfin=12 nf=2 aseo=2.203e-14 adeo=1.102e-14 pseo=1.432e-06 pdeo=7.16e-07
Nidle3_p plate3_p vdd vdd vdd pmos_lvt nfin=12 nf=2 aseo=2.203e-14 adeo=1.102e-14 pseo=1.432e-06 pdeo=7.16e-07
Rkeep3_p plate3_p vss {400k*rscale}
Cbank4_p outp plate4_p {89.6f*cscale}
Nswitch4_p plate4_p band4 vdd vdd pmos_lvt nfin=12 nf=4 aseo=3.305e-14 adeo=2.203e-14 pseo=2.148e-06 pdeo=1.432e-06
Nidle4_p plate4_p vdd vdd vdd pmos_lvt nfin=12 nf=4 aseo=3.305e-14 adeo=2.203e-14 pseo=2.148e-06 pdeo=1.432e-06
Rkeep4_p plate4_p vss {400k*rscale}
Cfixed_n outn vss {42f*cscale}
Cmatch_n outn vss {10f*cscale}
Ngate_n gatedrain_n outn next_tail vss nmos_lvt nfin=16 nf=18 l=42n aseo=1.469e-13 adeo=1.322e-13 pseo=9.32e-06 pdeo=8.388e-06
Cbank0_n outn plate0_n {5.6f*cscale}
Nswitch0_n plate0_n band0 vdd vdd pmos_lvt nfin=3 aseo=2.754e-15 adeo=2.754e-15 pseo=2.3e-07 pdeo=2.3e-07
Nidle0_n plate0_n vdd vdd vdd pmos_lvt nfin=3 aseo=2.754e-15 adeo=2.754e-15 pseo=2.3e-07 pdeo=2.3e-07
Rkeep0_n plate0_n vss {400k*rscale}
Cbank1_n outn plate1_n {11.2f*cscale}
Nswitch1_n plate1_n band1 vdd vdd pmos_lvt nfin=6 aseo=5.508e-15 adeo=5.508e-15 pseo=3.92e-07 pdeo=3.92e-07
Nidle1_n plate1_n vdd vdd vdd pmos_lvt nfin=6 aseo=5.508e-15 adeo=5.508e-15 pseo=3.92e-07 pdeo=3.92e-07
Rkeep1_n plate1_n vss {400k*rscale}
Cbank2_n outn plate2_n {22.4f*cscale}
Nswitch2_n plate2_n band2 vdd vdd pmos_lvt nfin=12 aseo=1.102e-14 adeo=1.102e-14 pseo=7.16e-07 pdeo=7.16e-07
Nidle2_n plate2_n vdd vdd vdd pmos_lvt nfin=12 aseo=1.102e-14 adeo=1.102e-14 pseo=7.16e-07 pdeo=7.16e-07
Rkeep2_n plate2_n vss {400k*rscale}
Cbank3_n outn plate3_n {44.8f*cscale}
Nswitch3_n plate3_n band3 vdd vdd pmos_lvt nfin=12 nf=2 aseo=2.203e-14 adeo=1.102e-14 pseo=1.432e-06 pdeo=7.16e-07
Nidle3_n plate3_n vdd vdd vdd pmos_lvt nfin=12 nf=2 aseo=2.203e-14 adeo=1.102e-14 pseo=1.432e-06 pdeo=7.16e-07
Rkeep3_n plate3_n vss {400k*rscale}
Cbank4_n outn plate4_n {89.6f*cscale}
Nswitch4_n plate4_n band4 vdd vdd pmos_lvt nfin=12 nf=4 aseo=3.305e-14 adeo=2.203e-14 pseo=2.148e-06 pdeo=1.432e-06
Nidle4_n plate4_n vdd vdd vdd pmos_lvt nfin=12 nf=4 aseo=3.305e-14 adeo=2.203e-14 pseo=2.148e-06 pdeo=1.432e-06
Rkeep4_n plate4_n vss {400k*rscale}

* trim slices, units 1, 2, 4 and 8
Ntrim0_tail tail trimn0 vss vss nmos_lvt nfin=2 l=42n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ntrim0_diode_p outp outp diodesource0 vdd pmos_lvt nfin=1 l=42n aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Ntrim0_control_p outp trimp0 vdd vdd pmos_lvt nfin=1 l=42n aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Ntrim0_diode_n outn outn diodesource0 vdd pmos_lvt nfin=1 l=42n aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Ntrim0_control_n outn trimp0 vdd vdd pmos_lvt nfin=1 l=42n aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Ntrim1_tail tail trimn1 vss vss nmos_lvt nfin=4 l=42n aseo=3.672e-15 adeo=3.672e-15 pseo=2.84e-07 pdeo=2.84e-07
Ntrim1_diode_p outp outp diodesource1 vdd pmos_lvt nfin=2 l=42n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ntrim1_control_p outp trimp1 vdd vdd pmos_lvt nfin=2 l=42n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ntrim1_diode_n outn outn diodesource1 vdd pmos_lvt nfin=2 l=42n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ntrim1_control_n outn trimp1 vdd vdd pmos_lvt nfin=2 l=42n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ntrim2_tail tail trimn2 vss vss nmos_lvt nfin=8 l=42n aseo=7.344e-15 adeo=7.344e-15 pseo=5e-07 pdeo=5e-07
Ntrim2_diode_p outp outp diodesource2 vdd pmos_lvt nfin=4 l=42n aseo=3.672e-15 adeo=3.672e-15 pseo=2.84e-07 pdeo=2.84e-07
Ntrim2_control_p outp trimp2 vdd vdd pmos_lvt nfin=4 l=42n aseo=3.672e-15 adeo=3.672e-15 pseo=2.84e-07 pdeo=2.84e-07
Ntrim2_diode_n outn outn diodesource2 vdd pmos_lvt nfin=4 l=42n aseo=3.672e-15 adeo=3.672e-15 pseo=2.84e-07 pdeo=2.84e-07
Ntrim2_control_n outn trimp2 vdd vdd pmos_lvt nfin=4 l=42n aseo=3.672e-15 adeo=3.672e-15 pseo=2.84e-07 pdeo=2.84e-07
Ntrim3_tail tail trimn3 vss vss nmos_lvt nfin=16 l=42n aseo=1.469e-14 adeo=1.469e-14 pseo=9.32e-07 pdeo=9.32e-07
Ntrim3_diode_p outp outp diodesource3 vdd pmos_lvt nfin=8 l=42n aseo=7.344e-15 adeo=7.344e-15 pseo=5e-07 pdeo=5e-07
Ntrim3_control_p outp trimp3 vdd vdd pmos_lvt nfin=8 l=42n aseo=7.344e-15 adeo=7.344e-15 pseo=5e-07 pdeo=5e-07
Ntrim3_diode_n outn outn diodesource3 vdd pmos_lvt nfin=8 l=42n aseo=7.344e-15 adeo=7.344e-15 pseo=5e-07 pdeo=5e-07
Ntrim3_control_n outn trimp3 vdd vdd pmos_lvt nfin=8 l=42n aseo=7.344e-15 adeo=7.344e-15 pseo=5e-07 pdeo=5e-07

* wire loads
* Only the nets that belong to this cell. The shared bias, band and trim lines carry
* theirs once, in ilfd.
Cw_outp outp vss {cwire*cscale}
Cw_outn outn vss {cwire*cscale}
Cw_tail tail vss {cwire*cscale}
Cw_gatedrain_p gatedrain_p vss {cwire*cscale}
Cw_plate0_p plate0_p vss {cwire*cscale}
Cw_plate1_p plate1_p vss {cwire*cscale}
Cw_plate2_p plate2_p vss {cwire*cscale}
Cw_plate3_p plate3_p vss {cwire*cscale}
Cw_plate4_p plate4_p vss {cwire*cscale}
Cw_gatedrain_n gatedrain_n vss {cwire*cscale}
Cw_plate0_n plate0_n vss {cwire*cscale}
Cw_plate1_n plate1_n vss {cwire*cscale}
Cw_plate2_n plate2_n vss {cwire*cscale}
Cw_plate3_n plate3_n vss {cwire*cscale}
Cw_plate4_n plate4_n vss {cwire*cscale}
.ends ilfd_cell
