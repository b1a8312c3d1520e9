* TSPC rising-edge flip-flop, q = a.b.rstb, with a static reset
* Junction areas and perimeters written by benches/junctions.py
.subckt tspc_dff clk a b rstb q qb vdd vss drive=2

* clocked NAND3, open while clk is low
* The clocked device sits next to the latch node, so that a data input falling while clk
* is high cannot share charge from the pull-up stack into the held low level.
Npa pull a vdd vdd pmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Npb pull b vdd vdd pmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Nprstb pull rstb vdd vdd pmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Npclock1 latch clk pull vdd pmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Nna latch a stacka vss nmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Nnb stacka b stackb vss nmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Nnrstb stackb rstb vss vss nmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07

* precharged stage
* The data device sits above the clocked one, so that when clk rises with latch low the
* precharged node does not share charge with a discharged stack node.
Npclock2 precharge clk vdd vdd pmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Nnlatch precharge latch evaluate vss nmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Nnclock2 evaluate clk vss vss nmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07

* output stage
Npprecharge qb precharge vdd vdd pmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Nnprecharge qb precharge hold vss nmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Nnclock3 hold clk vss vss nmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07

* static reset
* Later cells of the divider see no clock while reset is held, so qb is pulled high by a
* device instead of being left on its dynamic charge.
Nprst qb rstb vdd vdd pmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07

* output inverter
Npq q qb vdd vdd pmos_lvt nfin={drive} aseo={(floor((1)/2)+1)*(drive)*2.7e-08*3.4e-08} adeo={floor((1+1)/2)*(drive)*2.7e-08*3.4e-08} pseo={(floor((1)/2)+1)*2*((drive)*2.7e-08+3.4e-08)} pdeo={floor((1+1)/2)*2*((drive)*2.7e-08+3.4e-08)}
Nnq q qb vss vss nmos_lvt nfin={drive} aseo={(floor((1)/2)+1)*(drive)*2.7e-08*3.4e-08} adeo={floor((1+1)/2)*(drive)*2.7e-08*3.4e-08} pseo={(floor((1)/2)+1)*2*((drive)*2.7e-08+3.4e-08)} pdeo={floor((1+1)/2)*2*((drive)*2.7e-08+3.4e-08)}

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
