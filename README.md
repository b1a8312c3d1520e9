# hurtleclk

hurtleclk is the fabric clock PLL of a switch ASIC's network-on-chip. It
multiplies a 250 MHz reference by N = 16 to 28 (even) to give 4.0 to 7.0 GHz in
500 MHz steps, on the ASAP7 low-threshold FinFETs (nmos_lvt, pmos_lvt) at
0.7 V ±5 % and −40 to 110 °C. It comes in two parts: the analog core
`hurtleclk` in `circuits/hurtleclk.sp`, where every block is a hand-written
SPICE subcircuit of transistors, resistors and capacitors, and the logic
`hurtleclk_ctrl` in `rtl/`, which starts, calibrates and watches the loop. The
design is pre-layout.

The oscillator is a three-stage replica-biased differential ring with a 5-bit
bank of switched load capacitors. It runs at the output frequency. The first
divider is an injection-locked ring of half-width copies of the oscillator's
cells on the same bias and band code, so its free-running frequency tracks half
the oscillator's. A TSPC divider by P = 8 to 14 follows, then a tri-state NAND
phase-frequency detector, whose enable holds both pump outputs off until the
loop is released, a current-steering pump whose dummy node is held at vctrl by a
unity-gain amplifier, and a passive second-order filter that drives the replica
bias.

```
 ref ──► refbuf ──► PFD ──up/dn──► CP ──► LF ──vctrl──► replica bias ──vbn,vbp──┐
                     ▲                                                           ▼
                     │                                        3-stage ring VCO, band[4:0]
                     │                                           │ ph1          │ ph0/ph3
              fdiv   │                                           ▼              ▼
                     └── TSPC ÷P ◄── CML-to-CMOS ◄── ILFD ÷2          CML-to-CMOS ──► clkout (20 fF)
                  cnt_tap ◄── TSPC ÷2 ◄──┘       (trim[3:0], inj_en)
```

## Integration

The logic is SystemVerilog clocked by the reference. After power-up it trims
the ILFD against the locked count, searches the band against 8N counts of
cnt_tap, releases the loop and judges lock by a phase window (the detector's
up and down sampled a fixed delay after each cycle's first edge must stay clear
for 32 cycles), with the running sum of fdiv counts against the reference as a
coarse guard. The calibration and lock logic's description gives the
sequence, the rules and the verification, and the datasheet gives every port
and register in full.

These ports face the rest of the chip:

| port | part | direction | function |
|---|---|---|---|
| ref | core | in | 250 MHz reference, CMOS levels |
| ref_clk | logic | in | the same reference, clocks the logic and the APB port |
| rst_n | logic | in | reset, active low, asynchronous |
| psel, penable, pwrite, paddr[7:0], pwdata[31:0] | logic | in | APB3 request |
| prdata[31:0], pready, pslverr | logic | out | APB3 response, no wait states |
| irq | logic | out | interrupt, active high |
| locked, cal_fail | logic | out | status |
| clkout | core | out | 4.0 to 7.0 GHz, rail to rail into 20 fF |
| vdd, vss | core | supply | 0.7 V ±5 % |

The logic and the core meet through ports of the same names on both sides:

| port | direction | function |
|---|---|---|
| fdiv | core to logic | divider output, at the reference frequency in lock |
| cnt_tap | core to logic | f_out / 4, free running |
| win_up, win_dn | core to logic | lock window, set when fdiv lags (leads) the reference beyond the window |
| en | logic to core | enables the bias, the replica bias and the ring |
| band[4:0] | logic to core | oscillator and ILFD band |
| trim[3:0] | logic to core | ILFD trim, two's complement, −8 to 7 |
| p[2:0] | logic to core | divider setting, P = 8 + p |
| icp[1:0] | logic to core | pump current, 50 + 25·k % |
| inj_en | logic to core | ILFD injection |
| preset | logic to core | holds vctrl at vdd/2 |
| div_rst | logic to core | holds fdiv low |
| pfd_en | logic to core | detector enable, changes on the falling edge of ref_clk |

To start the PLL, write CTRL with enable, start and the channel. The logic
trims the divider, searches the band, releases the loop and sets locked.

