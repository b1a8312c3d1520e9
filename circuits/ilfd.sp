* Injection-locked divide-by-2, a ring of half-width delay cells on the oscillator's bias
.subckt ilfd inj vbn vbp band0 band1 band2 band3 band4 trim0 trim1 trim2 trim3 inj_en outp outn
+ vdd vss

* The stages are the delay cell with the pair, tail and loads at half their fins, on the
* oscillator's vbn and vbp, while every node keeps the full capacitance of an oscillator
* node. The delay doubles, so f tracks f_vco/2 over vctrl, band, supply and temperature.

* stage 0, injected
Npair_p0 ring1n outp tail0 vss nmos_lvt nfin=16 nf=16 l=42n   $ half the cell's pair
Npair_n0 ring1p outn tail0 vss nmos_lvt nfin=16 nf=16 l=42n
Ntail0 tail0 vbn vss vss nmos_lvt nfin=24 nf=3 l=42n   $ half tail less the sign slice and the injector
Ndiode_p0 ring1p ring1p vdd vdd pmos_lvt nfin=13 nf=8 l=42n   $ half the cell's load less the sign slice
Ncontrol_p0 ring1p vbp vdd vdd pmos_lvt nfin=13 nf=8 l=42n
Ndiode_n0 ring1n ring1n vdd vdd pmos_lvt nfin=13 nf=8 l=42n
Ncontrol_n0 ring1n vbp vdd vdd pmos_lvt nfin=13 nf=8 l=42n

* stage 0 node load
* Half-width devices leave a node short of the cell's device capacitance. Ngate puts
* it back as device capacitance, so it follows process and temperature: an idle NMOS
* the size of the cell's pair on the next stage's tail, its drain left open so it
* carries no current. Cmatch is the small remainder, set at tt for 2 f_ilfd / f_vco = 1.
* Each bank has the cell's capacitor on half its switch, so the switch's RC phase at
* half the frequency is the cell's, and an idle half-switch restores the cell's off
* capacitance. The keeper has twice the cell's resistance for the same reason.
Cfixed_p0 ring1p vss {42f*cscale}
Cmatch_p0 ring1p vss {3f*cscale}
Ngate_p0 gatedrain_p0 ring1p tail1 vss nmos_lvt nfin=16 nf=32 l=42n
Cbank0_p0 ring1p plate0_p0 {5.6f*cscale}
Nswitch0_p0 plate0_p0 band0 vdd vdd pmos_lvt nfin=3
Nidle0_p0 plate0_p0 vdd vdd vdd pmos_lvt nfin=3
Rkeep0_p0 plate0_p0 vss {400k*rscale}
Cbank1_p0 ring1p plate1_p0 {11.2f*cscale}
Nswitch1_p0 plate1_p0 band1 vdd vdd pmos_lvt nfin=6
Nidle1_p0 plate1_p0 vdd vdd vdd pmos_lvt nfin=6
Rkeep1_p0 plate1_p0 vss {400k*rscale}
Cbank2_p0 ring1p plate2_p0 {22.4f*cscale}
Nswitch2_p0 plate2_p0 band2 vdd vdd pmos_lvt nfin=12
Nidle2_p0 plate2_p0 vdd vdd vdd pmos_lvt nfin=12
Rkeep2_p0 plate2_p0 vss {400k*rscale}
Cbank3_p0 ring1p plate3_p0 {44.8f*cscale}
Nswitch3_p0 plate3_p0 band3 vdd vdd pmos_lvt nfin=12 nf=2
Nidle3_p0 plate3_p0 vdd vdd vdd pmos_lvt nfin=12 nf=2
Rkeep3_p0 plate3_p0 vss {400k*rscale}
Cbank4_p0 ring1p plate4_p0 {89.6f*cscale}
Nswitch4_p0 plate4_p0 band4 vdd vdd pmos_lvt nfin=12 nf=4
Nidle4_p0 plate4_p0 vdd vdd vdd pmos_lvt nfin=12 nf=4
Rkeep4_p0 plate4_p0 vss {400k*rscale}
Cfixed_n0 ring1n vss {42f*cscale}
Cmatch_n0 ring1n vss {3f*cscale}
Ngate_n0 gatedrain_n0 ring1n tail1 vss nmos_lvt nfin=16 nf=32 l=42n
Cbank0_n0 ring1n plate0_n0 {5.6f*cscale}
Nswitch0_n0 plate0_n0 band0 vdd vdd pmos_lvt nfin=3
Nidle0_n0 plate0_n0 vdd vdd vdd pmos_lvt nfin=3
Rkeep0_n0 plate0_n0 vss {400k*rscale}
Cbank1_n0 ring1n plate1_n0 {11.2f*cscale}
Nswitch1_n0 plate1_n0 band1 vdd vdd pmos_lvt nfin=6
Nidle1_n0 plate1_n0 vdd vdd vdd pmos_lvt nfin=6
Rkeep1_n0 plate1_n0 vss {400k*rscale}
Cbank2_n0 ring1n plate2_n0 {22.4f*cscale}
Nswitch2_n0 plate2_n0 band2 vdd vdd pmos_lvt nfin=12
Nidle2_n0 plate2_n0 vdd vdd vdd pmos_lvt nfin=12
Rkeep2_n0 plate2_n0 vss {400k*rscale}
Cbank3_n0 ring1n plate3_n0 {44.8f*cscale}
Nswitch3_n0 plate3_n0 band3 vdd vdd pmos_lvt nfin=12 nf=2
Nidle3_n0 plate3_n0 vdd vdd vdd pmos_lvt nfin=12 nf=2
Rkeep3_n0 plate3_n0 vss {400k*rscale}
Cbank4_n0 ring1n plate4_n0 {89.6f*cscale}
Nswitch4_n0 plate4_n0 band4 vdd vdd pmos_lvt nfin=12 nf=4
Nidle4_n0 plate4_n0 vdd vdd vdd pmos_lvt nfin=12 nf=4
Rkeep4_n0 plate4_n0 vss {400k*rscale}

