Design failures
===============

Each note gives what failed, why, and what was changed.

Settling run stopped on a time step
-----------------------------------

The loop's settling run (transistor detector, pump, filter and biases with the
behavioural oscillator) stopped with "timestep too small" whenever the largest
step was above about 5 ps. A single kit inverter driven from a pulse source
stopped the same way at 10 to 25 ps. With trapezoidal integration the charge of
the BSIM-CMG gates rang on nodes driven through a resistor or held by a voltage
source, and Newton failed at the next breakpoint. The settling run uses Gear
integration with a limited step. That limit is now fine only around the
detector's events (see "Settling run's step grid" below).

Operating point of the settling run
-----------------------------------

The operating point of the settling run failed in source stepping on the
behavioural phase node. Giving that node its initial value with ``.ic``, next to
vctrl and the C1 node, lets it converge in gmin stepping.

Lock counted across a sign change
---------------------------------

The first lock check counted feedback edges between consecutive reference
edges. As the phase error swung from lagging to leading during settling, one
interval held two feedback edges and the next none, so a settled loop was called
unlocked. The count now uses windows centred on each reference edge.

Whole deck from initial conditions
----------------------------------

Starting the whole transistor deck with ``uic`` from the analog operating point
did not hold that point: the first step kicked vbp from 0.34 V to 0.93 V and the
bias collapsed, then needed tens of nanoseconds to start again. Starting from
zero with a supply ramp left the ring and the ILFD at their symmetric point for
several nanoseconds. The whole deck now finds a true operating point. Its analog
part is solved alone with vctrl held and given as node sets, the detector's
latches and the divider's flops get initial states, and a 1 GΩ shunt on every
node lets the TSPC dynamic nodes settle. Without the shunt the divider alone had
no operating point.

Analog operating point at ff_cold
---------------------------------

The analog operating point with vctrl held failed at ff_cold in every stepping
method with a 1 TΩ shunt. A 1 GΩ shunt converges.

Early feedback edge at start-up
-------------------------------

In the first CI run the detector's input chain made one falling edge while it
settled from its initial state, at 0.6 ns, and the bench took it for the first
feedback edge after release. The reference was then placed 9 ns early and tt was
judged unlocked. Edges before the release are now ignored.

Settling run at ff_cold
-----------------------

At ff_cold the settling run stopped with a vanishing time step, 45 ps after its
start while the detector still started from its initial state, and at 3.04 ns
once the detector had an enable. The log blamed node ref, but that is only the
first free node of the matrix: with ngspice's debug output every node of the
failed solution was NaN, and with another node listed first the log named that
one instead. Neither 2 fF on ref nor a 1 Ω source changed the failure.

The cause is the step against the regeneration of the detector's latches.
Started from a metastable point, a latch pair grew with a time constant of
3.0 ps at ff_cold, 4.0 ps at tt and 5.9 ps at ss_hot, and with Gear the Newton
matrix is singular at a step of 1.5 times that. The detector alone stopped at
steps of 4.5 ps at ff_cold, 7 ps at tt and 10 ps at ss_hot, and ran at 4, 5 and
8 ps. A deck of the detector alone at ff_cold with a 5 ps limit also stopped at
an ordinary rising reference edge with the detector enabled, so the margin is
short at every latch event of that corner, not only at the release. A tighter
charge tolerance added as many time points as a shorter step, at tt as well.

The settling run then took a step limit of 3.7 ps (1080 steps a reference
cycle) at the ff process and kept 5 ps elsewhere. The limit had to divide the
reference cycle: a plain 3.7 ps step slid against the reference by 0.3 ps a
cycle and made the settled offset ripple by 0.4 ps over 12 cycles. At ff_cold
the run then locked at +1.43 ps and cost 1,050 to 1,160 CPU seconds. The ff
limit stays as the fine step of the windows below, with half of it at the
edges.

Detector pulled the pump at start-up
------------------------------------

In the whole deck the detector's feedback chain leaves its initial state with a
falling fdivn edge at 0.60 ns. A 10 ns run at tt with the detector enabled from
the start shows dn rising at 0.63 ns and staying on until the first reference
edge, and vctrl falling from 0.3434 V to 0.2907 V by 8 ns, so the ring ran near
5.9 GHz when the reference started, and in the earlier CI run the ten cycles
showed the loop pulling in with up to 700 ps of offset. The detector now has an enable (pfd_en) that holds its
reset while low, so both pump outputs stay off and no edge is stored. The loop
decks hold it low until a quarter cycle before the first counted reference
edge. With the enable low the same start leaves vctrl at 0.3434 V.

Whole deck slow to start
------------------------

With vctrl steady the whole deck's ring ran 1.6 % slow at first and recovered
with a 4 ns time constant at ss_hot (6.87 to 7.00 GHz over about 40 ns), and
2.4 % slow at tt. The oscillator with its biases alone settled within 5 ns.
A 60 ns run at ss_hot showed the cause in the start, not in a block. The initial
conditions kicked ph0 and ph3 apart and left ph1 free, so in the operating point
ph1 sat at 0.662 V against its running mean of 0.497 V. The ILFD's injection
capacitor stored that charge, and once the ring ran its gate sat 106 mV below
vbn and Rinject drew about 1.8 µA out of vbn, 4 mV low, which recovered over
4 ns. The period's excess followed the vbn deficit at about 0.5 % a millivolt.
ph1 is now held at its DC value in the initial state, and the ring's period is
steady to 0.05 % over 2 ns from 4 ns on at tt and ss_hot.

Whole deck off the oscillator bench's fit
-----------------------------------------

The whole deck's ring runs slower than the oscillator bench's fit at the same
vctrl, by 0.27 % at tt and 0.39 % at ss_hot with 1 ps steps. The bench carries
a stand-in for the ILFD's injection input, not the ILFD itself, and no divider.
Started at the settling run's vctrl, the ten cycles then showed the loop
correcting a frequency error, not the static offset. The loop bench now probes
the whole deck's ring at the fitted vctrl and 2 mV above it and starts the
locked run where the ring gives 7.0 GHz. A single probe at 7 ns still left
0.05 % of error (the offsets ran from −1.8 to 8.1 ps over ten cycles at tt); two
probes of 11 ns leave about 0.01 %.

ILFD trim moved the wrong way
-----------------------------

