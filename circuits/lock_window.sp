* Lock window: up and dn sampled by two static flops a fixed delay after the detector's first edge
* Junction areas and perimeters written by benches/junctions.py
.subckt lock_window up dn win_up win_dn vdd vss

* first edge, kit OR2x2
* up and dn each see 5 fins here and 6 at their flop, the same on both, so the pump's
* two paths stay matched.
Neither_na either_b up vss vss nmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Neither_nb either_b dn vss vss nmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Neither_pa either_s up vdd vdd pmos_lvt nfin=3 aseo=2.754e-15 adeo=2.754e-15 pseo=2.3e-07 pdeo=2.3e-07
Neither_pb either_b dn either_s vdd pmos_lvt nfin=3 aseo=2.754e-15 adeo=2.754e-15 pseo=2.3e-07 pdeo=2.3e-07
Neither_n either either_b vss vss nmos_lvt nfin=6 aseo=5.508e-15 adeo=5.508e-15 pseo=3.92e-07 pdeo=3.92e-07
Neither_p either either_b vdd vdd pmos_lvt nfin=6 aseo=5.508e-15 adeo=5.508e-15 pseo=3.92e-07 pdeo=3.92e-07

* delay chain, six kit HB2xp67 and an HB1xp67
* A stage with a two-device stack slows less from ff_cold to ss_hot than an inverter or the
* detector's long-channel reset delay does, which narrows the window's spread over corners.
* The chain's delay less the detector's reset pulse sets both edges of the window.
Ndelay1_n1 delay1_sn either vss vss nmos_lvt nfin=1 aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Ndelay1_n2 delay1_b either delay1_sn vss nmos_lvt nfin=1 aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Ndelay1_p1 delay1_sp either vdd vdd pmos_lvt nfin=1 aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Ndelay1_p2 delay1_b either delay1_sp vdd pmos_lvt nfin=1 aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Ndelay1_n delay1 delay1_b vss vss nmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ndelay1_p delay1 delay1_b vdd vdd pmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ndelay2_n1 delay2_sn delay1 vss vss nmos_lvt nfin=1 aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Ndelay2_n2 delay2_b delay1 delay2_sn vss nmos_lvt nfin=1 aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Ndelay2_p1 delay2_sp delay1 vdd vdd pmos_lvt nfin=1 aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Ndelay2_p2 delay2_b delay1 delay2_sp vdd pmos_lvt nfin=1 aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Ndelay2_n delay2 delay2_b vss vss nmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ndelay2_p delay2 delay2_b vdd vdd pmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ndelay3_n1 delay3_sn delay2 vss vss nmos_lvt nfin=1 aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Ndelay3_n2 delay3_b delay2 delay3_sn vss nmos_lvt nfin=1 aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Ndelay3_p1 delay3_sp delay2 vdd vdd pmos_lvt nfin=1 aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Ndelay3_p2 delay3_b delay2 delay3_sp vdd pmos_lvt nfin=1 aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Ndelay3_n delay3 delay3_b vss vss nmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ndelay3_p delay3 delay3_b vdd vdd pmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ndelay4_n1 delay4_sn delay3 vss vss nmos_lvt nfin=1 aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Ndelay4_n2 delay4_b delay3 delay4_sn vss nmos_lvt nfin=1 aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Ndelay4_p1 delay4_sp delay3 vdd vdd pmos_lvt nfin=1 aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Ndelay4_p2 delay4_b delay3 delay4_sp vdd pmos_lvt nfin=1 aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Ndelay4_n delay4 delay4_b vss vss nmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ndelay4_p delay4 delay4_b vdd vdd pmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ndelay5_n1 delay5_sn delay4 vss vss nmos_lvt nfin=1 aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Ndelay5_n2 delay5_b delay4 delay5_sn vss nmos_lvt nfin=1 aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Ndelay5_p1 delay5_sp delay4 vdd vdd pmos_lvt nfin=1 aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Ndelay5_p2 delay5_b delay4 delay5_sp vdd pmos_lvt nfin=1 aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Ndelay5_n delay5 delay5_b vss vss nmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ndelay5_p delay5 delay5_b vdd vdd pmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ndelay6_n1 delay6_sn delay5 vss vss nmos_lvt nfin=1 aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Ndelay6_n2 delay6_b delay5 delay6_sn vss nmos_lvt nfin=1 aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Ndelay6_p1 delay6_sp delay5 vdd vdd pmos_lvt nfin=1 aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Ndelay6_p2 delay6_b delay5 delay6_sp vdd pmos_lvt nfin=1 aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Ndelay6_n delay6 delay6_b vss vss nmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ndelay6_p delay6 delay6_b vdd vdd pmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ndelay7_in_n delay7_b delay6 vss vss nmos_lvt nfin=1 aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07   $ HB1xp67 drives both flops' clock inverters
Ndelay7_in_p delay7_b delay6 vdd vdd pmos_lvt nfin=1 aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Ndelay7_n sample delay7_b vss vss nmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ndelay7_p sample delay7_b vdd vdd pmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07