| address | register | fields |
|---|---|---|
| 0x00 | CTRL | [0] enable, [1] start (reads 0), [4:2] channel = N/2 − 8, [5] auto_relock, [7:6] icp (2 after reset) |
| 0x04 | STATUS | [3:0] state, [4] locked, [5] lock_lost (sticky, write 1 to clear), [6] cal_fail, [7] channel_error (sticky, write 1 to clear), [8] acquire_timeout (sticky, write 1 to clear), [9] window_clean (live) |
| 0x08 | BAND | [4:0] value, [8] override, [9] force, [20:16] band in use (read only) |
| 0x0C | TRIM | [3:0] value, [8] override, [9] force, [19:16] trim in use (read only) |
| 0x10 | COUNT | [9:0] count of the last calibration window, [15:10] fdiv count of the last lock window, [23:16] window length (32), [31:24] settle cycles (2), read only |
| 0x14 | INT | [0] lock_lost enable (1 after reset), [1] cal_fail enable |

A CTRL write with a channel above 6 is refused: CTRL keeps its value, the access
ends with PSLVERR and STATUS.channel_error is set. An unmapped address ends
with PSLVERR and reads 0.

## Results

Figures come from the schematic (no analog layout is drawn), from the CI run
of commit 130c56d on a clean clone, except rows that name a later run; the
flow rows come from the logic's routed layout. The datasheet gives every row with its margin, power by block,
every row again with doubled wire loads, the jitter by source, the crossings,
the mismatch law, the junction-area rule and an area estimate from the
netlists. Rows without a bench stand in `signoff/pending` with their reason.

| row (limit) | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|
| range_low, osc.fmin_ghz (≤ 4.0 GHz) | 1.546 | 1.409 | 1.963 | osc bench |
| range_high, osc.fmax_ghz (≥ 7.0 GHz) | 11.98 | 9.657 | 15.10 | osc bench |
| band_overlap, osc.band_overlap_pct (≥ 5 %) | 137.4 | 114.8 | 146.4 | osc bench |
| divider_margin, divider.lock_margin_pct (≥ 10 %) | 29.2 | 33.3 | 23.6 | divider bench, seeds mc1 and mc2 |
| bandwidth_low, closed-loop −3 dB, model.bw_min_mhz (≥ 8 MHz) | 11.35 | 9.01 | 11.53 | model bench, linear view, worst of the nominal pump and seeds mc1 and mc2 |
| bandwidth_high, closed-loop −3 dB, model.bw_max_mhz (≤ 16 MHz) | 12.89 | 14.94 | 12.42 | model bench, linear view, worst of the nominal pump and seeds mc1 and mc2 |
| phase_margin, model.pm_min_deg (≥ 55°) | 62.0 | 58.1 | 62.4 | model bench, linear view, worst of the nominal pump and seeds mc1 and mc2 |
| lock_time, model.lock_time_us (≤ 3 µs) | 2.218 | 2.346 | 2.170 | model bench, logic around the model (`make model`, commit 39260fe) |
| jitter, model.jitter_rms_ps (≤ 5 ps, stretch 4 ps) | 2.69 | 3.10 | 2.09 | model bench, estimate from the ISF and .noise |
| reference_spur, pump.ref_spur_dbc (≤ −35 dBc) | −76.3 | −72.4 | −79.8 | pump bench with the osc gain |
| lock_typical, loop.locked (= 1) | 1 | | | loop bench, both runs |
| lock_corners, loop.locked (= 1) | 1 | 1 | 1 | loop bench, both runs |
| static_phase_error, loop.static_phase_error_ps (≤ 30 ps) | 2.67 ps | 6.55 ps | 2.41 ps | loop bench, worst of the seeded settling runs and the whole deck |
| power at 7.0 GHz, loop.power_mw (≤ 20 mW) | 5.15 mW | | | loop bench, whole-deck run |
| model_agreement, loop.model_error_pct (≤ 20 %) | 1.89 | 4.16 | 1.99 | loop bench, model against each settling run |
| logic_bench, logic.failures (= 0) | 0 | | | logic bench, 71 cases (`make logic`, commit 39260fe) |
| logic_calibration_failure, logic.cal_fail_flagged (= 1) | 1 | | | logic bench |
| logic_reset, logic.unknown_outputs (= 0) | 0 | | | reset test |
| flow_setup, flow.setup_slack_ns (≥ 0 ns) | 0.0609 | | | flow bench, worst of the slow and fast Liberty corners, 5 % derate (`make flow`, commit 39260fe) |
| flow_hold, flow.hold_slack_ns (≥ 0 ns) | 0.0191 | | | flow bench, as above |
| flow_routing, flow.route_violations (= 0) | 0 | | | flow bench, after detailed routing, as above |
| calibration_reach, model.reach_failures (= 0) | 0 | 0 | 0 | model bench, logic around the model, every channel with the oscillator at 0.80 and 1.10 of its law (`make model`, commit 39260fe) |
| trim_reach, model.trim_reach_failures (= 0) | 0 | 0 | 0 | model bench, as above, with the ILFD's ratio 5 % either side |

