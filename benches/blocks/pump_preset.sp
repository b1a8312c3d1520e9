pump_preset: loop filter preset to vdd/2 from either rail with C1 = 250 pF, R1 = 0.52k, C2 = 8.5 pF
.include header.spice
.include cells.spice

* Supply and preset, raised at 5 ns with a 20 ps edge through 1k
Vdd vdd 0 {vdd}
Vpreset preset_source 0 pwl(0 0 5n 0 5.02n {vdd})
Rpreset preset_source preset 1k

* Filters starting at 0 V and at vdd
* vbuf follows vctrl as the pump's buffer would; while preset is high the
* hold switch is open, so only the released state depends on it.
Elow buffer_low 0 low 0 1
Ehigh buffer_high 0 high 0 1
Xlow low buffer_low preset vdd 0 lf r1=0.52k c1=250p c2=8.5p
Xhigh high buffer_high preset vdd 0 lf r1=0.52k c1=250p c2=8.5p

* Third filter held against a full pump current, 125 uA into vctrl
Eheld buffer_held 0 held 0 1
Iheld 0 held 125u
Xheld held buffer_held preset vdd 0 lf r1=0.52k c1=250p c2=8.5p

.ic v(low)=0 v(xlow.vc1)=0 v(high)={vdd} v(xhigh.vc1)={vdd} v(held)={vdd/2} v(xheld.vc1)={vdd/2}
.option method=trap
.control
tran 10p 200n uic
let half = v(vdd)[0]/2
let error_low = abs(v(low) - half)
let error_high = abs(v(high) - half)
let error_low_c1 = abs(v(xlow.vc1) - half)
let error_high_c1 = abs(v(xhigh.vc1) - half)

* Time from preset to the last crossing of 5 mV, for vctrl and for C1's node
meas tran low_5mv when error_low=0.005 fall=last
meas tran high_5mv when error_high=0.005 fall=last
meas tran low_c1_5mv when error_low_c1=0.005 fall=last
meas tran high_c1_5mv when error_high_c1=0.005 fall=last
meas tran low_50mv when error_low=0.05 fall=last
let preset_low_ns = (low_5mv - 5e-9)*1e9
let preset_high_ns = (high_5mv - 5e-9)*1e9
let preset_low_c1_ns = (low_c1_5mv - 5e-9)*1e9
let preset_high_c1_ns = (high_c1_5mv - 5e-9)*1e9
let preset_tau_ns = (low_5mv - low_50mv)/ln(10)*1e9
print preset_low_ns preset_high_ns preset_low_c1_ns preset_high_c1_ns preset_tau_ns

* Settled error and the error under a full pump current, against vdd/2
meas tran final_low find v(low) at=195n
meas tran final_held find v(held) at=195n
let preset_error_mv = (final_low - half)*1e3
let preset_held_error_mv = (final_held - half)*1e3
print preset_error_mv preset_held_error_mv

* Divider current while preset, per filter
meas tran supply avg i(vdd) from=190n to=200n
let preset_supply_ma = -supply/3*1e3
print preset_supply_ma
.endc
.end
