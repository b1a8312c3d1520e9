* CML-to-CMOS buffer, scale 1 for the divider clock, 4 for clkout
* Junction areas and perimeters written by benches/junctions.py
.subckt cml2cmos inp inn out vdd vss scale=1

* input coupling
* The inputs are AC-coupled and held at the amplifier's own bias node, because the ring's
* common mode moves with vctrl and corner. The amplifier then sits at its trip point and
* the duty cycle stays near 50 % without a reference.
Ccouplep inp coupledp {10f*cscale}     $ about ten gate loads of the amplifier
Ccouplen inn coupledn {10f*cscale}
Rbiasp bias coupledp {100k*rscale}     $ 160 MHz corner with 10 fF
Rbiasn bias coupledn {100k*rscale}

* self-biased complementary amplifier
Ntailp ptail bias vdd vdd pmos_lvt nfin=4 m={scale} aseo=3.672e-15 adeo=3.672e-15 pseo=2.84e-07 pdeo=2.84e-07   $ PMOS one fin wider, bias near vdd/2
Ntailn ntail bias vss vss nmos_lvt nfin=3 m={scale} aseo=2.754e-15 adeo=2.754e-15 pseo=2.3e-07 pdeo=2.3e-07
Npbias bias coupledp ptail vdd pmos_lvt nfin=3 m={scale} aseo=2.754e-15 adeo=2.754e-15 pseo=2.3e-07 pdeo=2.3e-07
Nnbias bias coupledp ntail vss nmos_lvt nfin=2 m={scale} aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Npamp amplified coupledn ptail vdd pmos_lvt nfin=3 m={scale} aseo=2.754e-15 adeo=2.754e-15 pseo=2.3e-07 pdeo=2.3e-07
Nnamp amplified coupledn ntail vss nmos_lvt nfin=2 m={scale} aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07

* output inverters
Npinv inverted amplified vdd vdd pmos_lvt nfin=2 m={scale} aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Nninv inverted amplified vss vss nmos_lvt nfin=2 m={scale} aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Npout out inverted vdd vdd pmos_lvt nfin=5 m={scale} aseo=4.59e-15 adeo=4.59e-15 pseo=3.38e-07 pdeo=3.38e-07   $ equal edges into 20 fF at scale 4
Nnout out inverted vss vss nmos_lvt nfin=4 m={scale} aseo=3.672e-15 adeo=3.672e-15 pseo=2.84e-07 pdeo=2.84e-07

* wire load
Cwinp inp vss {cwire*cscale}
Cwinn inn vss {cwire*cscale}
Cwcoupledp coupledp vss {cwire*cscale}
Cwcoupledn coupledn vss {cwire*cscale}
Cwbias bias vss {cwire*cscale}
Cwptail ptail vss {cwire*cscale}
Cwntail ntail vss {cwire*cscale}
Cwamplified amplified vss {cwire*cscale}
Cwinverted inverted vss {cwire*cscale}
Cwout out vss {cwire*cscale}
.ends cml2cmos
