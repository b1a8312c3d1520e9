* TSPC rising-edge flip-flop, q = a.b.rstb, with a static reset
.subckt tspc_dff clk a b rstb q qb vdd vss drive=2

* clocked NAND3, open while clk is low
* The clocked device sits next to the latch node, so that a data input falling while clk
* is high cannot share charge from the pull-up stack into the held low level.
Npa pull a vdd vdd pmos_lvt nfin=2
Npb pull b vdd vdd pmos_lvt nfin=2
Nprstb pull rstb vdd vdd pmos_lvt nfin=2
Npclock1 latch clk pull vdd pmos_lvt nfin=2
Nna latch a stacka vss nmos_lvt nfin=2
Nnb stacka b stackb vss nmos_lvt nfin=2
Nnrstb stackb rstb vss vss nmos_lvt nfin=2

* precharged stage
* The data device sits above the clocked one, so that when clk rises with latch low the
* precharged node does not share charge with a discharged stack node.
Npclock2 precharge clk vdd vdd pmos_lvt nfin=2
Nnlatch precharge latch evaluate vss nmos_lvt nfin=2
Nnclock2 evaluate clk vss vss nmos_lvt nfin=2

* output stage
Npprecharge qb precharge vdd vdd pmos_lvt nfin=2
Nnprecharge qb precharge hold vss nmos_lvt nfin=2
Nnclock3 hold clk vss vss nmos_lvt nfin=2

* static reset
* Later cells of the divider see no clock while reset is held, so qb is pulled high by a
* device instead of being left on its dynamic charge.
Nprst qb rstb vdd vdd pmos_lvt nfin=2

* output inverter
Npq q qb vdd vdd pmos_lvt nfin={drive}
Nnq q qb vss vss nmos_lvt nfin={drive}

* wire load
Cwclk clk vss {cwire*cscale}
Cwa a vss {cwire*cscale}
Cwb b vss {cwire*cscale}
Cwrstb rstb vss {cwire*cscale}
Cwq q vss {cwire*cscale}
Cwqb qb vss {cwire*cscale}
Cwpull pull vss {cwire*cscale}
Cwlatch latch vss {cwire*cscale}
Cwstacka stacka vss {cwire*cscale}
Cwstackb stackb vss {cwire*cscale}
Cwprecharge precharge vss {cwire*cscale}
Cwevaluate evaluate vss {cwire*cscale}
Cwhold hold vss {cwire*cscale}
.ends tspc_dff