* stage 0 trim slices, units 1, 2, 4 and 8
Ntrim0_tail0 tail0 trimn0 vss vss nmos_lvt nfin=2 l=42n
Ntrim0_diode_p0 ring1p ring1p diodesource0 vdd pmos_lvt nfin=1 l=42n
Ntrim0_control_p0 ring1p trimp0 vdd vdd pmos_lvt nfin=1 l=42n
Ntrim0_diode_n0 ring1n ring1n diodesource0 vdd pmos_lvt nfin=1 l=42n
Ntrim0_control_n0 ring1n trimp0 vdd vdd pmos_lvt nfin=1 l=42n
Ntrim1_tail0 tail0 trimn1 vss vss nmos_lvt nfin=4 l=42n
Ntrim1_diode_p0 ring1p ring1p diodesource1 vdd pmos_lvt nfin=2 l=42n
Ntrim1_control_p0 ring1p trimp1 vdd vdd pmos_lvt nfin=2 l=42n
Ntrim1_diode_n0 ring1n ring1n diodesource1 vdd pmos_lvt nfin=2 l=42n
Ntrim1_control_n0 ring1n trimp1 vdd vdd pmos_lvt nfin=2 l=42n
Ntrim2_tail0 tail0 trimn2 vss vss nmos_lvt nfin=8 l=42n
Ntrim2_diode_p0 ring1p ring1p diodesource2 vdd pmos_lvt nfin=4 l=42n
Ntrim2_control_p0 ring1p trimp2 vdd vdd pmos_lvt nfin=4 l=42n
Ntrim2_diode_n0 ring1n ring1n diodesource2 vdd pmos_lvt nfin=4 l=42n
Ntrim2_control_n0 ring1n trimp2 vdd vdd pmos_lvt nfin=4 l=42n
Ntrim3_tail0 tail0 trimn3 vss vss nmos_lvt nfin=16 l=42n
Ntrim3_diode_p0 ring1p ring1p diodesource3 vdd pmos_lvt nfin=8 l=42n
Ntrim3_control_p0 ring1p trimp3 vdd vdd pmos_lvt nfin=8 l=42n
Ntrim3_diode_n0 ring1n ring1n diodesource3 vdd pmos_lvt nfin=8 l=42n
Ntrim3_control_n0 ring1n trimp3 vdd vdd pmos_lvt nfin=8 l=42n