* up flop, kit DFFHQNx1, and an output inverter (kit INVx1)
* Static, so a sample holds for the whole 4 ns cycle at every corner.
Nup_clkn_n up_clkn sample vss vss nmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Nup_clkn_p up_clkn sample vdd vdd pmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Nup_clkb_n up_clkb up_clkn vss vss nmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Nup_clkb_p up_clkb up_clkn vdd vdd pmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Nup_in_n up_in_s up vss vss nmos_lvt nfin=3 aseo=2.754e-15 adeo=2.754e-15 pseo=2.3e-07 pdeo=2.3e-07
Nup_in_pass_n up_master up_clkn up_in_s vss nmos_lvt nfin=3 aseo=2.754e-15 adeo=2.754e-15 pseo=2.3e-07 pdeo=2.3e-07
Nup_in_p up_in_sp up vdd vdd pmos_lvt nfin=3 aseo=2.754e-15 adeo=2.754e-15 pseo=2.3e-07 pdeo=2.3e-07
Nup_in_pass_p up_master up_clkb up_in_sp vdd pmos_lvt nfin=3 aseo=2.754e-15 adeo=2.754e-15 pseo=2.3e-07 pdeo=2.3e-07
Nup_master_n up_master_b up_master vss vss nmos_lvt nfin=1 aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Nup_master_p up_master_b up_master vdd vdd pmos_lvt nfin=1 aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Nup_mkeep_n up_mkeep_s up_master_b vss vss nmos_lvt nfin=1 aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Nup_mkeep_pass_n up_master up_clkb up_mkeep_s vss nmos_lvt nfin=1 aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Nup_mkeep_p up_mkeep_sp up_master_b vdd vdd pmos_lvt nfin=1 aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Nup_mkeep_pass_p up_master up_clkn up_mkeep_sp vdd pmos_lvt nfin=1 aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Nup_transfer_n up_master_b up_clkb up_slave vss nmos_lvt nfin=1 aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Nup_transfer_p up_master_b up_clkn up_slave vdd pmos_lvt nfin=1 aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Nup_slave_n up_slave_b up_slave vss vss nmos_lvt nfin=1 aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Nup_slave_p up_slave_b up_slave vdd vdd pmos_lvt nfin=1 aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Nup_skeep_n up_skeep_s up_slave_b vss vss nmos_lvt nfin=1 aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Nup_skeep_pass_n up_slave up_clkn up_skeep_s vss nmos_lvt nfin=1 aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Nup_skeep_p up_skeep_sp up_slave_b vdd vdd pmos_lvt nfin=1 aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Nup_skeep_pass_p up_slave up_clkb up_skeep_sp vdd pmos_lvt nfin=1 aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Nup_qn_n up_qn up_slave vss vss nmos_lvt nfin=3 aseo=2.754e-15 adeo=2.754e-15 pseo=2.3e-07 pdeo=2.3e-07
Nup_qn_p up_qn up_slave vdd vdd pmos_lvt nfin=3 aseo=2.754e-15 adeo=2.754e-15 pseo=2.3e-07 pdeo=2.3e-07
Nup_out_n win_up up_qn vss vss nmos_lvt nfin=3 aseo=2.754e-15 adeo=2.754e-15 pseo=2.3e-07 pdeo=2.3e-07
Nup_out_p win_up up_qn vdd vdd pmos_lvt nfin=3 aseo=2.754e-15 adeo=2.754e-15 pseo=2.3e-07 pdeo=2.3e-07

