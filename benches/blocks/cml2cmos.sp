cml2cmos: both sizes at their top frequency, scale 1 into the divider
.include header.spice
.include cells.spice
.option method=trap

* supplies
* The run skips the operating point and starts from a supply ramp, because the divider's
* TSPC nodes have no DC solution at ff_cold.
.param swing=0.3 rsource=2k edge=20p
.param period1=285.7p period4=142.9p
Vdd1 vdd1 0 pwl(0 0 50p {vdd})
Vdd4 vdd4 0 pwl(0 0 50p {vdd})
Vdivider vdddiv 0 pwl(0 0 50p {vdd})

* drive like a ring node
* Both inputs swing down from vdd by the ring's swing, through the cell's output resistance.
Vp1 sp1 0 pulse({vdd} {vdd-swing} 100p {edge} {edge} {period1/2-edge} {period1})
Vn1 sn1 0 pulse({vdd-swing} {vdd} 100p {edge} {edge} {period1/2-edge} {period1})
Vp4 sp4 0 pulse({vdd} {vdd-swing} 100p {edge} {edge} {period4/2-edge} {period4})
Vn4 sn4 0 pulse({vdd-swing} {vdd} 100p {edge} {edge} {period4/2-edge} {period4})
Rp1 sp1 inp1 {rsource}
Rn1 sn1 inn1 {rsource}
Rp4 sp4 inp4 {rsource}
Rn4 sn4 inn4 {rsource}

* divider clock, 3.5 GHz
* Vclock measures the current into the divider's clock pin.
X1 inp1 inn1 out1 vdd1 0 cml2cmos scale=1
Vclock out1 clk 0
Xdivider clk 0 0 0 0 fdiv cnt_tap vdddiv 0 pdiv
Cfdiv fdiv 0 1f
Ctap cnt_tap 0 1f

* clkout, 7 GHz
X4 inp4 inn4 out4 vdd4 0 cml2cmos scale=4
Cload4 out4 0 20f

.control
tran 1p 6n 0 1p uic

* timing and power
let supply = v(vdd1)[length(v(vdd1)) - 1]
let mid = supply/2
let low20 = 0.2*supply
let high80 = 0.8*supply
meas tran s1_rise1 when v(out1)=$&mid rise=12
meas tran s1_rise2 when v(out1)=$&mid rise=16
meas tran s1_fall when v(out1)=$&mid fall=1 from=$&s1_rise1
meas tran s4_rise1 when v(out4)=$&mid rise=24
meas tran s4_rise2 when v(out4)=$&mid rise=32
meas tran s4_fall when v(out4)=$&mid fall=1 from=$&s4_rise1
let s1_period = (s1_rise2 - s1_rise1)/4
let s4_period = (s4_rise2 - s4_rise1)/8
let s1_before = s1_rise1 - s1_period/2
let s4_before = s4_rise1 - s4_period/2
meas tran s1_cross when v(inp1)=v(inn1) rise=1 from=$&s1_before
meas tran s4_cross when v(inp4)=v(inn4) rise=1 from=$&s4_before
meas tran s4_t20 when v(out4)=$&low20 rise=1 from=$&s4_before
meas tran s4_t80 when v(out4)=$&high80 rise=1 from=$&s4_t20
meas tran s1_current avg i(vdd1) from=$&s1_rise1 to=$&s1_rise2
meas tran s4_current avg i(vdd4) from=$&s4_rise1 to=$&s4_rise2
meas tran s1_low min v(out1) from=$&s1_rise1 to=$&s1_rise2
meas tran s1_high max v(out1) from=$&s1_rise1 to=$&s1_rise2
meas tran s4_low min v(out4) from=$&s4_rise1 to=$&s4_rise2
meas tran s4_high max v(out4) from=$&s4_rise1 to=$&s4_rise2
let scale1_freq_ghz = 1e-9/s1_period
let scale4_freq_ghz = 1e-9/s4_period
let scale1_duty_pct = 100*(s1_fall - s1_rise1)/s1_period
let scale4_duty_pct = 100*(s4_fall - s4_rise1)/s4_period
let scale1_delay_ps = 1e12*(s1_rise1 - s1_cross)
let scale4_delay_ps = 1e12*(s4_rise1 - s4_cross)
let scale1_power_uw = -1e6*supply*s1_current
let scale4_power_uw = -1e6*supply*s4_current
let scale1_swing_v = s1_high - s1_low
let scale4_swing_v = s4_high - s4_low
let scale4_rise_ps = 1e12*(s4_t80 - s4_t20)
echo scale1_freq_ghz = $&scale1_freq_ghz
echo scale1_duty_pct = $&scale1_duty_pct
echo scale1_delay_ps = $&scale1_delay_ps
echo scale1_power_uw = $&scale1_power_uw
echo scale1_swing_v = $&scale1_swing_v
echo scale4_freq_ghz = $&scale4_freq_ghz
echo scale4_duty_pct = $&scale4_duty_pct
echo scale4_delay_ps = $&scale4_delay_ps
echo scale4_power_uw = $&scale4_power_uw
echo scale4_swing_v = $&scale4_swing_v
echo scale4_rise_ps = $&scale4_rise_ps

* input and divider clock capacitance
* A least-squares fit of each pin's current to C dv/dt over the settled cycles.
linearize v(inp1) i(vp1) v(inp4) i(vp4) v(clk) i(vclock)
let settled = time gt 2n
let slope1 = deriv(v(inp1))
let slope4 = deriv(v(inp4))
let slopeclk = deriv(v(clk))
let current1 = -i(vp1)
let current4 = -i(vp4)
let currentclk = i(vclock)
let scale1_cin_ff = 1e15*mean(current1*slope1*settled)/mean(slope1*slope1*settled)
let scale4_cin_ff = 1e15*mean(current4*slope4*settled)/mean(slope4*slope4*settled)
let divider_clock_ff = 1e15*mean(currentclk*slopeclk*settled)/mean(slopeclk*slopeclk*settled)
echo scale1_cin_ff = $&scale1_cin_ff
echo scale4_cin_ff = $&scale4_cin_ff
echo divider_clock_ff = $&divider_clock_ff
.endc
.end
