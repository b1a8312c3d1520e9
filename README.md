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
phase-frequency detector, a current-steering pump whose dummy node is held at
vctrl by a unity-gain amplifier, and a passive second-order filter that drives
the replica bias.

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

Figures come from the schematic (no layout is drawn), from the CI run of
`signoff run signoff/hurtleclk.toml` on this commit, each bench at each corner.
Rows without a bench stand in `signoff/pending` with their reason.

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
| lock_typical, loop.locked (= 1) | missed (0) | | | loop bench, both runs |
| lock_corners, loop.locked (= 1) | missed (0) | see CI log | no figure | loop bench; ff_cold's settling run stops on a time step |
| static_phase_error (≤ 30 ps) | 550 ps | see CI log | no figure | loop bench, transistor run |
| power at 7.0 GHz (≤ 20 mW) | 4.45 mW | | | loop bench, transistor run |
| model_agreement (≤ 20 %) | pending | pending | pending | no loop model yet |
| logic and flow rows | pending | | | no RTL yet |

The oscillator bench also prints 2·f_ILFD/f_VCO with the injection off at vdd/2:
1.003, 1.000 and 0.994 for bands 0, 15 and 31 at tt (0.998 to 1.005 at the other
corners). The loop bench fits the 7.0 GHz band at each corner: band 26 with
Kvco = 19.75 GHz/V (Kvco/f = 2.82 /V) at tt, band 30 with 17.49 GHz/V at ss_hot
and band 20 with 18.63 GHz/V at ff_cold. The filter (R1 = 630 Ω, C1 = 215 pF,
C2 = 7.1 pF with 100 µA) was sized from the tt value for a 6.6 MHz crossover; the
linear view gives 6.8 MHz, 59° and 12.2 MHz of bandwidth at tt. This view is
not the model row, which waits for the loop model.

The loop is not yet locked on transistors at tt. The settling run locks, but in the
ten-cycle transistor run the feedback falls up to 700 ps behind after the first
cycle, so the static phase error of that run is not yet a settled figure. The
run starts the whole deck at the offset the settling run settled to, but the
transistor oscillator is still drifting by a few tenths of a percent as its
biases settle, and ten reference cycles show that drift rather than the static
offset. The settling run itself settles to −0.84 ps at tt and −2.9 ps at
ss_hot.

![Tuning curves at tt](doc/tuning_tt.png)

![Settling run at tt](doc/lock_tt.png)

The plots come from the osc and loop benches at tt (`python3 doc/plots.py` on
their run folders).

## Running

`signoff` is a tool the project needs: it is installed on the design machines
and runs the benches at every corner against the locked limits. Only its last
line SIGNOFF PASS means signed off; SIGNOFF OPEN means that every miss is listed
in `signoff/pending`.

Set-up and the main job (installs the Python packages, runs the tests, then
`signoff run signoff/hurtleclk.toml`):

    bash .ci/run

Tests alone:

    python3 -m pytest -q tests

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
