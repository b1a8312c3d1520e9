* Tri-state NAND phase-frequency detector with input squaring, a gate-delay reset and an enable
* Junction areas and perimeters written by benches/junctions.py

.subckt pfd ref fdiv en up upb dn dnb vdd vss

* Reference squaring, three inverters
* fdiv gets the same chain, so both edges see the same delay.
Nref1_n ref1 ref vss vss nmos_lvt nfin=2 l=21n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07   $ NMOS-strong, trips early on a slow rising edge
Nref1_p ref1 ref vdd vdd pmos_lvt nfin=1 l=21n aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Nref2_n ref2 ref1 vss vss nmos_lvt nfin=2 l=21n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Nref2_p ref2 ref1 vdd vdd pmos_lvt nfin=2 l=21n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Nref3_n refn ref2 vss vss nmos_lvt nfin=2 l=21n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Nref3_p refn ref2 vdd vdd pmos_lvt nfin=2 l=21n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07

* Feedback input chain
Nfb1_n fdiv1 fdiv vss vss nmos_lvt nfin=2 l=21n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07   $ same as the reference chain
Nfb1_p fdiv1 fdiv vdd vdd pmos_lvt nfin=1 l=21n aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Nfb2_n fdiv2 fdiv1 vss vss nmos_lvt nfin=2 l=21n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Nfb2_p fdiv2 fdiv1 vdd vdd pmos_lvt nfin=2 l=21n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Nfb3_n fdivn fdiv2 vss vss nmos_lvt nfin=2 l=21n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Nfb3_p fdivn fdiv2 vdd vdd pmos_lvt nfin=2 l=21n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07

* Up input gate, NAND(refn, upx)
Nuin_n1 uin refn uin_s vss nmos_lvt nfin=2 l=21n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Nuin_n2 uin_s upx vss vss nmos_lvt nfin=2 l=21n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Nuin_p1 uin refn vdd vdd pmos_lvt nfin=2 l=21n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Nuin_p2 uin upx vdd vdd pmos_lvt nfin=2 l=21n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07

* Up latch, NAND(uin, ulatchb) and NAND(ulatch, resetd)
Nul_n1 ulatch uin ul_s vss nmos_lvt nfin=2 l=21n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Nul_n2 ul_s ulatchb vss vss nmos_lvt nfin=2 l=21n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Nul_p1 ulatch uin vdd vdd pmos_lvt nfin=2 l=21n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Nul_p2 ulatch ulatchb vdd vdd pmos_lvt nfin=2 l=21n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Nulb_n1 ulatchb ulatch ulb_s vss nmos_lvt nfin=2 l=21n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Nulb_n2 ulb_s resetd vss vss nmos_lvt nfin=2 l=21n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Nulb_p1 ulatchb ulatch vdd vdd pmos_lvt nfin=2 l=21n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Nulb_p2 ulatchb resetd vdd vdd pmos_lvt nfin=2 l=21n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07

* Up output, NAND3(uin, ulatch, resetd), low while up
Nux_n1 upx uin ux_s1 vss nmos_lvt nfin=3 l=21n aseo=2.754e-15 adeo=2.754e-15 pseo=2.3e-07 pdeo=2.3e-07
Nux_n2 ux_s1 ulatch ux_s2 vss nmos_lvt nfin=3 l=21n aseo=2.754e-15 adeo=2.754e-15 pseo=2.3e-07 pdeo=2.3e-07
Nux_n3 ux_s2 resetd vss vss nmos_lvt nfin=3 l=21n aseo=2.754e-15 adeo=2.754e-15 pseo=2.3e-07 pdeo=2.3e-07
Nux_p1 upx uin vdd vdd pmos_lvt nfin=2 l=21n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Nux_p2 upx ulatch vdd vdd pmos_lvt nfin=2 l=21n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Nux_p3 upx resetd vdd vdd pmos_lvt nfin=2 l=21n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07

* Down input gate, NAND(fdivn, dnx)
Ndin_n1 din fdivn din_s vss nmos_lvt nfin=2 l=21n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ndin_n2 din_s dnx vss vss nmos_lvt nfin=2 l=21n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ndin_p1 din fdivn vdd vdd pmos_lvt nfin=2 l=21n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ndin_p2 din dnx vdd vdd pmos_lvt nfin=2 l=21n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07

* Down latch
Ndl_n1 dlatch din dl_s vss nmos_lvt nfin=2 l=21n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ndl_n2 dl_s dlatchb vss vss nmos_lvt nfin=2 l=21n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ndl_p1 dlatch din vdd vdd pmos_lvt nfin=2 l=21n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ndl_p2 dlatch dlatchb vdd vdd pmos_lvt nfin=2 l=21n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ndlb_n1 dlatchb dlatch dlb_s vss nmos_lvt nfin=2 l=21n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ndlb_n2 dlb_s resetd vss vss nmos_lvt nfin=2 l=21n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ndlb_p1 dlatchb dlatch vdd vdd pmos_lvt nfin=2 l=21n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ndlb_p2 dlatchb resetd vdd vdd pmos_lvt nfin=2 l=21n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07