With every net's wire load doubled to 0.30 fF (`make wires`, commit 130c56d)
every row with a figure is still met; the datasheet gives each figure and the
change of its margin.

The loop bench runs the specification's two runs at 7.0 GHz, N = 28. The
settling runs (detector, pump, filter and biases as transistors, a behavioural
oscillator and dividers fitted to the oscillator at the same corner) start
100 ps from lock and run 500 ns, one with threshold seed mc1 on every device of
the detector and the pump at icp code 2, one with seed mc2 at code 1 (75 %).
Each is compared with the model given that seed's pump currents and reset
pulse. The whole transistor deck runs ten reference cycles in lock and an
eleventh edge 20 ps early. It carries on from the last state of a short probe
that finds where its own ring gives 7.0 GHz.

`make divider-sweep` at tt on commit 737c237 (every band, seeds mc1 to mc5,
outside CI, 11,901 CPU seconds) found the locking range of all 160 cases, with
a least margin of 23.6 % (band 10, vlo, mc5, lower edge) and 2 f_ILFD/f_VCO
from 0.988 to 1.008 at vdd/2; `doc/divider_sweep_tt.txt` holds every case.

![Tuning curves at tt](doc/tuning_tt.png)

![Phase noise by source at tt](doc/phase_noise_tt.png)

![Settling run at tt](doc/lock_tt.png)

![Routed logic](doc/routed_logic.png)

The tuning plot comes from `make tuning` (every band at nine control voltages,
tt, outside CI), the phase-noise plot from the model bench at tt, the
settling-run plot from the loop bench at tt (`python3 doc/plots.py lock
--loop FOLDER`) and the routed logic from `make flow-plot` after `make flow`.

## Running and testing

`signoff` is a tool the project needs: it is installed on the design machines
and runs the benches at every corner against the locked limits. Only its last
line SIGNOFF PASS means signed off; SIGNOFF OPEN means that every miss is listed
in `signoff/pending`. ngspice and the ASAP7 kit under `$PDK_ROOT` come with the
machine as well.

Set-up, a virtual environment in `build/venv` with the Python packages:

    make setup

Test, pytest and then the main job, `signoff run signoff/hurtleclk.toml`:

    make test signoff

`bash .ci/run` runs both as CI does, after installing the system packages it
needs. Its last recorded run, of commit 64c268f, took 19.6 minutes and 89.2
CPU-minutes and ended SIGNOFF PASS. Earlier runs and where the CPU goes are in
the CI history (CI run time and CPU).