The first trim switched control-load slices with tail slices. Below its
nominal width the control load moves f the wrong way, so at band 0 the code −8
ran 0.21 % above code 0 while −1 ran 0.67 % below it, and at band 31 the low
side reached only −4 %. Each trim unit is now two tail fins with one fin of
each load, diode and control, switched together. The trim deck at tt reads
steps of 1.25 % at band 0 and 0.93 % at band 31, a monotonic code range at band
31, and −9.7 to +8.9 % at band 0. Still open: the step differs between bands by
a third, an idle diode slice's shared source floats (0.42 to 0.55 V, moving
with history), and under drive the injector rectifies, so tail0 carries about
48 µA more with inj_en high than low.

Tuning law straight in the band code
------------------------------------

The model's first tuning law had the period linear in the band code at every
control voltage, as binary caps alone would give. Over the 32 bands at tt it
missed the oscillator bench by up to 7 %, and over the four bands fitted at
ss_hot by 5.3 %, with a band left out of the fit 4.5 % off. Kvco at N = 28,
ss_hot read 18.57 GHz/V against 17.28 measured at that point, so the least
bandwidth read 0.85 MHz high. The caps hang on their switches' on-resistance,
whose phase grows as the ring speeds up, so the law now has a term in the square
of the band code. The ss_hot fit's largest residual fell to 1.45 %, the left-out
band to 1.0 %, and Kvco at N = 28 to 17.40 GHz/V (model bench at ss_hot).

Trim check towards zero passed a pulled ILFD
--------------------------------------------

The trim check was first placed three codes towards zero, so that a 4-bit code
never wraps. The logic bench's case with the ILFD 15 % slow (tt parameter set,
channel 3) then passed calibration. Count A at trim 0 was a pulled count (152),
the trim search ended at +2, and the check at −1 read 151, within A ± 1. The
loop locked at 6.16 GHz for a 5.5 GHz channel. A pulled ILFD's count follows its
detuning, and a check back near trim 0 sits where A was counted. The check now
runs three codes further from zero, and back towards zero only where going
further would wrap (trim 5 to 7 and −6 to −7). The case then ends with cal_fail,
and so does the case 15 % fast; the ±5 % tracking cases still lock.

Settling run's step grid
------------------------

The 1 µs settling run took about 201,000 time points, and only about 2,000 of
them were shorter than the 5 ps limit, so the limit, not accuracy, set the
step and the run's cost (770 to 980 CPU seconds). A 20 ps limit stopped at the
first reference edge, and Gear at first order stopped at 5.1 ns. The 5 ps grid
was not accurate either: against a run at 1 ps around the edges, single cycles
were off by up to 2.7 ps at tt (1.0 ps at ss_hot, 2.0 ps at ff_cold), and
moving the detector's enable by 1.25 ps moved the settled offset from −0.96 to
−1.65 ps. A small Verilog-A element of the bench now bounds the step (its
``$bound_step``): 2.5 ps (1.85 ps at ff) from 25 ps before each rising
reference or feedback edge through the pump's pulse, 5 ps (3.7 ps at ff)
through the detector's other events, and 200 ps between them. Each window opens
on two breakpoints, so Gear is back at second order before the latches move,
and a breakpoint before each rising reference edge puts the same grid on every
edge. After the run every edge is checked against its step. Against the 1 ps
run single cycles are now within 0.25 ps, and the run takes 230 to 330 CPU
seconds. A release of the whole deck at 4 ns instead of 8 ns also passed the
steadiness check but moved its offsets to +7.4 ps, and was not kept.

Loop bench over its CPU budget
------------------------------

The loop bench's share of the CI budget is 1,000 CPU seconds a corner, with the
model's measurements inside it. Three changes were made and measured, each at
all three corners. The settling run's step windows above cut it from 770 to
980 CPU seconds to 230 to 330. One whole-deck probe sized from the fitted Kvco,
with a second only when the first misses the channel by 0.1 %, replaced two
(210 to 235 CPU seconds before, 80 to 145 after). The model's measurements and the probe run beside
the settling run. The bench still takes more than 1,000 CPU seconds: the
whole-deck locked run (54.5 ns of about 300 devices at 2.8 ps steps) alone takes
440 to 730 CPU seconds with the machine's load, the model's measurements about
250 to 330, and the band search and fit about 140. The CI run's figures are in
the review table (R10).

Loop bench's whole deck restarted from the operating point
----------------------------------------------------------

The whole deck's probe and its locked run each started from the analog
operating point, and the locked run spent 8 ns in start-up before the divider's
release. The ring was still slowing when the probe read it: at tt and 2.8 ps
steps it ran 7.0102 GHz at 1 ns, 7.0006 GHz at 10 ns and settled near
6.9990 GHz after 16 ns of the locked run, so the locked run's offsets grew by
about 0.5 ps a cycle (−0.6 to 4.5 ps). A run carried on from the probe's last
state showed the cause in the slow nodes. The ILFD's injection gate sat up to
5 mV above vbn and drew current into it through Rinject, and the idle band
plates of bits 3 and 4 (200 kΩ with 45 and 90 fF) still moved by about 60 mV
over the 21 ns after the probe (from −90 to −26 mV on one). Over that span the
ring lost another 1.4 MHz. A kick of 10 mV instead of 100 mV, and a kick of
20 mV with ph2, ph4, ph5 and the ILFD's inner nodes held at their DC, slowed
the ring by 8.5 and 9.5 MHz from 2 to 10 ns against 7.0 MHz (4.2 ps steps), and
a bleed of the idle plates to vss for the first 3 ns sped the ring to
7.48 GHz while it was on and left the same course after it.

The locked run now carries on from the probe's last state. Every analog node
starts where the probe ended and the filter at the new control voltage, with
the divider in reset and the detector idle, and the divider is released after
1 ns.
The course after the probe is the same as before, so its offsets read as they
did (−1.7 to 4.8 ps at tt and 2.8 ps) and the run is 47.5 ns instead of
54.5 ns. The whole deck now steps at 4.2 ps at tt and ss_hot, with its own
calibration of where the probe goes, 0.52 and 0.48 % below the oscillator
bench's fit. At ff_cold and 4.2 ps the run stopped at the third or fourth
falling reference edge on fdivn with a vanishing step, with trap, with
trtol=1 and with Gear, and at 5.6 ps the probe stopped on ref at 0.25 ns, so
ff_cold keeps 2.8 ps. The detector's input chains undershoot by 28 to 31 mV
at ff_cold and 2.8 ps, 25 to 27 mV at tt and 14 to 15 mV at ss_hot with
4.2 ps, and 50 to 54 mV at ff_cold with 4.2 ps. The offsets scatter about
their smooth course by up to 0.9 ps at tt and 0.3 ps at ss_hot with 4.2 ps,
against 0.2 and 0.1 ps with 2.8 ps, and by 1.3 ps at tt with 5.6 ps.