* stage 1
Npair_p1 ring2n ring1p tail1 vss nmos_lvt nfin=16 nf=16 l=42n
Npair_n1 ring2p ring1n tail1 vss nmos_lvt nfin=16 nf=16 l=42n
Ntail1 tail1 vbn vss vss nmos_lvt nfin=16 nf=8 l=42n   $ half tail less the sign slice
Ndiode_p1 ring2p ring2p vdd vdd pmos_lvt nfin=13 nf=8 l=42n
Ncontrol_p1 ring2p vbp vdd vdd pmos_lvt nfin=13 nf=8 l=42n
Ndiode_n1 ring2n ring2n vdd vdd pmos_lvt nfin=13 nf=8 l=42n
Ncontrol_n1 ring2n vbp vdd vdd pmos_lvt nfin=13 nf=8 l=42n

* stage 1 node load
Cfixed_p1 ring2p vss {42f*cscale}
Cmatch_p1 ring2p vss {3f*cscale}
Ngate_p1 gatedrain_p1 ring2p tail2 vss nmos_lvt nfin=16 nf=32 l=42n
Cbank0_p1 ring2p plate0_p1 {5.6f*cscale}
Nswitch0_p1 plate0_p1 band0 vdd vdd pmos_lvt nfin=3
Nidle0_p1 plate0_p1 vdd vdd vdd pmos_lvt nfin=3
Rkeep0_p1 plate0_p1 vss {400k*rscale}
Cbank1_p1 ring2p plate1_p1 {11.2f*cscale}
Nswitch1_p1 plate1_p1 band1 vdd vdd pmos_lvt nfin=6
Nidle1_p1 plate1_p1 vdd vdd vdd pmos_lvt nfin=6
Rkeep1_p1 plate1_p1 vss {400k*rscale}
Cbank2_p1 ring2p plate2_p1 {22.4f*cscale}
Nswitch2_p1 plate2_p1 band2 vdd vdd pmos_lvt nfin=12
Nidle2_p1 plate2_p1 vdd vdd vdd pmos_lvt nfin=12
Rkeep2_p1 plate2_p1 vss {400k*rscale}
Cbank3_p1 ring2p plate3_p1 {44.8f*cscale}
Nswitch3_p1 plate3_p1 band3 vdd vdd pmos_lvt nfin=12 nf=2
Nidle3_p1 plate3_p1 vdd vdd vdd pmos_lvt nfin=12 nf=2
Rkeep3_p1 plate3_p1 vss {400k*rscale}
Cbank4_p1 ring2p plate4_p1 {89.6f*cscale}
Nswitch4_p1 plate4_p1 band4 vdd vdd pmos_lvt nfin=12 nf=4
Nidle4_p1 plate4_p1 vdd vdd vdd pmos_lvt nfin=12 nf=4
Rkeep4_p1 plate4_p1 vss {400k*rscale}
Cfixed_n1 ring2n vss {42f*cscale}
Cmatch_n1 ring2n vss {3f*cscale}
Ngate_n1 gatedrain_n1 ring2n tail2 vss nmos_lvt nfin=16 nf=32 l=42n
Cbank0_n1 ring2n plate0_n1 {5.6f*cscale}
Nswitch0_n1 plate0_n1 band0 vdd vdd pmos_lvt nfin=3
Nidle0_n1 plate0_n1 vdd vdd vdd pmos_lvt nfin=3
Rkeep0_n1 plate0_n1 vss {400k*rscale}
Cbank1_n1 ring2n plate1_n1 {11.2f*cscale}
Nswitch1_n1 plate1_n1 band1 vdd vdd pmos_lvt nfin=6
Nidle1_n1 plate1_n1 vdd vdd vdd pmos_lvt nfin=6
Rkeep1_n1 plate1_n1 vss {400k*rscale}
Cbank2_n1 ring2n plate2_n1 {22.4f*cscale}
Nswitch2_n1 plate2_n1 band2 vdd vdd pmos_lvt nfin=12
Nidle2_n1 plate2_n1 vdd vdd vdd pmos_lvt nfin=12
Rkeep2_n1 plate2_n1 vss {400k*rscale}
Cbank3_n1 ring2n plate3_n1 {44.8f*cscale}
Nswitch3_n1 plate3_n1 band3 vdd vdd pmos_lvt nfin=12 nf=2
Nidle3_n1 plate3_n1 vdd vdd vdd pmos_lvt nfin=12 nf=2
Rkeep3_n1 plate3_n1 vss {400k*rscale}
Cbank4_n1 ring2n plate4_n1 {89.6f*cscale}
Nswitch4_n1 plate4_n1 band4 vdd vdd pmos_lvt nfin=12 nf=4
Nidle4_n1 plate4_n1 vdd vdd vdd pmos_lvt nfin=12 nf=4
Rkeep4_n1 plate4_n1 vss {400k*rscale}

