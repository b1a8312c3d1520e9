replica_noise: vbp's noise with the ring and the divider as loads, at tt's locked vctrl
.include header.spice
.include cells.spice

* supplies and the bias block, its other outputs into their loads
Vdd vdd 0 {vdd}
Vload vdd_load 0 {vdd}
Venable en 0 {vdd}
Vctrl vctrl 0 dc 0.344 ac 1
Xbias en icp_ref iamp_cp iamp_rep vdd_load 0 bias
Nsink_cp icp_ref icp_ref 0 0 nmos_lvt nfin=4 m=4 l=100n
Nsink_amp iamp_cp iamp_cp 0 0 nmos_lvt nfin=2 l=84n

* replica bias with the ring and the divider on vbn and vbp
Xreplica vctrl vbn vbp iamp_rep en 0 vdd 0 replica_bias
Xvco vbn vbp 0 0 0 0 vdd ph0 ph1 ph2 ph3 ph4 ph5 vdd 0 vco
Xilfd ph1 vbn vbp 0 0 0 0 vdd 0 0 0 0 vdd ilfd_p ilfd_n vdd_load 0 ilfd

.control
op
print v(vbp) v(vbn) v(xreplica.offset_gate) v(xreplica.filter_ref)

* vbp's noise and its three largest sources at 100 kHz, 1 MHz and 10 MHz (points
* 20, 30 and 40 of the sweep), in nV/sqrt(Hz)
noise v(vbp) vctrl dec 10 1e3 1e8 1
setplot noise1
let total = 1e9 * onoise_spectrum
let rfilter = 1e9 * onoise_r.xreplica.rfilter
let offset = 1e9 * onoise_n.xreplica.noffset
let diode = 1e9 * onoise_n.xreplica.nvbp_diode
let vbp_100k_nv = total[20]
let vbp_1meg_nv = total[30]
let vbp_10meg_nv = total[40]
let rfilter_100k_nv = rfilter[20]
let rfilter_1meg_nv = rfilter[30]
let rfilter_10meg_nv = rfilter[40]
let offset_100k_nv = offset[20]
let offset_1meg_nv = offset[30]
let offset_10meg_nv = offset[40]
let diode_100k_nv = diode[20]
let diode_1meg_nv = diode[30]
let diode_10meg_nv = diode[40]
print vbp_100k_nv vbp_1meg_nv vbp_10meg_nv
print rfilter_100k_nv rfilter_1meg_nv rfilter_10meg_nv
print offset_100k_nv offset_1meg_nv offset_10meg_nv
print diode_100k_nv diode_1meg_nv diode_10meg_nv
.endc
.end