The fit for the behavioural oscillator takes five points over vdd/2 ± 30 mV
instead of nine over the control range, since the settling runs' vctrl stays
within 2 mV of the channel's. The model's tuning law then puts the channel
where the run's oscillator has it (0.3354 V at ss_hot against 0.3384 V from
the nine points), and the model error moved from 2.85, 2.51 and 4.16 % to
3.04, 1.15 and 4.19 % at tt, ss_hot and ff_cold. The band search runs bands
16, 24 and 31 together, then the two bands around the channel by a period
quadratic in the band code, then single steps, in two or three rounds of
four to six decks instead of five decks one after another.

With these the loop bench took 1,037, 1,074 and 1,390 CPU seconds at tt,
ss_hot and ff_cold on a machine shared with other runs, against 1,399 (tt, on
the same machine) and 1,344 and 1,392 (ss_hot and ff_cold, CI run of
a991f9f). The same settling run took 224 to 284 CPU seconds between runs, so
the time points say more: the locked run has 11,326 of them at tt and ss_hot
and 16,980 at ff_cold against 19,480, and the probe 2,636 at tt and ss_hot
against 3,944. The chain of runs one after another (band search, fit, probe
and locked run) is now about 490 CPU seconds at tt against about 860. The
settling runs (two of 224 to 311 CPU seconds) were not changed, so the bench
stays above 1,000 CPU seconds a corner.

CI over 30 minutes
------------------

The first CI run with the model and logic benches took 34.8 minutes. signoff
starts at most eight bench-corner jobs at once, in the order of the
configuration's rows, so the loop bench at ff_cold started 7.3 minutes late,
when the first model bench finished, and the planted faults ran for 6 minutes
after the last loop bench. Inside the loop bench the whole deck's locked run
(about 600 CPU seconds) waited for the settling run, whose settled offset
placed its reference. The model bench now runs two decks at a time, so it
finishes sooner and its rerun under a planted fault is shorter, and the loop
bench's whole deck (probe and locked run) runs beside the settling run and the
model's measurements. The locked run therefore starts with its first feedback edge on
the reference edge instead of at the settled offset, −0.89, −2.89 and +0.47 ps
at tt, ss_hot and ff_cold in that run, against a 30 ps limit. With the
whole deck beside the settling run, a second CI run had the loop bench at tt
and ss_hot done in 17 and 15 minutes, but the bench at ff_cold again started
7.5 minutes late (listing the loop bench first in the configuration does not
change the order). With the model bench at two decks a time, the loop bench at
ff_cold started 4.7 minutes in, the spec rows took 18.5 minutes and the faults
2.8, and the whole CI run 23.0 minutes.

CI over its CPU budget on a small machine
-----------------------------------------

CI may run on two cores and must finish there within 120 minutes, so the whole
``.ci/run`` is held to 140 CPU-minutes and 25 minutes on 8 cores. A clean-clone
run of commit a991f9f took 205 CPU-minutes and 36.0 minutes. The model bench
counts six times, once a corner for the rows and once more under the planted
pump fault, and its jitter runs go with it because the locked row reads
``model.jitter_rms_ps``. Four rounds of cuts were made and measured.

The first kept every figure. The block measurements moved into one module,
which left the model, pump and osc benches' decks at tt the same byte for byte.
The model bench's first tuning span, detector, trim and latency runs and its
device-noise decks were then cut to what their waves need, which left its rows
the same at all three corners (the trim runs' frequencies moved in the fourth
decimal) with about 7 % fewer time points.

The second changed how the two longest benches run. The loop bench's locked
run carries on from the probe's last state at 4.2 ps steps (2.8 ps at
ff_cold), its fit takes five points near vdd/2 and its band search starts from
three anchor bands. The divider bench's runs pause at each span's end, end a
lock once its phase is quiet and end each side of the staircase after its
first lost step, with the step capped at 10 ps. The loop bench fell from 1,399
to 1,037 CPU seconds at tt and the divider bench's simulated time by a third.

The third shortened runs whose tails the waves show to be settled. The settling
runs stop at 600 ns, where the slow tail leaves the last 20 cycles within
0.6 ps of a 900 ns run at ss_hot. Tuning points wait 1.5 ns after the kick,
which reads them at most 0.05 % high. The ISF runs step at 2 ps, which moved
the estimate by 0.05 %. The band search's later bands, the pump's gain points
and the loop's fit size their first span from frequencies already measured.

The CI run of commit 737c237 then took 162.1 CPU-minutes and 30.7 minutes, with
the spec rows 21.4 minutes and the faults 7.2. The rest sits in the loop bench
(its whole deck in lock 348 to 484 CPU seconds, its settling runs 193 to 230
each), the divider bench (522 to 662) and the model bench's six runs (380 to
455 each). The loop bench at ff_cold starts about nine minutes in and its
locked run at 2.8 ps is the last run of the spec rows.