* stage 1 trim slices, units 1, 2, 4 and 8
Ntrim0_tail1 tail1 trimn0 vss vss nmos_lvt nfin=2 l=42n
Ntrim0_diode_p1 ring2p ring2p diodesource0 vdd pmos_lvt nfin=1 l=42n
Ntrim0_control_p1 ring2p trimp0 vdd vdd pmos_lvt nfin=1 l=42n
Ntrim0_diode_n1 ring2n ring2n diodesource0 vdd pmos_lvt nfin=1 l=42n
Ntrim0_control_n1 ring2n trimp0 vdd vdd pmos_lvt nfin=1 l=42n
Ntrim1_tail1 tail1 trimn1 vss vss nmos_lvt nfin=4 l=42n
Ntrim1_diode_p1 ring2p ring2p diodesource1 vdd pmos_lvt nfin=2 l=42n
Ntrim1_control_p1 ring2p trimp1 vdd vdd pmos_lvt nfin=2 l=42n
Ntrim1_diode_n1 ring2n ring2n diodesource1 vdd pmos_lvt nfin=2 l=42n
Ntrim1_control_n1 ring2n trimp1 vdd vdd pmos_lvt nfin=2 l=42n
Ntrim2_tail1 tail1 trimn2 vss vss nmos_lvt nfin=8 l=42n
Ntrim2_diode_p1 ring2p ring2p diodesource2 vdd pmos_lvt nfin=4 l=42n
Ntrim2_control_p1 ring2p trimp2 vdd vdd pmos_lvt nfin=4 l=42n
Ntrim2_diode_n1 ring2n ring2n diodesource2 vdd pmos_lvt nfin=4 l=42n
Ntrim2_control_n1 ring2n trimp2 vdd vdd pmos_lvt nfin=4 l=42n
Ntrim3_tail1 tail1 trimn3 vss vss nmos_lvt nfin=16 l=42n
Ntrim3_diode_p1 ring2p ring2p diodesource3 vdd pmos_lvt nfin=8 l=42n
Ntrim3_control_p1 ring2p trimp3 vdd vdd pmos_lvt nfin=8 l=42n
Ntrim3_diode_n1 ring2n ring2n diodesource3 vdd pmos_lvt nfin=8 l=42n
Ntrim3_control_n1 ring2n trimp3 vdd vdd pmos_lvt nfin=8 l=42n

* stage 2, crossed back to stage 0
Npair_p2 outp ring2p tail2 vss nmos_lvt nfin=16 nf=16 l=42n
Npair_n2 outn ring2n tail2 vss nmos_lvt nfin=16 nf=16 l=42n
Ntail2 tail2 vbn vss vss nmos_lvt nfin=16 nf=8 l=42n   $ half tail less the sign slice
Ndiode_p2 outn outn vdd vdd pmos_lvt nfin=13 nf=8 l=42n
Ncontrol_p2 outn vbp vdd vdd pmos_lvt nfin=13 nf=8 l=42n
Ndiode_n2 outp outp vdd vdd pmos_lvt nfin=13 nf=8 l=42n
Ncontrol_n2 outp vbp vdd vdd pmos_lvt nfin=13 nf=8 l=42n

