* Programmable divider by 8 + p[2:0], retimed to clk, with the counter tap
* Junction areas and perimeters written by benches/junctions.py
.subckt pdiv clk p0 p1 p2 div_rst fdiv cnt_tap vdd vss

* reset synchroniser
* div_rst comes from the reference domain, so it passes two flops on clk before it holds
* the chain. fdiv then rises three clk periods after the edge that first samples it low.
Xsync1 clk div_rst vdd vdd resync resyncb vdd vss tspc_dff
Xsync2 clk resync vdd vdd reset resetb vdd vss tspc_dff

* reset buffer, 21 reset gates
Npresetb rstb reset vdd vdd pmos_lvt nfin=3 aseo=2.754e-15 adeo=2.754e-15 pseo=2.3e-07 pdeo=2.3e-07
Nnresetb rstb reset vss vss nmos_lvt nfin=3 aseo=2.754e-15 adeo=2.754e-15 pseo=2.3e-07 pdeo=2.3e-07

* 2/3 chain
Xcell0 clk p0 mod1 rstb mod0 out0 vdd vss div23
Xcell1 out0 p1 mod2 rstb mod1 out1 vdd vss div23
Xcell2 out1 p2 vdd rstb mod2 out2 vdd vss div23

* retiming flop
* out2 ripples through three cells in about 97 ps at ss_hot, well inside the 256 ps
* period at 3.9 GHz, so sampling it on clk gives fdiv a fixed latency from clk.
* fdiv and cnt_tap run on wires to the PFD and the counter, so both inverters have three fins.
Xretime clk out2 vdd rstb fdiv fdivb vdd vss tspc_dff drive=3

* counter tap, free running
Xtap clk tapb vdd vdd cnt_tap tapb vdd vss tspc_dff drive=3

* wire load
Cwclk clk vss {cwire*cscale}
Cwp0 p0 vss {cwire*cscale}
Cwp1 p1 vss {cwire*cscale}
Cwp2 p2 vss {cwire*cscale}
Cwdiv_rst div_rst vss {cwire*cscale}
Cwfdiv fdiv vss {cwire*cscale}
Cwcnt_tap cnt_tap vss {cwire*cscale}
Cwresync resync vss {cwire*cscale}
Cwresyncb resyncb vss {cwire*cscale}
Cwreset reset vss {cwire*cscale}
Cwresetb resetb vss {cwire*cscale}
Cwrstb rstb vss {cwire*cscale}
Cwmod0 mod0 vss {cwire*cscale}
Cwmod1 mod1 vss {cwire*cscale}
Cwmod2 mod2 vss {cwire*cscale}
Cwout0 out0 vss {cwire*cscale}
Cwout1 out1 vss {cwire*cscale}
Cwout2 out2 vss {cwire*cscale}
Cwfdivb fdivb vss {cwire*cscale}
Cwtapb tapb vss {cwire*cscale}
.ends pdiv