The fourth found that the CPU seconds themselves grew with the load. signoff
starts eight bench jobs and each had its own pool, so by the pools' sizes ten
or more ngspice runs shared the eight cores for the first half of the spec rows
(787,000 involuntary context switches in the CI run of commit 5242444). Sixteen copies of a 20 ns
settling deck took 169 CPU seconds all at once and 141 eight at a time, and
finished sooner eight at a time; one copy alone took 5.9. Every ngspice run now
holds one of as many slots as the machine has CPUs (lock files in
``build/slots``), and the model bench runs three decks at a time, so its rerun
under the planted fault fills the machine. The runs were also cut where their
waves allow: the whole deck at ff_cold steps at 3.5 ps (the detector's input
chains undershoot by 38 mV against 30 mV at 2.8 ps and 50 mV at 4.2 ps, where
the run stopped), the settling runs stop at 500 ns, the band search's anchors
size their span for a 2.5 GHz ring, the ILFD, trim and latency runs and the
tuning decks' later points step and stop as their waves need, the ISF runs step
at 2.5 ps and pytest runs in four workers with the behavioural accuracy deck
at 2 ps. Two more cuts were tried and not taken: the whole deck at 4.9 ps at tt
ran through with 14 % fewer points, but its offsets scattered by about 1 ps
(3.2 then 1.9 ps in cycles 7 and 8), and settling runs without the fine
windows at the falling edges stopped at the reference's first falling edge
(3.0 ns) at all three corners. The CI run of commit b6b6907 then took 121.7 CPU-minutes and 20.6
minutes (spec rows 914 s, faults 241 s, 199,000 involuntary context switches).
Its figures moved only where named: static_phase_error at ss_hot from 1.93 to
2.59 ps (seed mc1's tail at 500 ns against 600 ns) and at ff_cold from 5.68 to
5.34 ps (the whole deck's probe now lands 0.002 % off the channel instead of
0.071 %, so its offsets ramp less), lock_time at ss_hot from 2.158 to 2.162 µs
(the ILFD run at 70 steps a period reads the ratio 0.04 % higher, and three
channels take one more lock-detect window), the jitter by 0.02 to 0.07 % (ISF
step) and the bandwidths and margins in the fifth digit (latency 0.1 ps
longer).

The next CI run, of commit cd8f8d7 with the same benches, gave the same figures
to the last digit but took 149.5 CPU-minutes and 27.0 minutes (spec rows
1,223 s, faults 314 s): the benches took 0 to 67 % more CPU seconds, the
loop bench at ff_cold 998 against 708. Afterwards the 20 ns settling deck alone
took 7.6 to 10.2 CPU seconds on the idle machine, against 5.9 seconds before
the first of the two runs, so the machine's own speed varies; the same deck
also took 10.4 seconds just before a run that met the budget, so one deck's
time does not predict a run's. Two more runs
took 134.4 CPU-minutes and 24.3 minutes (af56a51) and 131.5 and 22.3 (3cfeed9,
with the oscillator bench at two decks a time so that it ends sooner among the
first jobs), so one run in four missed the budget.

Divider and oscillator benches' steps
-------------------------------------

The divider bench took 664, 551 and 506 CPU seconds and the oscillator bench
305, 316 and 310 at tt, ss_hot and ff_cold in the CI run of commit 5242444. The
divider's range run at band 0, vlo holds about 67 divider cycles: 9 free, 5 to
lock, 8 steps up, 4 to relock and 6 down, at 3.5 cycles a step. Its step stays
at the 10 ps cap throughout, 8,623 points in 85 ns, 65 an injection cycle. With
a cap of 20 or 40 ps, with Gear at 20 ps, and with trap at 20 ps and itl4=50,
it stopped with 'timestep too small' at the ILFD's ring node; a 14 ps cap with
itl4=50 ran through at tt, but 13 ps had stopped at ff_cold before, so the cap
stays.

Ending a step once it plainly held lock cut the range runs' points by 6 % at
tt with every figure unchanged. At ss_hot, though, band 31, seed mc1, vhi read
its lower edge one step in: the pauses alone had moved the 0.08 step's last
drift from 0.0130 to 0.0137 cycles against a bound of 0.0130. A two-cycle free
wait moved the free frequency at ss_hot, vhi by up to 1.6 %. Both were
withdrawn. Starting each oscillator-bench point at the fourth crossing instead
of the fifth read fmax 0.1 to 0.25 % higher, from the start-up's residue, and
was not taken.

The oscillator bench now sizes band 31's first point from band 0 at vhi, which
halves that run's CPU with the same figures.

Divider's upper edge at ff_cold read from a Gear rerun
------------------------------------------------------

In the CI run of commit a991f9f the divider bench at ff_cold gave 29.2 %,
least at band 0, vlo, seed mc2. That range run had aborted in trap and been run
again with Gear, which read the +36 % step as lost (phase drifts 0.041 and
0.026 cycles). With the step capped at the oscillator bench's 10 ps the run no
longer aborts, and in trap the same step holds (drifts 0.038 and 0.018), so the
upper edge moved out one staircase step. The wider range makes the lower edge's
spare range a smaller share of it, and the figure is now 23.6 % at the same
band, end and seed, against a 10 % limit.

Jitter from the bias reference
------------------------------

The first jitter estimate (model bench, commit 0b38359) gave 20.78 ps at tt,
21.52 ps at ss_hot and 17.46 ps at ff_cold against the specification's 5 ps.
Of that, 98.5 to 99.2 % of the power was the replica bias term. The noise at
vbp at tt, 1 MHz, was 20.8 nV/√Hz and white from 1 to 10 MHz. The bias
reference chain gave about 89 % of its power (Nreference 8.9, the bias block's
Nout_rep 8.5, Npass 8.1, Rbot 8.0, Rtop 6.6 and Rset 5.3 nV/√Hz), and the vbp
diode and Noffset 4.7 and 4.5 nV/√Hz. Noffset copies the 10 µA reference 4.5
times into the diode that sets the ring's current, so the reference's
fractional noise, about 2e-7/√Hz, became the ring's fractional frequency
noise. The ring's own devices gave 1.9 ps. The plan's budget had no line for
the bias and gave the oscillator 0.6 ps on a figure of merit near −158 dBc/Hz.
The ring measured −152 dBc/Hz.

Attempts, each an estimate of the same bench with the circuit changed in a copy:

1. An RC of 200 kΩ and 2 pF on Noffset's gate gave 8.66 ps at tt for the
   replica term. With 4 and 8 times the current in the diode, Noffset and the
   transconductors it gave 6.3 and 5.79 ps, and the filter resistor's own
   noise then dominated (15.8 of 17.5 nV/√Hz at 1 MHz).
2. An RC of 20 kΩ and 40 pF with 16 times the current gave a replica term of
   1.99, 2.11 and 1.77 ps and totals of 2.83, 3.35 and 2.41 ps (tt, ss_hot,
   ff_cold), for about 0.5 mW more.
3. That filter broke start-up. The 40 pF gate charged from the 10 µA
   reference took microseconds, and with a start-up helper the gate was still
   13 mV low at 200 ns, which left vbp 10 mV high (about 12 % in f) and still
   moving at 3 µs, against the sequencer's 0.1 µs of power-up.
4. Sixteen times the current without a filter gave 19.64 ps.
5. A loop bandwidth 1.31 times wider, in the model alone, gave 18.27, 18.65
   and 15.51 ps, and put ff_cold's bandwidth over 16 MHz.

ILFD slow at the top of the control span
----------------------------------------

The first divider bench run (schematic, seeds mc1 and mc2) gave
divider.lock_margin_pct of 28.3 % at tt, 6.7 % at ss_hot and 22.4 % at
ff_cold, against the specification's 10 %. At ss_hot, band 13, seed mc2, the
free-running ILFD ran at 2·f_ILFD/f_VCO = 1.015 at vctrl = 0.15 V, 0.996 at
vdd/2 and 0.940 at vdd − 0.15 V, so the oscillator sat 0.7 to 1.8 % under the
locking range's upper edge at the top of the span. The ILFD's node swung about
as the ring's ph1 did (0.078 V against 0.073 V), so its bias was not the cause.
A sweep of the idle gate that stands in for the next stage's input showed the
cause: with no idle gate the ratio rose from 1.110 to 1.527 across the span,
with 256 fins from 1.060 to 1.146, with 384 fins it fell from 1.037 to 1.022,
and with the full 512 fins from 1.015 to 0.940. Its capacitance grows with vbn
faster than that of the devices it stands for. A larger fixed capacitor alone
steepened the slope, and moving the diode/control split flattened it only while
raising the ratio at vdd/2. The idle gate is now 288 fins with 10 fF of fixed
load (ratio 1.000, 0.993 and 0.968 at ss_hot, band 13), and the divider bench
gives 29.2 % at tt, 33.3 % at ss_hot and 23.6 % at ff_cold, with 2·f_ILFD/f_VCO
at vdd/2 between 0.985 and 1.034 at every measured band, corner and seed.

Filter on the replica bias's reference
--------------------------------------

The mend of the bias-reference jitter filters the gate of Noffset, the last
point before the ring's current, through 5 MΩ and 2 pF, and runs Noffset, the
vbp diode and the control transconductors at eight times their current. While
preset is high a CMOS switch shorts the resistor, so the capacitor charges
during power-up and calibration, and it keeps its level when preset falls
because no DC current flows in the resistor. The first tries to charge the
filter straight from the 10 µA reference diode left the gate 72 mV low at
100 ns with 2 pF and 9 mV low with 1 pF (tt): 10 µA slews about 41 ns a
picofarad and the diode's gm at ss_hot is about 50 µS. A helper diode fed from
a resistor sat 14.7 mV below ibias at ss_hot, and a separate diode on a ten
times copy had a static error of −2.9 mV at tt and −5.3 mV at ss_hot. The
filter is now driven by its own diode on a sixteen times copy of the
reference, 31 fins against the copy's 32, which sits −2.1, 0 and +1.4 mV from
ibias at ss_hot, tt and ff_cold, the same before and after release. Current
factors of 6 and 7 gave 4.16 and 4.00 ps at ss_hot, so 8 is the least that
passes the stretch row. An 8 MΩ, 1.5 pF filter moved the gate by −186 µV at
ss_hot through Noffset's gate leakage, so the filter took 5 MΩ and 2 pF.

The model bench's estimate is now 3.38 ps at tt, 3.74 ps at ss_hot and
2.81 ps at ff_cold, with the replica term 56 to 70 % of the power and the
ring's devices 26 to 39 %. The start-up deck (``benches/blocks/vco_startup.sp``,
en at 5 ns, preset released at 1.0 µs) moved the ring by −0.004, −0.003 and
+0.013 % across the release, with a switch injection of 1 to 7 µV and a
leakage shift of −52 to −116 µV at the gate. Its own check that the ring is
within 0.1 % of its settled frequency at 100 ns is missed at ss_hot, where it
is 0.45 % low. Half of that is the bias block's own settling (ibias 0.39 mV
low at 100 ns) and half the filter capacitor lagging it. The trim compares
the ILFD's free-running count with a count taken with the ILFD locked to the
ring, on one bias, so a common drift of that size moves both. The deck was
not run on the circuit before the filter, and the logic around a drifting
bias has not been simulated.