* stage 2 node load
Cfixed_p2 outn vss {42f*cscale}
Cmatch_p2 outn vss {3f*cscale}
Ngate_p2 gatedrain_p2 outn tail0 vss nmos_lvt nfin=16 nf=32 l=42n
Cbank0_p2 outn plate0_p2 {5.6f*cscale}
Nswitch0_p2 plate0_p2 band0 vdd vdd pmos_lvt nfin=3
Nidle0_p2 plate0_p2 vdd vdd vdd pmos_lvt nfin=3
Rkeep0_p2 plate0_p2 vss {400k*rscale}
Cbank1_p2 outn plate1_p2 {11.2f*cscale}
Nswitch1_p2 plate1_p2 band1 vdd vdd pmos_lvt nfin=6
Nidle1_p2 plate1_p2 vdd vdd vdd pmos_lvt nfin=6
Rkeep1_p2 plate1_p2 vss {400k*rscale}
Cbank2_p2 outn plate2_p2 {22.4f*cscale}
Nswitch2_p2 plate2_p2 band2 vdd vdd pmos_lvt nfin=12
Nidle2_p2 plate2_p2 vdd vdd vdd pmos_lvt nfin=12
Rkeep2_p2 plate2_p2 vss {400k*rscale}
Cbank3_p2 outn plate3_p2 {44.8f*cscale}
Nswitch3_p2 plate3_p2 band3 vdd vdd pmos_lvt nfin=12 nf=2
Nidle3_p2 plate3_p2 vdd vdd vdd pmos_lvt nfin=12 nf=2
Rkeep3_p2 plate3_p2 vss {400k*rscale}
Cbank4_p2 outn plate4_p2 {89.6f*cscale}
Nswitch4_p2 plate4_p2 band4 vdd vdd pmos_lvt nfin=12 nf=4
Nidle4_p2 plate4_p2 vdd vdd vdd pmos_lvt nfin=12 nf=4
Rkeep4_p2 plate4_p2 vss {400k*rscale}
Cfixed_n2 outp vss {42f*cscale}
Cmatch_n2 outp vss {3f*cscale}
Ngate_n2 gatedrain_n2 outp tail0 vss nmos_lvt nfin=16 nf=32 l=42n
Cbank0_n2 outp plate0_n2 {5.6f*cscale}
Nswitch0_n2 plate0_n2 band0 vdd vdd pmos_lvt nfin=3
Nidle0_n2 plate0_n2 vdd vdd vdd pmos_lvt nfin=3
Rkeep0_n2 plate0_n2 vss {400k*rscale}
Cbank1_n2 outp plate1_n2 {11.2f*cscale}
Nswitch1_n2 plate1_n2 band1 vdd vdd pmos_lvt nfin=6
Nidle1_n2 plate1_n2 vdd vdd vdd pmos_lvt nfin=6
Rkeep1_n2 plate1_n2 vss {400k*rscale}
Cbank2_n2 outp plate2_n2 {22.4f*cscale}
Nswitch2_n2 plate2_n2 band2 vdd vdd pmos_lvt nfin=12
Nidle2_n2 plate2_n2 vdd vdd vdd pmos_lvt nfin=12
Rkeep2_n2 plate2_n2 vss {400k*rscale}
Cbank3_n2 outp plate3_n2 {44.8f*cscale}
Nswitch3_n2 plate3_n2 band3 vdd vdd pmos_lvt nfin=12 nf=2
Nidle3_n2 plate3_n2 vdd vdd vdd pmos_lvt nfin=12 nf=2
Rkeep3_n2 plate3_n2 vss {400k*rscale}
Cbank4_n2 outp plate4_n2 {89.6f*cscale}
Nswitch4_n2 plate4_n2 band4 vdd vdd pmos_lvt nfin=12 nf=4
Nidle4_n2 plate4_n2 vdd vdd vdd pmos_lvt nfin=12 nf=4
Rkeep4_n2 plate4_n2 vss {400k*rscale}

