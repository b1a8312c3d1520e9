hurtleclk behavioural loop, 7.0 GHz, N = 28, 250 MHz reference

.param vdd=0.7 vmid=0.35 icp=100u
.func high(x) {0.5*(1 + tanh((x - vmid)/0.01))}

* supply and reference
Vdd vdd 0 {vdd}
Vref refsource 0 PULSE(0 {vdd} 3.99n 20p 20p 1.98n 4n)
Rref refsource ref 100
Cref ref 0 1f

* PFD flip-flops, master and slave each
* Each latch drives 1 fF through 2 kohm (2 ps) when open and keeps its own level when
* shut, so no node floats. The nodesets pick the idle state at the operating point.
Bupmaster 0 upmaster I = 0.5m*((1 - high(v(ref)))*(vdd*(1 - high(v(reset))) - v(upmaster))
+ + high(v(ref))*((1 - high(v(reset)))*vdd*high(v(upmaster)) - v(upmaster)))
Cupmaster upmaster 0 1f
Bup 0 up I = 0.5m*(high(v(ref))*((1 - high(v(reset)))*vdd*high(v(upmaster)) - v(up))
+ + (1 - high(v(ref)))*((1 - high(v(reset)))*vdd*high(v(up)) - v(up)))
Cup up 0 1f
Bdnmaster 0 dnmaster I = 0.5m*((1 - high(v(fdiv)))*(vdd*(1 - high(v(reset))) - v(dnmaster))
+ + high(v(fdiv))*((1 - high(v(reset)))*vdd*high(v(dnmaster)) - v(dnmaster)))
Cdnmaster dnmaster 0 1f
Bdn 0 dn I = 0.5m*(high(v(fdiv))*((1 - high(v(reset)))*vdd*high(v(dnmaster)) - v(dn))
+ + (1 - high(v(fdiv)))*((1 - high(v(reset)))*vdd*high(v(dn)) - v(dn)))
Cdn dn 0 1f
.nodeset v(up)=0 v(dn)=0 v(upmaster)={vdd} v(dnmaster)=0

* reset after 50 ps
Bboth both 0 V = vdd*high(v(up))*high(v(dn))
Treset both 0 reset 0 Z0=50 TD=50p
Rreset reset 0 50

* ideal pump
Bpump 0 vctrl I = icp*(high(v(up)) - high(v(dn)))

* filter from size_filter at 21 GHz/V, 100 uA, N = 28
* Kvco/f = 3 /V stands in until the oscillator bench measures the gain.
R1 vctrl zero 571.4
C1 zero 0 235.0p
C2 vctrl 0 7.833p

* preset to vmid until 3 ns
Vpreset preset 0 PWL(0 {vdd} 3n {vdd} 3.02n 0)
Vmid middle 0 {vmid}
Spreset vctrl middle preset 0 presetswitch
.model presetswitch sw vt=0.35 vh=0.05 ron=10 roff=1e12

* oscillator and dividers
* Linear fit of 21 GHz/V with f(vmid) = 6.93 GHz, 1 % below the channel. The phase
* puts the first fdiv edge 100 ps after the first ref edge at 4 ns.
Xoscillator vctrl fdiv vdd 0 vco_divider
Cfdiv fdiv 0 1f

* vco_divider_text('vco_divider', [(0.15, 2.73e9), (0.55, 11.13e9)], 28, 0.7, phase0=0.109)
.subckt vco_divider vctrl fdiv vdd vss latency=5e-10 phase0=0.109
* oscillator frequency in GHz
Bfrequency frequency vss V = pwl(v(vctrl,vss), -0.85, 2.73, 0.15, 2.73, 0.55, 11.13, 1.55, 11.13)

* divided phase in cycles
* The phase stays unwrapped: the integrator is linear, so trap integrates it exactly
* for a piecewise-linear input, and a thousand cycles in double precision keep 1e-13
* of a cycle. At the operating point a conductance holds it at phase0 instead.
Cphase phase vss 1n
Bphase vss phase I = time > 0 ? v(frequency)/28 : 1e-6*(phase0 - v(phase))

* edge train
Bedge edge vss V = v(vdd,vss)*0.5*(1 + tanh(70.6462934477*sin(6.283185307179586*v(phase))))

* divider latency
* A matched line driven from an ideal source delays the edges exactly. Edges due in
* the first latency after time 0 are not produced, since the line starts settled.
Tlatency edge vss delayed vss Z0=50 TD={latency}
Rterminate delayed vss 50

* output
Bout drive vss V = v(delayed,vss)
Rout drive fdiv 50
.ends vco_divider

.option method=trap

.control
save v(ref) v(fdiv) v(vctrl)
tran 1p 2002n 0 1p

* edge pairs, one a reference cycle
* The meas result is rounded to 7 digits, so each pair is measured as a difference
* rather than as two absolute times. A failed meas keeps the old value, so offset is
* first set to 1 s, which reads as lost lock.
let cycles = 500
let release = 3n
let errors = vector(cycles)
let levels = vector(cycles)
let worst = 0
let k = 0
while k lt cycles
  let edge = k + 1
  let offset = 1
  meas tran offset trig v(ref) val=0.35 rise=$&edge targ v(fdiv) val=0.35 rise=$&edge
  let error = offset*1e12
  let errors[k] = error
  let start = 4n*edge
  let stop = start + 4n
  meas tran level avg v(vctrl) from=$&start to=$&stop
  let levels[k] = level
  if abs(error) gt worst
    let worst = abs(error)
  end
  echo "cycle $&k $&error"
  let k = k + 1
end

* settling to within 2 ps of the final error
let final = mean(errors[cycles - 20, cycles - 1])
let spread = vecmax(errors[cycles - 20, cycles - 1]) - vecmin(errors[cycles - 20, cycles - 1])
let settled = cycles
let k = cycles - 1
while k ge 0
  if abs(errors[k] - final) gt 2
    break
  end
  let settled = k
  let k = k - 1
end
let settling = (4n*(settled + 1) - release)*1e9

* one fdiv edge per ref edge, and quiet over the last 20 cycles
let locked = (worst lt 2000) and (spread lt 2)

* vctrl overshoot, of the cycle average and of the waveform with its pump steps
let vfinal = mean(levels[cycles - 20, cycles - 1])
meas tran vpeak max v(vctrl) from=3n to=2002n
let swing = (vfinal - 0.35)*1e3
let overshoot = (vecmax(levels) - vfinal)*1e3
let overshoot_wave = (vpeak - vfinal)*1e3

echo "behavioural.settling_ns = $&settling"
echo "behavioural.static_phase_error_ps = $&final"
echo "behavioural.final_spread_ps = $&spread"
echo "behavioural.peak_error_ps = $&worst"
echo "behavioural.vctrl_shift_mv = $&swing"
echo "behavioural.vctrl_overshoot_mv = $&overshoot"
echo "behavioural.vctrl_overshoot_wave_mv = $&overshoot_wave"
echo "behavioural.locked = $&locked"
.endc

.end