One bench at one corner while designing: `make osc CORNER=tt`,
`make model CORNER=ff_cold`, `make jitter CORNER=tt`, `make loop CORNER=ss_hot`,
`make divider`, `make pump`, the logic bench with
`make logic`, or a block deck with `make block B=pfd CORNER=tt`. Besides ngspice,
the benches need openvaf (the settling run's step element) and Icarus (the
logic bench and the model bench's lock time); cocotb comes with `make setup`.
The flow bench needs OpenROAD, Yosys and ORFS under `FLOW_HOME`.
`make flow` runs the logic through the kit's ORFS flow into `build/flow` and
`make flow-plot` draws it. `make signoff` keeps its values in
`build/signoff_base`, and `make wires` then reruns every row with doubled wire
loads and writes `doc/wires.rst` from both runs (`make wires-base` gives the base
run alone). `make crossings` runs the
osc, divider, pump and model benches at the four crossings outside the sign-off
corners, and `make divider-sweep CORNER=tt WORKERS=8` runs every band and
seeds mc1 to mc5 (or those named in `SEEDS`). A wrong block, corner, mode, seed
or bench name, or a missing `PDK_ROOT`, is answered with one line that names
the choices.

| bench | what it runs | CPU seconds a corner (tt, ss_hot, ff_cold), CI run of commit 130c56d |
|---|---|---|
| osc | every band at 0.15 V, vdd/2 and vdd − 0.15 V, and 25 mV either side of vdd/2 | 38, 38, 44 |
| divider | ILFD locking range at both span ends of bands 0, 31 and the end channels' bands, seeds mc1 and mc2 | 80, 83, 61 |
| model | block measurements (the ILFD's locking range and the seeds' pump currents among them), linear view over N, lock time and the 28 reach starts through the RTL; then the jitter estimate | 51, 48, 56 (11 of the 51 at tt for the jitter estimate); the reach starts, added later, took 10 to 11 CPU seconds a corner in `make model` on commit 77fe113 |
| pump | detector, pump and filter at the zero-charge lead, ripple and sidebands | 22, 21, 24 |
| loop | two seeded settling runs and the whole deck, with the supply split by block | 78, 79, 92 |
| logic | 71 cocotb cases around the model and the reset test, once | about 15 (70 for the 71 cases, `make logic` on commit 39260fe) |
| flow | the logic through the stock ORFS asap7 flow, once | 467 |

The locked row of the jitter reads `model.jitter_rms_ps`, so the sign-off
model bench runs the jitter bench's estimate after its own rows on the same
parameters; `make jitter` runs the jitter bench alone.

The five planted faults rerun the model bench with a slip in the pump's
mirror, the pump bench with its faulty buffer, the logic bench with a lock
detector that judges each window alone and again with one that confirms lock
after a single clean cycle, and the flow bench with the cnt_tap period written
in ns, and each is caught.

## Loop model

The loop model in `model/pll.py` steps the loop one reference cycle at a time.
The oscillator's phase is integrated over the tuning law f(v, band) behind the
replica bias's pole, the ILFD divides it by 2 while it is inside its locking
range and beats at Adler's rate outside it, the divider counts P ILFD edges with
its latency, and the detector's two latches drive the pump's up and down
currents with their leakage for the reset pulse. Between events the pump current
is constant, so R1, C1 and C2 are updated exactly. The tuning law
(`model/tuning.py`) writes the period as a polynomial in vctrl whose
coefficients are quadratic in the band code: binary caps make the period linear
in the code, and the switches' on-resistance adds a small square term.

The model bench measures every parameter at its own corner, in the same run:
tuning of four bands at five control voltages (and a fifth band left out to check
the law), the pump's currents and leakage at vdd/2, R1, C1 and C2 from an AC run
of the filter, the detector's reset pulse, the replica bias's −3 dB point, the
divider's latency, and the ILFD's free-running ratio and trim step. The ILFD's
locking range comes from the divider bench's staircase, run on the nominal ILFD
on the 7.0 GHz channel's band at vdd/2 and at the trim the logic sets there. Its
lower and upper edges are kept apart, as fractions of the free-running
frequency, and half the range's width sets the linear view's ILFD pole. The
bench then gives bandwidth and phase margin from the linear view at every N on
the band that the logic's search picks, each the worst of the nominal pump and
the pump drawn with seeds mc1 and mc2 as the loop bench draws it, and the lock time of every channel from
reset through the RTL itself (cocotb on Icarus, with this corner's model).

## Layout of the repository

| folder | holds |
|---|---|
| circuits/ | one subcircuit a file |
| benches/ | the bench script (`hurtleclk_bench.py`), its modes, the block measurements they share in one module a measured block (`ring.py`, `band_search.py`, `loop_filter.py`, `pump_currents.py`, `detector.py`, `lock_window.py`, `replica.py`, `latency.py`, `ilfd.py`, `trim.py`, `ilfd_range.py` and `loop_parameters.py`, with the deck pieces they share in `decks.py`), the block decks in `blocks/` and the area estimate (`area.py`) |
| model/ | the loop model, its tuning law, the linear loop view and the measurements |
| rtl/ | the calibration and lock logic, one module a file |
| flow/ | the logic's ORFS configuration, its SDC and the flow bench |
| tb/ | the logic bench (cocotb around the loop model), the reset test and the lock-time run |
| tests/ | pytest, own inputs in `cases/`, planted faults in `faults/` |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | the datasheet, the calibration and lock logic's description, the design review table, the failure notes, the CI history, plots and their generator |
