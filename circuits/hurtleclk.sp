* hurtleclk top: PLL core, 4.0 to 7.0 GHz from 250 MHz
.subckt hurtleclk ref clkout fdiv cnt_tap win_up win_dn en band0 band1 band2 band3 band4
+ trim0 trim1 trim2 trim3 p0 p1 p2 icp0 icp1 inj_en preset div_rst pfd_en vdd vss

* references
Xbias en icp_ref iamp_cp iamp_rep vdd vss bias

* oscillator
Xreplica vctrl vbn vbp iamp_rep en preset vdd vss replica_bias
Xvco vbn vbp band0 band1 band2 band3 band4 ph0 ph1 ph2 ph3 ph4 ph5 vdd vss vco
Xclkout ph0 ph3 clkout vdd vss cml2cmos scale=4   $ 20 fF at 7 GHz

* feedback divider
Xilfd ph1 vbn vbp band0 band1 band2 band3 band4 trim0 trim1 trim2 trim3 inj_en
+ ilfd_p ilfd_n vdd vss ilfd
Xilfd_buffer ilfd_p ilfd_n ilfd_clk vdd vss cml2cmos scale=1
Xpdiv ilfd_clk p0 p1 p2 div_rst fdiv cnt_tap vdd vss pdiv

* detector, pump and filter
Xpfd ref fdiv pfd_en up upb dn dnb vdd vss pfd
Xcp up upb dn dnb icp0 icp1 icp_ref iamp_cp vctrl vbuf vdd vss cp
Xlf vctrl vbuf preset vdd vss lf r1=630 c1=215p c2=7.1p   $ 6.6 MHz crossover at 19.1 GHz/V, 100 uA

* lock window, read by the logic once a reference cycle
Xwindow up dn win_up win_dn vdd vss lock_window

* wire loads
Cw_icp_ref icp_ref vss {cwire*cscale}
Cw_iamp_cp iamp_cp vss {cwire*cscale}
Cw_iamp_rep iamp_rep vss {cwire*cscale}
Cw_vctrl vctrl vss {cwire*cscale}
Cw_vbn vbn vss {cwire*cscale}
Cw_vbp vbp vss {cwire*cscale}
Cw_ph0 ph0 vss {cwire*cscale}
Cw_ph1 ph1 vss {cwire*cscale}
Cw_ph2 ph2 vss {cwire*cscale}
Cw_ph3 ph3 vss {cwire*cscale}
Cw_ph4 ph4 vss {cwire*cscale}
Cw_ph5 ph5 vss {cwire*cscale}
Cw_clkout clkout vss {cwire*cscale}
Cw_ilfd_p ilfd_p vss {cwire*cscale}
Cw_ilfd_n ilfd_n vss {cwire*cscale}
Cw_ilfd_clk ilfd_clk vss {cwire*cscale}
Cw_fdiv fdiv vss {cwire*cscale}
Cw_cnt_tap cnt_tap vss {cwire*cscale}
Cw_ref ref vss {cwire*cscale}
Cw_up up vss {cwire*cscale}
Cw_upb upb vss {cwire*cscale}
Cw_dn dn vss {cwire*cscale}
Cw_dnb dnb vss {cwire*cscale}
Cw_vbuf vbuf vss {cwire*cscale}
Cw_win_up win_up vss {cwire*cscale}
Cw_win_dn win_dn vss {cwire*cscale}
.ends hurtleclk
