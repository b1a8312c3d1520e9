* Three-stage replica-biased ring, six phases 60 degrees apart
.subckt vco vbn vbp band0 band1 band2 band3 band4 ph0 ph1 ph2 ph3 ph4 ph5 vdd vss

* ring, the last stage crossed
Xstage0 ph0 ph3 ph1 ph4 vbn vbp band0 band1 band2 band3 band4 vdd vss vco_cell
Xstage1 ph1 ph4 ph2 ph5 vbn vbp band0 band1 band2 band3 band4 vdd vss vco_cell
Xstage2 ph2 ph5 ph3 ph0 vbn vbp band0 band1 band2 band3 band4 vdd vss vco_cell

* dummy load on ph2 and ph5
* The clkout buffer loads ph0 and ph3 with about 1.2 fF each through its coupling
* capacitors, and the divider's injection loads ph1 with about 4.7 fF; a plain
* capacitor midway between the two stands in here.
Cdummy_p ph2 vss {3f*cscale}
Cdummy_n ph5 vss {3f*cscale}

* wire loads
Cw_vbn vbn vss {cwire*cscale}
Cw_vbp vbp vss {cwire*cscale}
Cw_band0 band0 vss {cwire*cscale}
Cw_band1 band1 vss {cwire*cscale}
Cw_band2 band2 vss {cwire*cscale}
Cw_band3 band3 vss {cwire*cscale}
Cw_band4 band4 vss {cwire*cscale}
Cw_ph0 ph0 vss {cwire*cscale}
Cw_ph1 ph1 vss {cwire*cscale}
Cw_ph2 ph2 vss {cwire*cscale}
Cw_ph3 ph3 vss {cwire*cscale}
Cw_ph4 ph4 vss {cwire*cscale}
Cw_ph5 ph5 vss {cwire*cscale}
.ends vco