* Down output, low while down
Ndx_n1 dnx din dx_s1 vss nmos_lvt nfin=3 l=21n aseo=2.754e-15 adeo=2.754e-15 pseo=2.3e-07 pdeo=2.3e-07
Ndx_n2 dx_s1 dlatch dx_s2 vss nmos_lvt nfin=3 l=21n aseo=2.754e-15 adeo=2.754e-15 pseo=2.3e-07 pdeo=2.3e-07
Ndx_n3 dx_s2 resetd vss vss nmos_lvt nfin=3 l=21n aseo=2.754e-15 adeo=2.754e-15 pseo=2.3e-07 pdeo=2.3e-07
Ndx_p1 dnx din vdd vdd pmos_lvt nfin=2 l=21n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ndx_p2 dnx dlatch vdd vdd pmos_lvt nfin=2 l=21n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ndx_p3 dnx resetd vdd vdd pmos_lvt nfin=2 l=21n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07

* Reset, NAND4 of both input gates and latches
Nrst_n1 reset uin rst_s1 vss nmos_lvt nfin=4 l=21n aseo=3.672e-15 adeo=3.672e-15 pseo=2.84e-07 pdeo=2.84e-07   $ four in series, so twice the fins
Nrst_n2 rst_s1 ulatch rst_s2 vss nmos_lvt nfin=4 l=21n aseo=3.672e-15 adeo=3.672e-15 pseo=2.84e-07 pdeo=2.84e-07
Nrst_n3 rst_s2 din rst_s3 vss nmos_lvt nfin=4 l=21n aseo=3.672e-15 adeo=3.672e-15 pseo=2.84e-07 pdeo=2.84e-07
Nrst_n4 rst_s3 dlatch vss vss nmos_lvt nfin=4 l=21n aseo=3.672e-15 adeo=3.672e-15 pseo=2.84e-07 pdeo=2.84e-07
Nrst_p1 reset uin vdd vdd pmos_lvt nfin=2 l=21n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Nrst_p2 reset ulatch vdd vdd pmos_lvt nfin=2 l=21n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Nrst_p3 reset din vdd vdd pmos_lvt nfin=2 l=21n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Nrst_p4 reset dlatch vdd vdd pmos_lvt nfin=2 l=21n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07

* Reset delay, three long-channel inverters and a NOR
* Holds both outputs on for 70 to 80 ps after the later edge at tt, so the
* pump switches settle fully and there is no dead zone.
Nrd1_n rd1 reset vss vss nmos_lvt nfin=1 l=84n aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07   $ 84 nm sets about 70 ps at tt with the NAND4
Nrd1_p rd1 reset vdd vdd pmos_lvt nfin=1 l=84n aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Nrd2_n rd2 rd1 vss vss nmos_lvt nfin=1 l=84n aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Nrd2_p rd2 rd1 vdd vdd pmos_lvt nfin=1 l=84n aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Nrd3_n rd3 rd2 vss vss nmos_lvt nfin=1 l=84n aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Nrd3_p rd3 rd2 vdd vdd pmos_lvt nfin=1 l=84n aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07

* Enable, the last stage as NOR(rd3, disable)
* While en is low resetd stays low, so both outputs are off and the latches follow their
* inputs without holding a state. An edge seen while disabled, such as the input chain
* leaving its initial state, is never stored. Released with an input high, that side
* waits for its next rising edge. en must still change away from the reference's edges:
* a release that meets an edge races the latch that the edge sets or re-arms.
Ndisable_n disable en vss vss nmos_lvt nfin=1 l=21n aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Ndisable_p disable en vdd vdd pmos_lvt nfin=1 l=21n aseo=9.18e-16 adeo=9.18e-16 pseo=1.22e-07 pdeo=1.22e-07
Nrd4_n resetd rd3 vss vss nmos_lvt nfin=2 l=21n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Nrd4_off resetd disable vss vss nmos_lvt nfin=2 l=21n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Nrd4_p rd4_s rd3 vdd vdd pmos_lvt nfin=4 l=21n aseo=3.672e-15 adeo=3.672e-15 pseo=2.84e-07 pdeo=2.84e-07   $ two in series, twice the inverter's fins
Nrd4_enable resetd disable rd4_s vdd pmos_lvt nfin=4 l=21n aseo=3.672e-15 adeo=3.672e-15 pseo=2.84e-07 pdeo=2.84e-07