Pump mirror in weak inversion
-----------------------------

The bandwidth and margin rows were taken with the matched pump, but the loop
bench's seeded runs showed seed mc1 moving the pump's current at icp code 2 far
from nominal: 121.2 against 101.5 µA at tt, 97.2 against 84.3 µA at ss_hot and
156.5 against 126.0 µA at ff_cold. With the model bench taking the worst of the
nominal pump and seeds mc1 and mc2 (model bench, commit 340f73a, schematic),
bandwidth_high at ss_hot was 17.22 MHz from mc1 at N = 16, over the 16 MHz
limit, and the least margin 55.7°.

The operating point of the pump with the bias at the corner showed why. The
reference diode Nref and the code segments ran 16 fins at 100 nm, about 0.6 µA
a fin, at gm/Id of 19 to 27 /V (ss_hot to ff_cold), so a threshold sigma of
3.35 mV gave 6 to 9 % of current a device. Seed mc1 lowers Nseg1's threshold
by 7.9 mV (2.4 sigma) and raises the diode Npdiode's by 3.3 mV (3.1 sigma at 64
fins and 250 nm), which alone account for about +9 % and +5 % at tt.

The budget below takes each device's threshold sigma from 30 mV·√(20 nm / (L ·
fins)) and its current sigma as gm/Id times that, with gm/Id from the operating
point at ss_hot, tt, ff_cold and slow_cold. The segments carry half the current
each at code 2. The down current is the replica's up current copied through
Nrep_snk and Ndn_src, so its error against the up current is the sum of those
four devices.

.. csv-table::
   :header: "Device", "Before: fins, L, σVt, σI", "After: fins, L, σVt, σI"

   "Nref, Nbase, Nseg1 (each)", "16, 100 nm, 3.35 mV, 6.4 to 9.2 %", "96, 2 µm, 0.31 mV, 0.41 to 0.58 %"
   "Npdiode", "64, 250 nm, 1.06 mV, 1.4 to 2.2 %", "248, 1 µm, 0.27 mV, 0.35 to 0.56 %"
   "Nup_src, Nrep_src (each)", "320, 250 nm, 0.47 mV, 0.6 to 1.0 %", "1280, 1 µm, 0.12 mV, 0.15 to 0.25 %"
   "Nrep_snk, Ndn_src (each)", "320, 250 nm, 0.47 mV, 0.9 to 1.2 %", "unchanged"
   "up current, sum", "8.0 to 11.5 %", "0.63 to 0.94 %"
   "down against up, sum", "1.5 to 2.2 %", "1.2 to 1.8 %"

