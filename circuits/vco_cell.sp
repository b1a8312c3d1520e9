* Replica-biased delay cell with symmetric loads and a 5-bit load bank
* Junction areas and perimeters written by benches/junctions.py
.subckt vco_cell inp inn outp outn vbn vbp band0 band1 band2 band3 band4 vdd vss

* input pair
Npair_p outn inp tail vss nmos_lvt nfin=16 nf=32 l=42n aseo=2.497e-13 adeo=2.35e-13 pseo=1.584e-05 pdeo=1.491e-05   $ 512 fins for gain at ss_hot near vhi
Npair_n outp inn tail vss nmos_lvt nfin=16 nf=32 l=42n aseo=2.497e-13 adeo=2.35e-13 pseo=1.584e-05 pdeo=1.491e-05

* tail
Ntail tail vbn vss vss nmos_lvt nfin=16 nf=18 l=42n aseo=1.469e-13 adeo=1.322e-13 pseo=9.32e-06 pdeo=8.388e-06   $ 1.14 mA at vmid, tt

* symmetric loads
Ndiode_p outp outp vdd vdd pmos_lvt nfin=14 nf=16 l=42n aseo=1.157e-13 adeo=1.028e-13 pseo=7.416e-06 pdeo=6.592e-06     $ 2 x Lmin for flicker
Ncontrol_p outp vbp vdd vdd pmos_lvt nfin=14 nf=16 l=42n aseo=1.157e-13 adeo=1.028e-13 pseo=7.416e-06 pdeo=6.592e-06   $ 14 x the vbp diode of the replica bias
Ndiode_n outn outn vdd vdd pmos_lvt nfin=14 nf=16 l=42n aseo=1.157e-13 adeo=1.028e-13 pseo=7.416e-06 pdeo=6.592e-06
Ncontrol_n outn vbp vdd vdd pmos_lvt nfin=14 nf=16 l=42n aseo=1.157e-13 adeo=1.028e-13 pseo=7.416e-06 pdeo=6.592e-06

* fixed load, sets the top band and, with the current, the noise
Cfixed_p outp vss {42f*cscale}
Cfixed_n outn vss {42f*cscale}

* load bank on outp
* A bank is in while its bit is low, so f rises with the code and the cell needs no
* inverters. A resistor holds an idle plate near vss, so it has a DC level and its
* switch stays reverse-biased under the swing; a transistor keeper of the same
* resistance would add its gate capacitance to every idle plate. It costs 3.5 uA per
* plate in use.
Cbank0_p outp plate0_p {5.6f*cscale}
Nswitch0_p plate0_p band0 vdd vdd pmos_lvt nfin=6 aseo=5.508e-15 adeo=5.508e-15 pseo=3.92e-07 pdeo=3.92e-07   $ fins track the bank: 7 ps RC
Rkeep0_p plate0_p vss {200k*rscale}
Cbank1_p outp plate1_p {11.2f*cscale}
Nswitch1_p plate1_p band1 vdd vdd pmos_lvt nfin=12 aseo=1.102e-14 adeo=1.102e-14 pseo=7.16e-07 pdeo=7.16e-07
Rkeep1_p plate1_p vss {200k*rscale}
Cbank2_p outp plate2_p {22.4f*cscale}
Nswitch2_p plate2_p band2 vdd vdd pmos_lvt nfin=12 nf=2 aseo=2.203e-14 adeo=1.102e-14 pseo=1.432e-06 pdeo=7.16e-07
Rkeep2_p plate2_p vss {200k*rscale}
Cbank3_p outp plate3_p {44.8f*cscale}
Nswitch3_p plate3_p band3 vdd vdd pmos_lvt nfin=12 nf=4 aseo=3.305e-14 adeo=2.203e-14 pseo=2.148e-06 pdeo=1.432e-06
Rkeep3_p plate3_p vss {200k*rscale}
Cbank4_p outp plate4_p {89.6f*cscale}
Nswitch4_p plate4_p band4 vdd vdd pmos_lvt nfin=12 nf=8 aseo=5.508e-14 adeo=4.406e-14 pseo=3.58e-06 pdeo=2.864e-06   $ 75 ohm on 90 fF
Rkeep4_p plate4_p vss {200k*rscale}

* load bank on outn
Cbank0_n outn plate0_n {5.6f*cscale}
Nswitch0_n plate0_n band0 vdd vdd pmos_lvt nfin=6 aseo=5.508e-15 adeo=5.508e-15 pseo=3.92e-07 pdeo=3.92e-07
Rkeep0_n plate0_n vss {200k*rscale}
Cbank1_n outn plate1_n {11.2f*cscale}
Nswitch1_n plate1_n band1 vdd vdd pmos_lvt nfin=12 aseo=1.102e-14 adeo=1.102e-14 pseo=7.16e-07 pdeo=7.16e-07
Rkeep1_n plate1_n vss {200k*rscale}
Cbank2_n outn plate2_n {22.4f*cscale}
Nswitch2_n plate2_n band2 vdd vdd pmos_lvt nfin=12 nf=2 aseo=2.203e-14 adeo=1.102e-14 pseo=1.432e-06 pdeo=7.16e-07
Rkeep2_n plate2_n vss {200k*rscale}
Cbank3_n outn plate3_n {44.8f*cscale}
Nswitch3_n plate3_n band3 vdd vdd pmos_lvt nfin=12 nf=4 aseo=3.305e-14 adeo=2.203e-14 pseo=2.148e-06 pdeo=1.432e-06
Rkeep3_n plate3_n vss {200k*rscale}
Cbank4_n outn plate4_n {89.6f*cscale}
Nswitch4_n plate4_n band4 vdd vdd pmos_lvt nfin=12 nf=8 aseo=5.508e-14 adeo=4.406e-14 pseo=3.58e-06 pdeo=2.864e-06
Rkeep4_n plate4_n vss {200k*rscale}

* wire loads
Cw_inp inp vss {cwire*cscale}
Cw_inn inn vss {cwire*cscale}
Cw_outp outp vss {cwire*cscale}
Cw_outn outn vss {cwire*cscale}
Cw_vbn vbn vss {cwire*cscale}
Cw_vbp vbp vss {cwire*cscale}
Cw_tail tail vss {cwire*cscale}
Cw_band0 band0 vss {cwire*cscale}
Cw_band1 band1 vss {cwire*cscale}
Cw_band2 band2 vss {cwire*cscale}
Cw_band3 band3 vss {cwire*cscale}
Cw_band4 band4 vss {cwire*cscale}
Cw_plate0_p plate0_p vss {cwire*cscale}
Cw_plate1_p plate1_p vss {cwire*cscale}
Cw_plate2_p plate2_p vss {cwire*cscale}
Cw_plate3_p plate3_p vss {cwire*cscale}
Cw_plate4_p plate4_p vss {cwire*cscale}
Cw_plate0_n plate0_n vss {cwire*cscale}
Cw_plate1_n plate1_n vss {cwire*cscale}
Cw_plate2_n plate2_n vss {cwire*cscale}
Cw_plate3_n plate3_n vss {cwire*cscale}
Cw_plate4_n plate4_n vss {cwire*cscale}
.ends vco_cell
