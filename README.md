# hurtleclk

hurtleclk is the fabric clock PLL of a switch ASIC's network-on-chip. It
multiplies a 250 MHz reference by N = 16 to 28 (even) to give 4.0 to 7.0 GHz in
500 MHz steps, on the ASAP7 low-threshold FinFETs (nmos_lvt, pmos_lvt) at
0.7 V ±5 % and −40 to 110 °C. Every analog block is a hand-written SPICE
subcircuit of transistors, resistors and capacitors in `circuits/`; the design
is pre-layout.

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

## Results

Figures come from the schematic (no layout is drawn), from `signoff run
signoff/hurtleclk.toml` in the CI run of commit a166425 on a clean clone, each
bench at each corner. Rows without a bench
stand in `signoff/pending` with their reason.

| row (limit) | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|
| range_low, osc.fmin_ghz (≤ 4.0 GHz) | 1.547 | 1.448 | 1.903 | osc bench |
| range_high, osc.fmax_ghz (≥ 7.0 GHz) | 11.89 | 9.71 | 14.81 | osc bench |
| band_overlap, osc.band_overlap_pct (≥ 5 %) | 135.9 | 111.1 | 149.0 | osc bench |
| divider_margin (≥ 10 %) | pending | pending | pending | no divider bench yet |
| bandwidth_low, model.bw_min_mhz (≥ 8 MHz) | 11.59 | 9.53 | 12.18 | model bench, linear view |
| bandwidth_high, model.bw_max_mhz (≤ 16 MHz) | 12.94 | 14.83 | 12.52 | model bench, linear view |
| phase_margin, model.pm_min_deg (≥ 55°) | 61.0 | 57.8 | 60.9 | model bench, linear view |
| lock_time, model.lock_time_us (≤ 3 µs) | 2.158 | 2.158 | 2.162 | model bench, logic around the model |
| jitter (≤ 5 ps, stretch 4 ps) | pending | pending | pending | no .noise or ISF runs yet |
| reference_spur (≤ −35 dBc) | pending | pending | pending | no pump bench yet |
| lock_typical, loop.locked (= 1) | 1 | | | loop bench, both runs |
| lock_corners, loop.locked (= 1) | 1 | 1 | 1 | loop bench, both runs |
| static_phase_error (≤ 30 ps) | 1.94 ps | 2.91 ps | 2.21 ps | loop bench, worse of the two runs |
| power at 7.0 GHz (≤ 20 mW) | 4.39 mW | | | loop bench, whole-deck run |
| model_agreement, loop.model_error_pct (≤ 20 %) | 1.62 | 4.05 | 1.90 | loop bench, model against the settling run |
| logic_bench, logic.failures (= 0) | 0 | | | logic bench, 28 cases |
| logic_calibration_failure, logic.cal_fail_flagged (= 1) | 1 | | | logic bench |
| logic_reset, logic.unknown_outputs (= 0) | 0 | | | reset test |
| flow rows | pending | | | no flow script yet |

The loop bench runs the specification's two runs at 7.0 GHz, N = 28. The
settling run (detector, pump, filter and biases as transistors, a behavioural
oscillator and dividers fitted to the oscillator bench at the same corner)
starts 100 ps from lock and runs 1 µs. Its step is fine only in short windows
around the reference's and the feedback's edges and the pump's pulse, which a
small Verilog-A element of the bench sets (compiled with openvaf), and coarse in
between. The whole transistor deck then runs ten reference cycles in lock and an
eleventh edge 20 ps early. Before it, a short probe of the whole deck finds the
control voltage where its own ring gives 7.0 GHz, since at its 2.8 ps steps the
whole deck runs about 0.35 % slower than the oscillator bench's fit. Its
detector is held off until the ring's period is steady, and the reference is
placed from the first feedback edge so that the run starts in lock, with that
edge on the reference edge. The whole deck runs beside the settling run rather
than after it, so it does not start at the settling run's offset (a few
picoseconds). The bench also measures the loop model's parameters afresh and
runs the model from the settling run's start, which gives the model agreement
row.

