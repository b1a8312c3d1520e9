replica_noise: vbp's noise with the ring and the divider as loads, at the locked vctrl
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
noise v(vbp) vctrl dec 10 1e3 1e8 1
setplot noise1
set filetype=ascii
write replica_noise.raw
let vbp_100k_nv = 1e9 * onoise_spectrum[20]
let vbp_1meg_nv = 1e9 * onoise_spectrum[30]
print vbp_100k_nv vbp_1meg_nv
.endc
.end