* dn flop, the same
Ndn_clkn_n dn_clkn sample vss vss nmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ndn_clkn_p dn_clkn sample vdd vdd pmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ndn_clkb_n dn_clkb dn_clkn vss vss nmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ndn_clkb_p dn_clkb dn_clkn vdd vdd pmos_lvt nfin=2 aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ndn_in_n dn_in_s dn vss vss nmos_lvt nfin=3 aseo=2.754e-15 adeo=2.754e-15 pseo=2.3e-07 pdeo=2.3e-07
Ndn_in_pass_n dn_master dn_clkn dn_in_s vss nmos_lvt nfin=3 aseo=2.754e-15 adeo=2.754e-15 pseo=2.3e-07 pdeo=2.3e-07
Ndn_in_p dn_in_sp dn vdd vdd pmos_lvt nfin=3 aseo=2.754e-15 adeo=2.754e-15 pseo=2.3e-07 pdeo=2.3e-07
Ndn_in_pass_p dn_master dn_clkb dn_in_sp vdd pmos_lvt nfin=3 aseo=2.754e-15 adeo=2.754e-15 pseo=2.3e-07 pdeo=2.3e-07
Ndn_master_n dn_master_b dn_master vss vss nmos_lvt nfin=1 aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Ndn_master_p dn_master_b dn_master vdd vdd pmos_lvt nfin=1 aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Ndn_mkeep_n dn_mkeep_s dn_master_b vss vss nmos_lvt nfin=1 aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Ndn_mkeep_pass_n dn_master dn_clkb dn_mkeep_s vss nmos_lvt nfin=1 aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Ndn_mkeep_p dn_mkeep_sp dn_master_b vdd vdd pmos_lvt nfin=1 aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Ndn_mkeep_pass_p dn_master dn_clkn dn_mkeep_sp vdd pmos_lvt nfin=1 aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Ndn_transfer_n dn_master_b dn_clkb dn_slave vss nmos_lvt nfin=1 aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Ndn_transfer_p dn_master_b dn_clkn dn_slave vdd pmos_lvt nfin=1 aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Ndn_slave_n dn_slave_b dn_slave vss vss nmos_lvt nfin=1 aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Ndn_slave_p dn_slave_b dn_slave vdd vdd pmos_lvt nfin=1 aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Ndn_skeep_n dn_skeep_s dn_slave_b vss vss nmos_lvt nfin=1 aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Ndn_skeep_pass_n dn_slave dn_clkn dn_skeep_s vss nmos_lvt nfin=1 aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Ndn_skeep_p dn_skeep_sp dn_slave_b vdd vdd pmos_lvt nfin=1 aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Ndn_skeep_pass_p dn_slave dn_clkb dn_skeep_sp vdd pmos_lvt nfin=1 aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Ndn_qn_n dn_qn dn_slave vss vss nmos_lvt nfin=3 aseo=2.754e-15 adeo=2.754e-15 pseo=2.3e-07 pdeo=2.3e-07
Ndn_qn_p dn_qn dn_slave vdd vdd pmos_lvt nfin=3 aseo=2.754e-15 adeo=2.754e-15 pseo=2.3e-07 pdeo=2.3e-07
Ndn_out_n win_dn dn_qn vss vss nmos_lvt nfin=3 aseo=2.754e-15 adeo=2.754e-15 pseo=2.3e-07 pdeo=2.3e-07
Ndn_out_p win_dn dn_qn vdd vdd pmos_lvt nfin=3 aseo=2.754e-15 adeo=2.754e-15 pseo=2.3e-07 pdeo=2.3e-07