The mirror could not go to strong inversion. Nref at 1 µm with 16 fins sat at
gm/Id 9 to 12 but put icp_ref at 0.44 V, which took the bias's output device
out of saturation at ss_hot (0.22 V across it against a 0.27 V saturation
voltage) and dropped the pump to 76.7 µA there. At 2 µm with 96 fins gm/Id is 13
to 19 (moderate inversion), icp_ref sits at 0.346 V at ss_hot and 0.375 V at
slow_cold, and the bias output keeps 0.32 V against 0.27 V and 0.29 V against
0.19 V. The up source's mirror took four times the fins at four times the length,
so its Vov and the headroom at the top of the control range are as before; the
same mirror at 500 nm left mc1 at +3.0 to +4.8 %, against +1.9 to +2.9 % at 1
µm. The higher Vgs of Nref costs about 2 % of the bias's output current, which
the diode takes back by running 31 units against the source's 160. The sinks
stay at 320 fins and 250 nm, since a larger device would load vbn, the replica
amplifier's compensated node, and their 1.2 to 1.8 % only sets the up/down
match, which gives under 2 ps of static phase error.

The seeds' currents at code 2 and vdd/2, up and down, and the rows that the
model bench now takes as the worst of the three pumps, are these (model bench,
schematic, commit 340f73a before and ec9f943 after):

.. csv-table::
   :header: "Corner", "Nominal µA, up and down", "mc1", "mc2", "bw_min, bw_max MHz, pm_min °"

   "ss_hot before", "84.25, 84.30", "97.24, 95.72", "86.12, 86.82", "9.06, 17.22 (mc1), 55.7 (mc1)"
   "ss_hot after", "83.87, 83.92", "85.43, 84.24", "84.08, 85.17", "9.02, 14.98 (mc1), 58.1 (mc1)"
   "tt before", "101.46, 101.49", "121.22, 119.20", "104.28, 105.19", "11.42, 15.75 (mc1), 59.5 (mc1)"
   "tt after", "101.81, 101.84", "104.17, 102.58", "102.11, 103.64", "11.46, 13.10 (mc1), 61.3 (mc1)"
   "ff_cold before", "125.99, 126.02", "156.51, 153.61", "130.29, 131.57", "11.61, 15.91 (mc1), 60.0 (mc1)"
   "ff_cold after", "126.87, 126.90", "130.51, 128.23", "127.31, 129.57", "11.71, 12.73 (mc1), 61.3 (mc1)"

The pump bench (commit ec9f943) gives a reference spur 0.8 to 1.5 dB higher
than before, −72.3, −76.3 and −79.7 dBc at ss_hot, tt and ff_cold, and a
zero-charge lead that moved from −2.8 to −7.0 ps at ss_hot; the cause of
either was not looked into. The up/down mismatch is +1.40 to +1.74 % for mc1
and −1.29 to −1.78 % for mc2.

Pump's mismatch deck at slow_cold
---------------------------------

At slow_cold (ss, 0.665 V, −40 °C) the pump bench stopped in its mismatch deck:
the operating point with both switches on failed in gmin stepping, source
stepping and the transient start, while the one with the up switch alone
converged (91.21 µA). That deck holds the dummy node at vctrl with an ideal
source, since a switch held on would drain it. With the hold left out the same
state converged (net +3.1 nA, vbuf 0.3324 V against vctrl 0.3325 V). A transient
at slow_cold with the up switch on and the down switch turned on at 20 ns went
to the same node voltages as the up state alone (vbn 0.3271 V, replica
0.3326 V, net 0.00 µA at 400 ns) with the hold, and without it the buffer
brought vbuf back to 0.3324 V both from 0.025 V, where the down switch's other
half had drained it, and from 0.637 V, where the up switch's other half had
lifted it. The buffer has no second state there, and the failure was Newton's
with the buffer's pair fighting an ideal source.

The hold now goes through a 1 Ω noiseless resistor, and the mismatch deck
raises it to 1 TΩ before the state with both switches on, where neither switch
drains the dummy node. With the pump as it was, the shares at tt were the same
as with the ideal hold (nominal −0.026 %, mc1 +1.669 %, mc2 −0.875 %).

With the mended pump (``benches/crossings.py``, pump bench, commit ec9f943,
schematic) all four crossings run through. At slow_cold the pump gives 92.45 µA
up and 92.44 µA down at code 2 and vdd/2, an idle leakage of −1.80 nA at
vdd − 0.15 V, an up/down mismatch of +0.004 % (mc1 +1.58 %, mc2 −1.57 %), a
zero-charge lead of −5.7 ps and a reference spur of −75.4 dBc (−80.0 dBc at
code 0). The other crossings give −74.6 dBc at fast_hot_low, −66.4 dBc at
ss_passives_low and −85.7 dBc at ff_passives_high.

Replica filter noise
--------------------

The model bench on commit d374515 (schematic, tt) gave 3.37 ps of random
jitter, 2.66 ps of it from the replica bias, and the crossing runs of commit
c5f1b50 missed the 4 ps stretch figure at fast_hot_low (4.06 ps) and
ss_passives_low (4.32 ps). A .noise run of the bias, replica bias, ring and
divider at tt with vctrl at 0.344 V (``make block B=replica_noise``) put 97 %
of vbp's noise at 100 kHz and 67 % at 1 MHz on the 5 MΩ filter resistor, whose
noise the 2 pF cap only rolls off above 16 kHz. At 10 MHz vbp's noise was
2.27 nV/√Hz and white, the channel noise of the vbp diode (43 %) and of
Noffset (40 %), which no filter reaches.

Each candidate was read with the same deck at tt, in nV/√Hz on vbp:

