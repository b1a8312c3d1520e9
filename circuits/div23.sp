* Divide-by-2/3 cell of the modular chain, TSPC
* Junction areas and perimeters written by benches/junctions.py
.subckt div23 clk p min rstb mout out vdd vss

* swallow request
Npswallowm swallowb mout vdd vdd pmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Npswallowp swallowb p vdd vdd pmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Nnswallowm swallowb mout swallowstack vss nmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Nnswallowp swallowstack p vss vss nmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07

* count flop
* It toggles, and holds low one extra cycle when the modulus flop and p are both high.
* out clocks the next cell, eight clock gates, so its inverter has three fins.
Xcount clk outb swallowb rstb out outb vdd vss tspc_dff drive=3

* modulus flop
* mout is min sampled while out is high, so it lasts one clk period an output cycle.
Xmodulus clk min out rstb mout moutb vdd vss tspc_dff

* wire load
Cwclk clk vss {cwire*cscale}
Cwp p vss {cwire*cscale}
Cwmin min vss {cwire*cscale}
Cwrstb rstb vss {cwire*cscale}
Cwmout mout vss {cwire*cscale}
Cwout out vss {cwire*cscale}
Cwoutb outb vss {cwire*cscale}
Cwmoutb moutb vss {cwire*cscale}
Cwswallowb swallowb vss {cwire*cscale}
Cwswallowstack swallowstack vss {cwire*cscale}
.ends div23