* wire load
Cw_up up vss {cwire*cscale}
Cw_dn dn vss {cwire*cscale}
Cw_win_up win_up vss {cwire*cscale}
Cw_win_dn win_dn vss {cwire*cscale}
Cw_either_b either_b vss {cwire*cscale}
Cw_either_s either_s vss {cwire*cscale}
Cw_either either vss {cwire*cscale}
Cw_delay1_b delay1_b vss {cwire*cscale}
Cw_delay1_sn delay1_sn vss {cwire*cscale}
Cw_delay1_sp delay1_sp vss {cwire*cscale}
Cw_delay1 delay1 vss {cwire*cscale}
Cw_delay2_b delay2_b vss {cwire*cscale}
Cw_delay2_sn delay2_sn vss {cwire*cscale}
Cw_delay2_sp delay2_sp vss {cwire*cscale}
Cw_delay2 delay2 vss {cwire*cscale}
Cw_delay3_b delay3_b vss {cwire*cscale}
Cw_delay3_sn delay3_sn vss {cwire*cscale}
Cw_delay3_sp delay3_sp vss {cwire*cscale}
Cw_delay3 delay3 vss {cwire*cscale}
Cw_delay4_b delay4_b vss {cwire*cscale}
Cw_delay4_sn delay4_sn vss {cwire*cscale}
Cw_delay4_sp delay4_sp vss {cwire*cscale}
Cw_delay4 delay4 vss {cwire*cscale}
Cw_delay5_b delay5_b vss {cwire*cscale}
Cw_delay5_sn delay5_sn vss {cwire*cscale}
Cw_delay5_sp delay5_sp vss {cwire*cscale}
Cw_delay5 delay5 vss {cwire*cscale}
Cw_delay6_b delay6_b vss {cwire*cscale}
Cw_delay6_sn delay6_sn vss {cwire*cscale}
Cw_delay6_sp delay6_sp vss {cwire*cscale}
Cw_delay6 delay6 vss {cwire*cscale}
Cw_delay7_b delay7_b vss {cwire*cscale}
Cw_sample sample vss {cwire*cscale}
Cw_up_clkn up_clkn vss {cwire*cscale}
Cw_up_clkb up_clkb vss {cwire*cscale}
Cw_up_in_s up_in_s vss {cwire*cscale}
Cw_up_in_sp up_in_sp vss {cwire*cscale}
Cw_up_master up_master vss {cwire*cscale}
Cw_up_master_b up_master_b vss {cwire*cscale}
Cw_up_mkeep_s up_mkeep_s vss {cwire*cscale}
Cw_up_mkeep_sp up_mkeep_sp vss {cwire*cscale}
Cw_up_slave up_slave vss {cwire*cscale}
Cw_up_slave_b up_slave_b vss {cwire*cscale}
Cw_up_skeep_s up_skeep_s vss {cwire*cscale}
Cw_up_skeep_sp up_skeep_sp vss {cwire*cscale}
Cw_up_qn up_qn vss {cwire*cscale}
Cw_dn_clkn dn_clkn vss {cwire*cscale}
Cw_dn_clkb dn_clkb vss {cwire*cscale}
Cw_dn_in_s dn_in_s vss {cwire*cscale}
Cw_dn_in_sp dn_in_sp vss {cwire*cscale}
Cw_dn_master dn_master vss {cwire*cscale}
Cw_dn_master_b dn_master_b vss {cwire*cscale}
Cw_dn_mkeep_s dn_mkeep_s vss {cwire*cscale}
Cw_dn_mkeep_sp dn_mkeep_sp vss {cwire*cscale}
Cw_dn_slave dn_slave vss {cwire*cscale}
Cw_dn_slave_b dn_slave_b vss {cwire*cscale}
Cw_dn_skeep_s dn_skeep_s vss {cwire*cscale}
Cw_dn_skeep_sp dn_skeep_sp vss {cwire*cscale}
Cw_dn_qn dn_qn vss {cwire*cscale}
.ends lock_window
