* Injection-locked divide-by-2, a ring of half-width delay cells on the oscillator's bias
* Junction areas and perimeters written by benches/junctions.py
.subckt ilfd inj vbn vbp band0 band1 band2 band3 band4 trim0 trim1 trim2 trim3 inj_en outp outn
+ vdd vss

* The stages are the delay cell with the pair, tail and loads at half their fins, on the
* oscillator's vbn and vbp, while every node keeps the full capacitance of an oscillator
* node. The delay doubles, so f tracks f_vco/2 over vctrl, band, supply and temperature.

* ring, the last stage crossed back to stage 0
* Stage 0 takes the injection. Its tail is the half tail less the injector's 56 fins,
* which the injector and its stand-in carry into tail0 below.
Xstage0 outp outn ring1p ring1n tail0 tail1 vbn vbp band0 band1 band2 band3 band4
+ trimn0 trimn1 trimn2 trimn3 trimp0 trimp1 trimp2 trimp3
+ diodesource0 diodesource1 diodesource2 diodesource3 vdd vss ilfd_cell tail_nfin=24 tail_nf=3
Xstage1 ring1p ring1n ring2p ring2n tail1 tail2 vbn vbp band0 band1 band2 band3 band4
+ trimn0 trimn1 trimn2 trimn3 trimp0 trimp1 trimp2 trimp3
+ diodesource0 diodesource1 diodesource2 diodesource3 vdd vss ilfd_cell
Xstage2 ring2p ring2n outn outp tail2 tail0 vbn vbp band0 band1 band2 band3 band4
+ trimn0 trimn1 trimn2 trimn3 trimp0 trimp1 trimp2 trimp3
+ diodesource0 diodesource1 diodesource2 diodesource3 vdd vss ilfd_cell

* trim decode
* A unit is two tail fins and one fin of each load, switched together, because the
* control load alone moves f the wrong way below its nominal width. Tail and control
* slices switch at their gates, between vbn or vbp and the rail, so no switch carries
* their current; the diode slices share one source switch a bit. trim3 has weight -8,
* so its slice is in at trim3 = 0 and the cell is exactly half-width at code 0.
Ntrim0_inv_n trimb0 trim0 vss vss nmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ntrim0_inv_p trimb0 trim0 vdd vdd pmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ntrim0_passn_n trimn0 trim0 vbn vss nmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ntrim0_passn_p trimn0 trimb0 vbn vdd pmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ntrim0_offn trimn0 trimb0 vss vss nmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ntrim0_passp_n trimp0 trim0 vbp vss nmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ntrim0_passp_p trimp0 trimb0 vbp vdd pmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ntrim0_offp trimp0 trim0 vdd vdd pmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ntrim0_diode_switch diodesource0 trimb0 vdd vdd pmos_lvt nfin=8 aseo=7.344e-15 adeo=7.344e-15 pseo=5e-07 pdeo=5e-07
Ntrim1_inv_n trimb1 trim1 vss vss nmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ntrim1_inv_p trimb1 trim1 vdd vdd pmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ntrim1_passn_n trimn1 trim1 vbn vss nmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ntrim1_passn_p trimn1 trimb1 vbn vdd pmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ntrim1_offn trimn1 trimb1 vss vss nmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ntrim1_passp_n trimp1 trim1 vbp vss nmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ntrim1_passp_p trimp1 trimb1 vbp vdd pmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ntrim1_offp trimp1 trim1 vdd vdd pmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ntrim1_diode_switch diodesource1 trimb1 vdd vdd pmos_lvt nfin=16 aseo=1.469e-14 adeo=1.469e-14 pseo=9.32e-07 pdeo=9.32e-07
Ntrim2_inv_n trimb2 trim2 vss vss nmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ntrim2_inv_p trimb2 trim2 vdd vdd pmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ntrim2_passn_n trimn2 trim2 vbn vss nmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ntrim2_passn_p trimn2 trimb2 vbn vdd pmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ntrim2_offn trimn2 trimb2 vss vss nmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ntrim2_passp_n trimp2 trim2 vbp vss nmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ntrim2_passp_p trimp2 trimb2 vbp vdd pmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ntrim2_offp trimp2 trim2 vdd vdd pmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ntrim2_diode_switch diodesource2 trimb2 vdd vdd pmos_lvt nfin=32 aseo=2.938e-14 adeo=2.938e-14 pseo=1.796e-06 pdeo=1.796e-06
Ntrim3_inv_n trimb3 trim3 vss vss nmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ntrim3_inv_p trimb3 trim3 vdd vdd pmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ntrim3_passn_n trimn3 trimb3 vbn vss nmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ntrim3_passn_p trimn3 trim3 vbn vdd pmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ntrim3_offn trimn3 trim3 vss vss nmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ntrim3_passp_n trimp3 trimb3 vbp vss nmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ntrim3_passp_p trimp3 trim3 vbp vdd pmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ntrim3_offp trimp3 trimb3 vdd vdd pmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ntrim3_diode_switch diodesource3 trim3 vdd vdd pmos_lvt nfin=64 aseo=5.875e-14 adeo=5.875e-14 pseo=3.524e-06 pdeo=3.524e-06   $ eight fins a unit, about 2 mV drop at tt

* injection
* Ninject takes the oscillator's node through Cinject on a gate held at vbn, so its DC
* current is a slice of the tail. inj_en steers its drain into tail0 or into vdd, and
* Nstandin, of the same size on vbn alone, into the other, so tail0 carries the same DC
* current in both states and the oscillator's node sees the same load.
Cinject inj injgate {50f*cscale}   $ about 12 times the injector's gate
Rinject vbn injgate {50k*rscale}   $ 64 MHz corner with 50 fF
Ninject injdrain injgate vss vss nmos_lvt nfin=56 l=42n aseo=5.141e-14 adeo=5.141e-14 pseo=3.092e-06 pdeo=3.092e-06   $ 2f current about 0.5 of the stage's DC
Nstandin standindrain vbn vss vss nmos_lvt nfin=56 l=42n aseo=5.141e-14 adeo=5.141e-14 pseo=3.092e-06 pdeo=3.092e-06
Nsteer_inject tail0 inj_en injdrain vss nmos_lvt nfin=48 aseo=4.406e-14 adeo=4.406e-14 pseo=2.66e-06 pdeo=2.66e-06   $ keeps the injector out of triode
Nsteer_inject_off vdd inj_enb injdrain vss nmos_lvt nfin=48 aseo=4.406e-14 adeo=4.406e-14 pseo=2.66e-06 pdeo=2.66e-06
Nsteer_standin tail0 inj_enb standindrain vss nmos_lvt nfin=48 aseo=4.406e-14 adeo=4.406e-14 pseo=2.66e-06 pdeo=2.66e-06
Nsteer_standin_off vdd inj_en standindrain vss nmos_lvt nfin=48 aseo=4.406e-14 adeo=4.406e-14 pseo=2.66e-06 pdeo=2.66e-06
Ninj_en_inv_n inj_enb inj_en vss vss nmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ninj_en_inv_p inj_enb inj_en vdd vdd pmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07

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
