bias: start-up from a cold supply, output currents, the voltage over the set resistor, power-down
.include header.spice
.include cells.spice

* Cold supply ramps, 100 ns and 2 ns, with en tied to the supply
Vslow slow 0 pwl(0 0 10n 0 110n {vdd})
Vfast fast 0 pwl(0 0 10n 0 12n {vdd})
Xslow slow icp_slow amp_slow rep_slow slow 0 bias
Xfast fast icp_fast amp_fast rep_fast fast 0 bias

* Supply up first with en low, en raised at 150 ns
Vseq seq 0 pwl(0 0 10n 0 110n {vdd})
Ven en 0 pwl(0 0 150n 0 150.02n {vdd})
Xseq en icp_seq amp_seq rep_seq seq 0 bias

* Loads, the receiving diodes of the pump and the replica bias
Vm_icp_slow icp_slow d_icp_slow 0
Nd_icp_slow d_icp_slow d_icp_slow 0 0 nmos_lvt nfin=4 m=4 l=100n
Vm_amp_slow amp_slow d_amp_slow 0
Nd_amp_slow d_amp_slow d_amp_slow 0 0 nmos_lvt nfin=4 m=4 l=100n
Vm_rep_slow rep_slow d_rep_slow 0
Nd_rep_slow d_rep_slow d_rep_slow 0 0 nmos_lvt nfin=2 l=84n
Vm_icp_fast icp_fast d_icp_fast 0
Nd_icp_fast d_icp_fast d_icp_fast 0 0 nmos_lvt nfin=4 m=4 l=100n
Nd_amp_fast amp_fast amp_fast 0 0 nmos_lvt nfin=4 m=4 l=100n
Nd_rep_fast rep_fast rep_fast 0 0 nmos_lvt nfin=2 l=84n
Vm_icp_seq icp_seq d_icp_seq 0
Nd_icp_seq d_icp_seq d_icp_seq 0 0 nmos_lvt nfin=4 m=4 l=100n
Nd_amp_seq amp_seq amp_seq 0 0 nmos_lvt nfin=4 m=4 l=100n
Nd_rep_seq rep_seq rep_seq 0 0 nmos_lvt nfin=2 l=84n

* With en low at -40 C the devices carry femtoamperes and the time step
* collapses at the default abstol of 1 pA; 0.1 nA is far below what is measured
.option method=trap abstol=1e-10
.control
tran 50p 320n

* Outputs and the reference at 300 ns
meas tran icp find i(vm_icp_slow) at=300n
meas tran amp find i(vm_amp_slow) at=300n
meas tran rep find i(vm_rep_slow) at=300n
meas tran vset find v(xslow.vset) at=300n
meas tran vref find v(xslow.vref) at=300n
meas tran supply find i(vslow) at=300n
let bias_icp_ref_ua = icp*1e6
let bias_iamp_cp_ua = amp*1e6
let bias_iamp_rep_ua = rep*1e6
let bias_resistor_mv = vset*1e3
let bias_offset_mv = (vset-vref)*1e3
let bias_supply_ua = -supply*1e6
print bias_icp_ref_ua bias_iamp_cp_ua bias_iamp_rep_ua bias_resistor_mv bias_offset_mv bias_supply_ua

* Start-up, from the ramp's start to 90 % of the final current
let target = 0.9*icp
meas tran slow_start when i(vm_icp_slow)=target rise=1
meas tran fast_start when i(vm_icp_fast)=target rise=1
meas tran seq_start when i(vm_icp_seq)=target rise=1
meas tran icp_fast_end find i(vm_icp_fast) at=300n
let bias_start_slow_ns = (slow_start-10n)*1e9
let bias_start_fast_ns = (fast_start-10n)*1e9
let bias_start_enable_ns = (seq_start-150n)*1e9
let bias_fast_ratio = icp_fast_end/icp
print bias_start_slow_ns bias_start_fast_ns bias_start_enable_ns bias_fast_ratio

* Powered down, supply up and en low
meas tran off_output find i(vm_icp_seq) at=140n
meas tran off_supply find i(vseq) at=140n
let bias_off_output_na = off_output*1e9
let bias_off_supply_na = -off_supply*1e9
print bias_off_output_na bias_off_supply_na
.endc
.end