| loop bench figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, Kvco of the oscillator bench at 7.0 GHz (GHz/V) | 26, 19.75 | 30, 17.49 | 20, 18.63 |
| settling run: settled offset, drift over the last 20 cycles (ps) | −0.89, 0.003 | −2.89, 0.022 | +0.47, 0.000 |
| model against the settling run, largest difference (% of 100 ps) | 1.62 | 4.05 | 1.90 |
| whole deck: ring against the fit near 7.0 GHz | −0.38 % | −0.40 % | −0.29 % |
| whole deck: offsets of the ten cycles (ps) | −0.1 to +1.9 | −1.0 to −0.6 | −2.1 to +2.2 |
| whole deck: ring cycles per feedback cycle | 28 | 28 | 28 |
| whole deck: extra vctrl step for a 20 ps lead (mV) | +0.280 | +0.212 | +0.410 |
| whole deck: supply power (mW) | 4.39 | 3.23 | 6.22 |
| CPU seconds: settling run, probe, locked run | 269, 125, 599 | 318, 121, 542 | 296, 131, 553 |
| CPU seconds, whole bench | 1,416 | 1,393 | 1,384 |

The whole-deck figures come from 2.8 ps steps, at which the ring reads about
0.13 % slower than at 1 ps. The static phase error is judged without mismatch
and at the nominal pump current; both cases wait for the pump bench and the
loop's mismatch seeds.

The oscillator bench also prints 2·f_ILFD/f_VCO with the injection off at vdd/2
for bands 0, 15 and 31: 1.002, 1.000 and 0.997 at tt, 0.999, 0.993 and 0.992 at
ss_hot, 1.004, 1.004 and 1.003 at ff_cold. The two rings pull each other a
little even with the injection off, so these ratios hold to about ±0.002.

| model bench figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| tuning law: fitted bands, largest residual | 8, 15, 21, 28; 0.74 % | 11, 18, 24, 30; 1.45 % | 1, 8, 15, 23; 0.57 % |
| band left out of the fit, largest error | 18, 0.44 % | 21, 1.03 % | 11, 0.48 % |
| pump up, down at vdd/2 (µA); leakage (nA) | 101.5, 101.5; −0.56 | 84.3, 84.3; −0.32 | 126.0, 126.0; −0.92 |
| R1 (Ω), C1 (pF), C2 (pF) from the AC run | 630, 215.0, 7.12 | 724.5, 247.3, 8.19 | 535.5, 182.8, 6.06 |
| detector reset pulse, edges together / fdiv 50 ps late (ps) | 72.7 / 77.9 | 105.9 / 113.4 | 50.9 / 54.9 |
| replica bias −3 dB, vbn (MHz) | 434 | 334 | 557 |
| divider latency (ps) | 49.7 | 68.8 | 35.8 |
| ILFD ratio at the 7 GHz band, trim step | 0.996, 1.09 % | 0.991, 0.93 % | 1.003, 1.12 % |
| least bandwidth, at N | 11.59 MHz, 28 | 9.53 MHz, 28 | 12.18 MHz, 28 |
| largest bandwidth, at N | 12.94 MHz, 18 | 14.83 MHz, 16 | 12.52 MHz, 16 |
| least phase margin, at N | 61.0°, 16 | 57.8°, 16 | 60.9°, 16 |
| lock time, channels 0 to 6 (µs) | 2.03 to 2.16 | 2.03 to 2.16 | 2.03 to 2.16 |
| CPU seconds, whole bench | 355 | 347 | 370 |

The filter (R1 = 630 Ω, C1 = 215 pF, C2 = 7.1 pF at 100 µA) was sized from the
tt Kvco for a 6.6 MHz crossover. The ILFD's locking range in the model is the
plan's 10 % until the divider bench measures it. The logic bench ran its 28 cases and the reset test in about
40 CPU seconds, with every case passing. The oscillator bench took 414, 424 and
444 CPU seconds at tt, ss_hot and ff_cold, and the whole CI run took 23.0
minutes on 8 cores (the spec rows 18.5 minutes, the planted faults 2.8).

![Tuning curves at tt](doc/tuning_tt.png)

![Settling run at tt](doc/lock_tt.png)

The tuning plot comes from `make tuning` (every band at nine control voltages,
tt, outside CI), and the settling-run plot from the loop bench at tt of the CI
run above (`python3 doc/plots.py lock --loop FOLDER`).

## Logic