* stage 2 trim slices, units 1, 2, 4 and 8
Ntrim0_tail2 tail2 trimn0 vss vss nmos_lvt nfin=2 l=42n
Ntrim0_diode_p2 outn outn diodesource0 vdd pmos_lvt nfin=1 l=42n
Ntrim0_control_p2 outn trimp0 vdd vdd pmos_lvt nfin=1 l=42n
Ntrim0_diode_n2 outp outp diodesource0 vdd pmos_lvt nfin=1 l=42n
Ntrim0_control_n2 outp trimp0 vdd vdd pmos_lvt nfin=1 l=42n
Ntrim1_tail2 tail2 trimn1 vss vss nmos_lvt nfin=4 l=42n
Ntrim1_diode_p2 outn outn diodesource1 vdd pmos_lvt nfin=2 l=42n
Ntrim1_control_p2 outn trimp1 vdd vdd pmos_lvt nfin=2 l=42n
Ntrim1_diode_n2 outp outp diodesource1 vdd pmos_lvt nfin=2 l=42n
Ntrim1_control_n2 outp trimp1 vdd vdd pmos_lvt nfin=2 l=42n
Ntrim2_tail2 tail2 trimn2 vss vss nmos_lvt nfin=8 l=42n
Ntrim2_diode_p2 outn outn diodesource2 vdd pmos_lvt nfin=4 l=42n
Ntrim2_control_p2 outn trimp2 vdd vdd pmos_lvt nfin=4 l=42n
Ntrim2_diode_n2 outp outp diodesource2 vdd pmos_lvt nfin=4 l=42n
Ntrim2_control_n2 outp trimp2 vdd vdd pmos_lvt nfin=4 l=42n
Ntrim3_tail2 tail2 trimn3 vss vss nmos_lvt nfin=16 l=42n
Ntrim3_diode_p2 outn outn diodesource3 vdd pmos_lvt nfin=8 l=42n
Ntrim3_control_p2 outn trimp3 vdd vdd pmos_lvt nfin=8 l=42n
Ntrim3_diode_n2 outp outp diodesource3 vdd pmos_lvt nfin=8 l=42n
Ntrim3_control_n2 outp trimp3 vdd vdd pmos_lvt nfin=8 l=42n

* trim decode
* A unit is two tail fins and one fin of each load, switched together, because the
* control load alone moves f the wrong way below its nominal width. Tail and control
* slices switch at their gates, between vbn or vbp and the rail, so no switch carries
* their current; the diode slices share one source switch a bit. trim3 has weight -8,
* so its slice is in at trim3 = 0 and the cell is exactly half-width at code 0.
Ntrim0_inv_n trimb0 trim0 vss vss nmos_lvt nfin=2
Ntrim0_inv_p trimb0 trim0 vdd vdd pmos_lvt nfin=2
Ntrim0_passn_n trimn0 trim0 vbn vss nmos_lvt nfin=2
Ntrim0_passn_p trimn0 trimb0 vbn vdd pmos_lvt nfin=2
Ntrim0_offn trimn0 trimb0 vss vss nmos_lvt nfin=2
Ntrim0_passp_n trimp0 trim0 vbp vss nmos_lvt nfin=2
Ntrim0_passp_p trimp0 trimb0 vbp vdd pmos_lvt nfin=2
Ntrim0_offp trimp0 trim0 vdd vdd pmos_lvt nfin=2
Ntrim0_diode_switch diodesource0 trimb0 vdd vdd pmos_lvt nfin=8
Ntrim1_inv_n trimb1 trim1 vss vss nmos_lvt nfin=2
Ntrim1_inv_p trimb1 trim1 vdd vdd pmos_lvt nfin=2
Ntrim1_passn_n trimn1 trim1 vbn vss nmos_lvt nfin=2
Ntrim1_passn_p trimn1 trimb1 vbn vdd pmos_lvt nfin=2
Ntrim1_offn trimn1 trimb1 vss vss nmos_lvt nfin=2
Ntrim1_passp_n trimp1 trim1 vbp vss nmos_lvt nfin=2
Ntrim1_passp_p trimp1 trimb1 vbp vdd pmos_lvt nfin=2
Ntrim1_offp trimp1 trim1 vdd vdd pmos_lvt nfin=2
Ntrim1_diode_switch diodesource1 trimb1 vdd vdd pmos_lvt nfin=16
Ntrim2_inv_n trimb2 trim2 vss vss nmos_lvt nfin=2
Ntrim2_inv_p trimb2 trim2 vdd vdd pmos_lvt nfin=2
Ntrim2_passn_n trimn2 trim2 vbn vss nmos_lvt nfin=2
Ntrim2_passn_p trimn2 trimb2 vbn vdd pmos_lvt nfin=2
Ntrim2_offn trimn2 trimb2 vss vss nmos_lvt nfin=2
Ntrim2_passp_n trimp2 trim2 vbp vss nmos_lvt nfin=2
Ntrim2_passp_p trimp2 trimb2 vbp vdd pmos_lvt nfin=2
Ntrim2_offp trimp2 trim2 vdd vdd pmos_lvt nfin=2
Ntrim2_diode_switch diodesource2 trimb2 vdd vdd pmos_lvt nfin=32
Ntrim3_inv_n trimb3 trim3 vss vss nmos_lvt nfin=2
Ntrim3_inv_p trimb3 trim3 vdd vdd pmos_lvt nfin=2
Ntrim3_passn_n trimn3 trimb3 vbn vss nmos_lvt nfin=2
Ntrim3_passn_p trimn3 trim3 vbn vdd pmos_lvt nfin=2
Ntrim3_offn trimn3 trim3 vss vss nmos_lvt nfin=2
Ntrim3_passp_n trimp3 trimb3 vbp vss nmos_lvt nfin=2
Ntrim3_passp_p trimp3 trim3 vbp vdd pmos_lvt nfin=2
Ntrim3_offp trimp3 trimb3 vdd vdd pmos_lvt nfin=2
Ntrim3_diode_switch diodesource3 trim3 vdd vdd pmos_lvt nfin=64   $ eight fins a unit, about 2 mV drop at tt