* Up outputs
* upb goes through two inverters and up through an always-on
* transmission gate and one inverter, so their edges cross within a few ps.
Nupa_n upa upx vss vss nmos_lvt nfin=2 l=21n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Nupa_p upa upx vdd vdd pmos_lvt nfin=2 l=21n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Nupb_n upb upa vss vss nmos_lvt nfin=8 l=21n aseo=7.344e-15 adeo=7.344e-15 pseo=5e-07 pdeo=5e-07   $ drives 96 fins of switch gate
Nupb_p upb upa vdd vdd pmos_lvt nfin=8 l=21n aseo=7.344e-15 adeo=7.344e-15 pseo=5e-07 pdeo=5e-07
Nupt_n upt vdd upx vss nmos_lvt nfin=2 l=21n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Nupt_p upt vss upx vdd pmos_lvt nfin=2 l=21n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Nup_n up upt vss vss nmos_lvt nfin=8 l=21n aseo=7.344e-15 adeo=7.344e-15 pseo=5e-07 pdeo=5e-07
Nup_p up upt vdd vdd pmos_lvt nfin=8 l=21n aseo=7.344e-15 adeo=7.344e-15 pseo=5e-07 pdeo=5e-07

* Down outputs
Ndna_n dna dnx vss vss nmos_lvt nfin=2 l=21n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ndna_p dna dnx vdd vdd pmos_lvt nfin=2 l=21n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ndnb_n dnb dna vss vss nmos_lvt nfin=8 l=21n aseo=7.344e-15 adeo=7.344e-15 pseo=5e-07 pdeo=5e-07   $ drives 64 fins of switch gate
Ndnb_p dnb dna vdd vdd pmos_lvt nfin=8 l=21n aseo=7.344e-15 adeo=7.344e-15 pseo=5e-07 pdeo=5e-07
Ndnt_n dnt vdd dnx vss nmos_lvt nfin=2 l=21n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ndnt_p dnt vss dnx vdd pmos_lvt nfin=2 l=21n aseo=1.836e-15 adeo=1.836e-15 pseo=1.76e-07 pdeo=1.76e-07
Ndn_n dn dnt vss vss nmos_lvt nfin=8 l=21n aseo=7.344e-15 adeo=7.344e-15 pseo=5e-07 pdeo=5e-07
Ndn_p dn dnt vdd vdd pmos_lvt nfin=8 l=21n aseo=7.344e-15 adeo=7.344e-15 pseo=5e-07 pdeo=5e-07

* Wire load
Cw_ref ref vss {cwire*cscale}
Cw_fdiv fdiv vss {cwire*cscale}
Cw_up up vss {cwire*cscale}
Cw_upb upb vss {cwire*cscale}
Cw_dn dn vss {cwire*cscale}
Cw_dnb dnb vss {cwire*cscale}
Cw_ref1 ref1 vss {cwire*cscale}
Cw_ref2 ref2 vss {cwire*cscale}
Cw_refn refn vss {cwire*cscale}
Cw_fdiv1 fdiv1 vss {cwire*cscale}
Cw_fdiv2 fdiv2 vss {cwire*cscale}
Cw_fdivn fdivn vss {cwire*cscale}
Cw_uin uin vss {cwire*cscale}
Cw_uin_s uin_s vss {cwire*cscale}
Cw_ulatch ulatch vss {cwire*cscale}
Cw_ul_s ul_s vss {cwire*cscale}
Cw_ulatchb ulatchb vss {cwire*cscale}
Cw_ulb_s ulb_s vss {cwire*cscale}
Cw_upx upx vss {cwire*cscale}
Cw_ux_s1 ux_s1 vss {cwire*cscale}
Cw_ux_s2 ux_s2 vss {cwire*cscale}
Cw_din din vss {cwire*cscale}
Cw_din_s din_s vss {cwire*cscale}
Cw_dlatch dlatch vss {cwire*cscale}
Cw_dl_s dl_s vss {cwire*cscale}
Cw_dlatchb dlatchb vss {cwire*cscale}
Cw_dlb_s dlb_s vss {cwire*cscale}
Cw_dnx dnx vss {cwire*cscale}
Cw_dx_s1 dx_s1 vss {cwire*cscale}
Cw_dx_s2 dx_s2 vss {cwire*cscale}
Cw_reset reset vss {cwire*cscale}
Cw_rst_s1 rst_s1 vss {cwire*cscale}
Cw_rst_s2 rst_s2 vss {cwire*cscale}
Cw_rst_s3 rst_s3 vss {cwire*cscale}
Cw_rd1 rd1 vss {cwire*cscale}
Cw_rd2 rd2 vss {cwire*cscale}
Cw_rd3 rd3 vss {cwire*cscale}
Cw_resetd resetd vss {cwire*cscale}
Cw_en en vss {cwire*cscale}
Cw_disable disable vss {cwire*cscale}
Cw_rd4_s rd4_s vss {cwire*cscale}
Cw_upa upa vss {cwire*cscale}
Cw_upt upt vss {cwire*cscale}
Cw_dna dna vss {cwire*cscale}
Cw_dnt dnt vss {cwire*cscale}
.ends pfd
