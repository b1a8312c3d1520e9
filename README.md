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

RESULTS_TABLE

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