* injection
* Ninject takes the oscillator's node through Cinject on a gate held at vbn, so its DC
* current is a slice of the tail. inj_en steers its drain into tail0 or into vdd, and
* Nstandin, of the same size on vbn alone, into the other, so tail0 carries the same DC
* current in both states and the oscillator's node sees the same load.
Cinject inj injgate {50f*cscale}   $ about 12 times the injector's gate
Rinject vbn injgate {50k*rscale}   $ 64 MHz corner with 50 fF
Ninject injdrain injgate vss vss nmos_lvt nfin=56 l=42n   $ 2f current about 0.5 of the stage's DC
Nstandin standindrain vbn vss vss nmos_lvt nfin=56 l=42n
Nsteer_inject tail0 inj_en injdrain vss nmos_lvt nfin=48   $ keeps the injector out of triode
Nsteer_inject_off vdd inj_enb injdrain vss nmos_lvt nfin=48
Nsteer_standin tail0 inj_enb standindrain vss nmos_lvt nfin=48
Nsteer_standin_off vdd inj_en standindrain vss nmos_lvt nfin=48
Ninj_en_inv_n inj_enb inj_en vss vss nmos_lvt nfin=2
Ninj_en_inv_p inj_enb inj_en vdd vdd pmos_lvt nfin=2

