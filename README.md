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
signoff/hurtleclk.toml` in CI, each bench at each corner. Rows without a bench
stand in `signoff/pending` with their reason.

| row (limit) | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|
| range_low, osc.fmin_ghz (≤ 4.0 GHz) | 1.547 | 1.448 | 1.903 | osc bench |
| range_high, osc.fmax_ghz (≥ 7.0 GHz) | 11.89 | 9.71 | 14.81 | osc bench |
| band_overlap, osc.band_overlap_pct (≥ 5 %) | 135.9 | 111.1 | 149.0 | osc bench |
| divider_margin (≥ 10 %) | pending | pending | pending | no divider bench yet |
| bandwidth_low, bandwidth_high (8 to 16 MHz) | pending | pending | pending | no loop model yet |
| phase_margin (≥ 55°) | pending | pending | pending | no loop model yet |
| lock_time (≤ 3 µs) | pending | pending | pending | no loop model or logic yet |
| jitter (≤ 5 ps, stretch 4 ps) | pending | pending | pending | no .noise or ISF runs yet |
| reference_spur (≤ −35 dBc) | pending | pending | pending | no pump bench yet |
| lock_typical, loop.locked (= 1) | 1 | | | loop bench, both runs |
| lock_corners, loop.locked (= 1) | 1 | 1 | 1 | loop bench, both runs |
| static_phase_error (≤ 30 ps) | 1.84 ps | 2.99 ps | 2.20 ps | loop bench, worse of the two runs |
| power at 7.0 GHz (≤ 20 mW) | 4.39 mW | | | loop bench, whole-deck run |
| model_agreement (≤ 20 %) | pending | pending | pending | no loop model yet |
| logic and flow rows | pending | | | no RTL yet |

The loop bench runs the specification's two runs at 7.0 GHz, N = 28. The
settling run (detector, pump, filter and biases as transistors, a behavioural
oscillator and dividers fitted to the oscillator bench at the same corner)
starts 100 ps from lock and runs 1 µs. The whole transistor deck then runs ten
reference cycles in lock and an eleventh edge 20 ps early. Before it, two short
probes of the whole deck find the control voltage where its own ring gives
7.0 GHz, since at its 2.8 ps steps the whole deck runs 0.29 to 0.39 % slower
than the oscillator bench's fit. Its detector is held off until the ring's period is steady, and
the reference is placed from the first feedback edge so that the run starts at
the settled offset.

| loop bench figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, Kvco of the oscillator bench at 7.0 GHz (GHz/V) | 26, 19.75 | 30, 17.49 | 20, 18.63 |
| settling run: settled offset, drift over the last 20 cycles (ps) | −0.96, 0.002 | −2.96, 0.024 | +1.43, 0.000 |
| whole deck: ring against the fit at the fitted vctrl | −0.38 % | −0.39 % | −0.29 % |
| whole deck: offsets of the ten cycles (ps) | −1.1 to +1.8 | −3.9 to −1.0 | +0.3 to +2.2 |
| whole deck: ring cycles per feedback cycle | 28 | 28 | 28 |
| whole deck: extra vctrl step for a 20 ps lead (mV) | +0.289 | +0.213 | +0.380 |
| whole deck: supply power (mW) | 4.39 | 3.23 | 6.22 |
| CPU seconds, whole bench | 1,605 | 1,515 | 1,882 |

The whole-deck figures come from 2.8 ps steps, at which the ring reads about
0.13 % slower than at 1 ps. The static phase error is judged without mismatch
and at the nominal pump current; both cases wait for the pump bench and the
loop's mismatch seeds.

The oscillator bench also prints 2·f_ILFD/f_VCO with the injection off at vdd/2
for bands 0, 15 and 31: 1.003, 1.001 and 0.995 at tt, 0.998, 0.991 and 0.991 at
ss_hot, 1.005, 1.005 and 1.002 at ff_cold. It took about 650 CPU seconds a
corner, and the whole CI run 30 minutes on 8 cores. The filter (R1 = 630 Ω, C1 = 215 pF, C2 = 7.1 pF with
100 µA) was sized from the tt Kvco for a 6.6 MHz crossover; the linear view gives
6.8 MHz, 59° and 12.2 MHz of bandwidth at tt. This view is not the model row,
which waits for the loop model.

![Tuning curves at tt](doc/tuning_tt.png)

![Settling run at tt](doc/lock_tt.png)

The plots come from the osc and loop benches at tt (`make plots` on their run
folders). The tuning plot comes from an earlier osc run; the oscillator's
circuits have not changed since.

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
`make loop CORNER=ss_hot`, or a block deck with `make block B=pfd CORNER=tt`.
`make wires` reruns every row with doubled wire loads.

## Layout of the repository

| folder | holds |
|---|---|
| circuits/ | one subcircuit a file |
| benches/ | the bench script (`hurtleclk_bench.py`), its modes and the block decks in `blocks/` |
| model/ | measurements and the linear loop view |
| tests/ | pytest, own inputs in `cases/`, planted faults in `faults/` |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review table, failure notes, plots and their generator |