.. csv-table::
   :header: "Candidate", "100 kHz", "1 MHz", "10 MHz", "Leading source at 1 MHz"

   "5 MΩ, 2 pF, as it was", 35.6, 4.35, 2.27, "filter resistor, 67 %"
   "the same, resistor noiseless", 5.59, 2.50, 2.24, "vbp diode, 44 %"
   "10 pF", 8.32, 2.58, 2.27, "vbp diode, 42 %"
   "20 pF", 5.52, 2.51, 2.24, "vbp diode, 44 %"
   "40 pF", 4.55, 2.49, 2.24, "vbp diode, 45 %"
   "10 pF, Noffset degenerated by 200 Ω", 5.50, 2.35, 2.14, "vbp diode, 52 %"
   "10 pF, Noffset half as wide", 6.53, 2.54, 2.16, "vbp diode, 43 %"
   "10 pF, 2.5 MΩ, vbp devices at 16 times (kept)", 10.6, 2.03, 1.59, "vbp diode, 34 %"

Degeneration gained only 0.5 dB, because the resistor's own noise replaces
much of what it takes from Noffset, and 200 Ω cost 72 mV of headroom.

The first attempt took the cap from 2 to 10 pF alone (commit 04629c5). Through
the old 8-fin bypass the gate was then 44 mV low 100 ns after enable at ss_hot,
so the filter's diode now gets a boost of three more copies while preset is
high, with an 8-fin NMOS and a 64-fin PMOS bypass (a 64-fin NMOS leaked 316 µV
through its gate, over the start-up deck's 200 µV check). The jitter bench gave
3.18 ps at tt but still 4.18 ps at ss_passives_low, and the same run with the
filter resistor noiseless gave 4.18 ps again: the rest of the replica term is
the white noise of the vbp diode and Noffset near the loop's bandwidth, where
the loop lifts a source at vctrl the most.

The second attempt, kept (commit c021b1f), runs the vbp diode, Noffset and both
control transconductors at 16 times the loads' current with Rrise and Rfall
halved. Every conductance at vbp doubles, so vbp and its gain from vctrl stay
(0.3411 V at vmid, tt) and the noise power referred to vctrl halves. The ring
and replica bias draw 3.42 mW at tt against 3.14 mW. The doubled offset doubles
the gate leakage through the filter resistor, which went to 2.5 MΩ, so the gate
sits 51 µV (tt) and 95 µV (ss_hot) below its diode with preset low. At 110 °C the
boost's off devices leak into the filter's diode and lift the gate by 0.18 mV,
which raised the ring at ss_hot by 0.03 to 0.44 % in the oscillator bench.

The start-up deck of the bias and the replica bias (``make block
B=replica_startup``, en at 5 ns, preset falling at 400 ns) reads the gate
0.74 mV low at 100 ns at ss_hot, as with 2 pF, while the bias block itself is
still 0.4 mV from its level. The step at the release grew from 4 to 6 µV to 40
to 75 µV over tt, ss_hot, ff_cold, slow_cold and ss_passives_low, from the
wider PMOS switch and the boost's switches together. The ring's start-up deck
at ss_hot (``vco_startup``, commit c021b1f) still misses its own 0.1 % check at
100 ns by the same 0.449 % as before. The loop bench at tt (commit 84f4cac)
locked with 2.74 ps of static phase error and 5.15 mW. Rerun on commit 2273962
the deck reads 0.449 % low again at ss_hot, with the bias block's vbp 0.30 mV
and the replica's reference diode 0.29 mV from their levels at 100 ns. The ring
is 0.064 % low at 120 ns and within 0.003 % from 150 ns. At tt and ff_cold the
check is met (−2e-12 % and +0.0022 %). The ss_hot miss stands in the pending
list.

The jitter bench (``make jitter``, schematic, commit c021b1f, an estimate from
the ISF and .noise) gives, in ps:

.. csv-table::
   :header: "Corner", "Before", "10 pF only", "Now", "Replica term", "Ring term"

   tt, 3.37, 3.18, 2.70, 1.73, 1.93
   ss_hot, 3.74, 3.59, 3.10, 1.85, 2.33
   ff_cold, 2.81, 2.52, 2.11, 1.43, 1.44
   slow_cold, 3.10, 2.89, 2.41, 1.62, 1.65
   fast_hot_low, 4.06, 3.86, 3.40, 1.88, 2.70
   ss_passives_low, 4.32, 4.18, 3.75, 1.90, 3.09
   ff_passives_high, 3.13, 2.90, 2.39, 1.56, 1.69

"Before" is the model bench on d374515 at tt, the CI run of 3cfeed9 at ss_hot
and ff_cold and the crossing runs of c5f1b50. The ring's devices are now the
larger term at every corner and crossing.

Pump bench's locked run with doubled wire loads
-----------------------------------------------

With 0.30 fF of wire on every net, the pump bench at ss_hot stopped in its
first locked run (lead −8 ps, icp code 2) with "timestep too small, trouble
with node ref" at 2.3385 ns, and so did the run at code 0. The wave up to the
stop shows ref flat at vdd through its 200 Ω source, 0.34 ns after its rising
edge, while up and dn still move by tens of microvolts after the reset pulse.
Once the step element lifts its 1 ps bound, the step doubles from 1 to 16 ps
and the next one fails. The same deck ran at 0.15, 0.29 and 0.295 fF and
stopped at every load from 0.30 to 0.60 fF, so the failure is numerical and
sits just at the doubled load.

Gear stopped at the same point, and trtol=1 or a step bound of 20 ps between
the windows only moved the stop to the next cycle. A reltol of 1e-4 carried the
ss_hot run through but lost the operating point at ff_cold, where the detector's
latches already need the 1 TΩ shunts. A charge tolerance of 1e-16 C (chgtol,
the default is 1e-14) keeps the step small while the detector's nodes move, and
the pump bench then ran at tt, ss_hot and ff_cold at 0.15 and 0.30 fF (commit
1c92c66, schematic). At 0.15 fF the spur moved from −76.27, −72.38 and
−79.72 dBc to −76.27, −72.38 and −79.76 dBc, and each run took 18 to 21 CPU
seconds as before.

Calibration counter timed at the channel's rate
-----------------------------------------------

The logic's flow first timed cnt_tap at 571 ps, f_out/4 at the 7.0 GHz
channel, and met it with 23.7 ps of setup slack at the slow Liberty corner. The
band search's trial bands run the ring faster than that: with the tuning laws
of the three parameter sets at vdd/2, channel 5 at ff_cold tries band 24 at
8.13 GHz (cnt_tap 2.03 GHz), and with the oscillator at 1.10 of its law the
fastest trial is 8.94 GHz (2.24 GHz). A count that misses setup on a trial can
steer the search wrong, so cnt_tap is now timed at 440 ps.

The plain saturating counter failed there by 81 ps at the slow corner, and no
setting of the flow helped (ABC's target period at 440 or 300 ps left it the
same, arithmetic swapping gained 26 ps). A free tally with a sticky overflow bit
took the saturation compare off the increment and left −13.4 ps, the carry
rippling through all ten bits. Splitting the tally into two halves, with the
carry into the high half taken from a flop set a count ahead, gave +40.2 ps at
the slow corner and +249.5 ps at the fast one, hold +24.5 and +17.5 ps and no
routing violation (``make flow``, commit 6c6254d). The count after every edge
is that of the plain counter, and the 28 logic cases give the same figures.

Calibration refused channels that the loop reaches
--------------------------------------------------

With the oscillator at 0.90 of its law at ss_hot, channel 6 ended in cal_fail.
The band search kept band 31, which counted 204 against a target of 224, and
the sequencer credited either end band with a fixed 15/256 of the target (13
counts here, 5.9 %), taken from the plan's 18 % of tuning a band. The
oscillator bench measures band 31 at ss_hot rising 35.6 % from vdd/2 to
vdd − 0.15 V, and the model locks that channel at vctrl = 0.37 V once the band
is kept. With the oscillator at 1.10 of its law at ff_cold, channel 0 counted
139 on band 0 against 128 and failed in the same way. The trim search failed
whenever it ended on an end code. With the ILFD 5 % below its ratio at ss_hot,
channel 3's search ended on 7 with the count there equal to A (158), and with
the ILFD 8 % above at ff_cold, channel 6's ended on −8 with the count at −7
still 287 against 284. The ILFD locks at both end codes. These counts were read
window by window from the logic around the model with the sequencer of commit
1172e9e, in a probe run outside the logic bench.

Each end band now has a reach of its own, three quarters of the least span that
``make osc`` measured at tt, ss_hot and ff_cold (ss_hot, schematic). Band 31
may count 53/256 of the target short and band 0 132/256 over. An end trim code
goes to the locked-ILFD check like any other. The four starts above now lock in
the model. The logic bench holds the last three as r12 cases, and channel 6 at
ss_hot with the oscillator at 0.80 of its law rather than 0.90, together with
the edges of the new reach and a channel out of every band's reach.

Locked raised on a loop off its channel
---------------------------------------

With the oscillator held off channel 6 from the release, at tt's parameter set,
the lock detector raised locked on loops 0.3 to 3 % off and held it for 64 to
544 reference cycles before lost. It judged lock by the fdiv count alone, with
a running sum of (count − 32) that had to stay within ±1 over two windows of
32 cycles, so any error below about 1.5 % passed and the windows' alignment let
3 % through. At 5 or 10 % off nothing was ever raised, and a start waited in
ACQUIRE with every flag low until the time-out.

Lock now also needs the phase window. The lock window circuit samples the
detector's up and down a fixed delay after its first edge in every cycle, and
locked waits for 32 consecutive cycles with both samples clear, which bounds
the frequency error to 0.070 % at the widest measured window (ss_hot). The
count stays as a coarse guard. An ACQUIRE time-out pulses lost and sets a
sticky flag, so a start that never locks is seen at once. In the logic bench
every railed case from 0.3 to 10 % either way, at all three parameter sets,
ends with flags set and never raises locked (``make logic``, commit 39260fe).

An honest lock flag moved the end of band 0's reach
----------------------------------------------------

With the phase window, r12_ss_hot_bottom_edge_inside locked 3.03 µs after
reset, against 3 µs. Its oscillator runs at 2.46 times its law, so that band 0
counts three inside the reach credited at three quarters of its span, 51 %
over the target. A run of the model alone from the same release (ss_hot's
parameter set, band 0, trim +1, vctrl preset to vdd/2), read cycle by cycle,
shows the loop pulling in for about 0.44 µs, overshooting to 2.7 % below the
channel at vctrl = 0.199 V, and then settling on the zero's tail of about
150 ns. Its phase error was −1.10 ns 0.6 µs after the release and −49 ps at
1.08 µs. The count detector had called this loop locked 0.66 µs after the
release, while it was still 1.0 % below the channel.

Band 0's credit is now two thirds of its span, 111/256 over the target. The
edge case then locks 2.89 µs after reset (credits of 124, 116, 108 and 100/256
gave 2.97, 2.92, 2.87 and 2.84 µs). The same model run at the new edge pulls in
within 0.28 µs, overshoots as far and settles on the same tail, so the gain is
the shorter pull-in. ``tb/reach.py`` still locks all 28
starts at each corner, the slowest 2.774 µs after reset. Band 31 keeps three
quarters, since its edge case locks at 2.75 µs and the rows' slowest start
(channel 6 at ss_hot, oscillator at 0.80) lies on band 31 at 2.774 µs.

Lock window's delay read short in an event train
------------------------------------------------

A first measurement of the window ran its events 0.3 ns apart in one transient.
At ss_hot the delay chain of kit HB cells gave 158.0 ps after rest, 155.6 ps
with events 1 ns apart and 151.5 ps with 0.3 ns between them, because the
floating middle nodes of the cells' stacks had not returned to rest. A train
therefore read the window 3 to 6 ps narrow. Each event now runs alone from the
operating point, which is nearest the loop's 4 ns cycle. A check with events
4 ns apart stopped with a vanishing time step under trap and Gear, so the
remaining difference of 1 to 2 ps at ss_hot is not measured.

At ff_cold the operating point of the window failed with 1 GΩ and 1 TΩ shunts,
even from a printed solution, on the same floating stack nodes. The window's
rest state is now given by .ic, in its measurement and in the loop bench's
whole deck.

Band override ignored after a trim search
-----------------------------------------

With BAND.override set and TRIM.override clear, the sequencer trimmed the ILFD
and then ran the band search anyway, because the trim check always went on to
it. The override band was used only when the trim was overridden too. The trim
check now releases the loop on the override band. No case had depended on the
old path, and the slow-acquisition cases of the logic bench rely on the new one.