* wire load
Cwinj inj vss {cwire*cscale}
Cwvbn vbn vss {cwire*cscale}
Cwvbp vbp vss {cwire*cscale}
Cwband0 band0 vss {cwire*cscale}
Cwband1 band1 vss {cwire*cscale}
Cwband2 band2 vss {cwire*cscale}
Cwband3 band3 vss {cwire*cscale}
Cwband4 band4 vss {cwire*cscale}
Cwtrim0 trim0 vss {cwire*cscale}
Cwtrim1 trim1 vss {cwire*cscale}
Cwtrim2 trim2 vss {cwire*cscale}
Cwtrim3 trim3 vss {cwire*cscale}
Cwinj_en inj_en vss {cwire*cscale}
Cwoutp outp vss {cwire*cscale}
Cwoutn outn vss {cwire*cscale}
Cwring1p ring1p vss {cwire*cscale}
Cwring1n ring1n vss {cwire*cscale}
Cwtail0 tail0 vss {cwire*cscale}
Cwgatedrain_p0 gatedrain_p0 vss {cwire*cscale}
Cwplate0_p0 plate0_p0 vss {cwire*cscale}
Cwplate1_p0 plate1_p0 vss {cwire*cscale}
Cwplate2_p0 plate2_p0 vss {cwire*cscale}
Cwplate3_p0 plate3_p0 vss {cwire*cscale}
Cwplate4_p0 plate4_p0 vss {cwire*cscale}
Cwgatedrain_n0 gatedrain_n0 vss {cwire*cscale}
Cwplate0_n0 plate0_n0 vss {cwire*cscale}
Cwplate1_n0 plate1_n0 vss {cwire*cscale}
Cwplate2_n0 plate2_n0 vss {cwire*cscale}
Cwplate3_n0 plate3_n0 vss {cwire*cscale}
Cwplate4_n0 plate4_n0 vss {cwire*cscale}
Cwring2p ring2p vss {cwire*cscale}
Cwring2n ring2n vss {cwire*cscale}
Cwtail1 tail1 vss {cwire*cscale}
Cwgatedrain_p1 gatedrain_p1 vss {cwire*cscale}
Cwplate0_p1 plate0_p1 vss {cwire*cscale}
Cwplate1_p1 plate1_p1 vss {cwire*cscale}
Cwplate2_p1 plate2_p1 vss {cwire*cscale}
Cwplate3_p1 plate3_p1 vss {cwire*cscale}
Cwplate4_p1 plate4_p1 vss {cwire*cscale}
Cwgatedrain_n1 gatedrain_n1 vss {cwire*cscale}
Cwplate0_n1 plate0_n1 vss {cwire*cscale}
Cwplate1_n1 plate1_n1 vss {cwire*cscale}
Cwplate2_n1 plate2_n1 vss {cwire*cscale}
Cwplate3_n1 plate3_n1 vss {cwire*cscale}
Cwplate4_n1 plate4_n1 vss {cwire*cscale}
Cwtail2 tail2 vss {cwire*cscale}
Cwgatedrain_p2 gatedrain_p2 vss {cwire*cscale}
Cwplate0_p2 plate0_p2 vss {cwire*cscale}
Cwplate1_p2 plate1_p2 vss {cwire*cscale}
Cwplate2_p2 plate2_p2 vss {cwire*cscale}
Cwplate3_p2 plate3_p2 vss {cwire*cscale}
Cwplate4_p2 plate4_p2 vss {cwire*cscale}
Cwgatedrain_n2 gatedrain_n2 vss {cwire*cscale}
Cwplate0_n2 plate0_n2 vss {cwire*cscale}
Cwplate1_n2 plate1_n2 vss {cwire*cscale}
Cwplate2_n2 plate2_n2 vss {cwire*cscale}
Cwplate3_n2 plate3_n2 vss {cwire*cscale}
Cwplate4_n2 plate4_n2 vss {cwire*cscale}
Cwtrimb0 trimb0 vss {cwire*cscale}
Cwtrimn0 trimn0 vss {cwire*cscale}
Cwtrimp0 trimp0 vss {cwire*cscale}
Cwdiodesource0 diodesource0 vss {cwire*cscale}
Cwtrimb1 trimb1 vss {cwire*cscale}
Cwtrimn1 trimn1 vss {cwire*cscale}
Cwtrimp1 trimp1 vss {cwire*cscale}
Cwdiodesource1 diodesource1 vss {cwire*cscale}
Cwtrimb2 trimb2 vss {cwire*cscale}
Cwtrimn2 trimn2 vss {cwire*cscale}
Cwtrimp2 trimp2 vss {cwire*cscale}
Cwdiodesource2 diodesource2 vss {cwire*cscale}
Cwtrimb3 trimb3 vss {cwire*cscale}
Cwtrimn3 trimn3 vss {cwire*cscale}
Cwtrimp3 trimp3 vss {cwire*cscale}
Cwdiodesource3 diodesource3 vss {cwire*cscale}
Cwinjgate injgate vss {cwire*cscale}
Cwinjdrain injdrain vss {cwire*cscale}
Cwstandindrain standindrain vss {cwire*cscale}
Cwinj_enb inj_enb vss {cwire*cscale}
.ends ilfd