The logic in `rtl/` (SystemVerilog, clocked by the reference) starts the loop,
calibrates it and watches the lock. After power-up it trims the ILFD against the
locked count, searches the band against 8N counts of cnt_tap, releases the
loop and judges lock by the running sum of fdiv counts against the reference.
`doc/logic.rst` gives the sequence, the rules and the verification. Its ports
and registers are below.

| port | direction | function |
|---|---|---|
| ref_clk | in | 250 MHz reference, clocks the logic and the APB port |
| rst_n | in | reset, active low, asynchronous |
| fdiv | in | divider output, ref / N when locked |
| cnt_tap | in | f_out / 4, free running |
| psel, penable, pwrite, paddr[7:0], pwdata[31:0] | in | APB3 request |
| prdata[31:0], pready, pslverr | out | APB3 response, no wait states |
| irq | out | interrupt, active high |
| en | out | enables the bias, the replica bias and the ring |
| band[4:0] | out | oscillator and ILFD band |
| trim[3:0] | out | ILFD trim, two's complement, −8 to 7 |
| p[2:0] | out | divider setting, P = 8 + p |
| icp[1:0] | out | pump current, 50 + 25·k % |
| inj_en | out | ILFD injection |
| preset | out | holds vctrl at vdd/2 |
| div_rst | out | holds fdiv low |
| pfd_en | out | detector enable, changes on the falling edge of ref_clk |
| locked, cal_fail | out | status |

| address | register | fields |
|---|---|---|
| 0x00 | CTRL | [0] enable, [1] start (reads 0), [4:2] channel = N/2 − 8, [5] auto_relock, [7:6] icp (2 after reset) |
| 0x04 | STATUS | [3:0] state, [4] locked, [5] lock_lost (sticky, write 1 to clear), [6] cal_fail, [7] channel_error (sticky, write 1 to clear) |
| 0x08 | BAND | [4:0] value, [8] override, [9] force, [20:16] band in use (read only) |
| 0x0C | TRIM | [3:0] value, [8] override, [9] force, [19:16] trim in use (read only) |
| 0x10 | COUNT | [9:0] count of the last calibration window, [15:10] fdiv count of the last lock window, [23:16] window length (32), [31:24] settle cycles (2), read only |
| 0x14 | INT | [0] lock_lost enable (1 after reset), [1] cal_fail enable |

A CTRL write with a channel above 6 is refused: CTRL keeps its value, the access
ends with PSLVERR and STATUS.channel_error is set. An unmapped address ends
with PSLVERR and reads 0.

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
locking range is the plan's 10 % until the divider bench measures it. The
bench then gives bandwidth and phase margin from the linear view at every N on
the band that the logic's search picks, and the lock time of every channel from
reset through the RTL itself (cocotb on Icarus, with this corner's model).

## Running

`signoff` is a tool the project needs: it is installed on the design machines
and runs the benches at every corner against the locked limits. Only its last
line SIGNOFF PASS means signed off; SIGNOFF OPEN means that every miss is listed
in `signoff/pending`. ngspice and the ASAP7 kit under `$PDK_ROOT` come with the
machine as well.

Set-up, a virtual environment in `build/venv` with the Python packages:

    make setup

Test, pytest and then the main job, `signoff run signoff/hurtleclk.toml`:

    make test signoff

`bash .ci/run` runs both as CI does, after installing the system packages it needs.

One bench at one corner while designing: `make osc CORNER=tt`,
`make model CORNER=ff_cold`, `make loop CORNER=ss_hot`, the logic bench with
`make logic`, or a block deck with `make block B=pfd CORNER=tt`. Besides ngspice,
the benches need openvaf (the settling run's step element) and Icarus (the
logic bench and the model bench's lock time); cocotb comes with `make setup`.
`make wires` reruns every row with doubled wire loads.

## Layout of the repository

| folder | holds |
|---|---|
| circuits/ | one subcircuit a file |
| benches/ | the bench script (`hurtleclk_bench.py`), its modes and the block decks in `blocks/` |
| model/ | the loop model, its tuning law, the linear loop view and the measurements |
| rtl/ | the calibration and lock logic, one module a file |
| tb/ | the logic bench (cocotb around the loop model), the reset test and the lock-time run |
| tests/ | pytest, own inputs in `cases/`, planted faults in `faults/` |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review table, failure notes, plots and their generator |
