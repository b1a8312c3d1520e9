hurtleclk datasheet
===================

hurtleclk is a fabric clock PLL that multiplies a 250 MHz reference by N = 16
to 28 (even) to give 4.0 to 7.0 GHz in 500 MHz steps. It is designed at
transistor level on the ASAP7 low-threshold FinFETs at 0.7 V ±5 % and −40 to
110 °C, and it is pre-layout: every figure below comes from the schematic, the
loop model fitted to the schematic at the same corner, or the logic around that
model. Each figure names the run that made it.

Operating conditions
--------------------

The sign-off corners are those of the specification's limits. Resistors and
capacitors are ideal and carry the passive spread through ``rscale`` and
``cscale``, and every net carries a wire load of 0.15 fF times ``cscale``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - rscale, cscale
   * - tt
     - tt
     - 0.700 V
     - 25 °C
     - 1.00
   * - ss_hot
     - ss
     - 0.665 V
     - 110 °C
     - 1.15
   * - ff_cold
     - ff
     - 0.735 V
     - −40 °C
     - 0.85

Device models
-------------

Junction areas
~~~~~~~~~~~~~~

The kit's BSIM-CMG cards give a drain no junction capacitance unless the
instance has its source and drain areas and perimeters (``aseo``, ``adeo``,
``pseo``, ``pdeo``). Every device in ``circuits/`` carries them, written by
``benches/junctions.py`` from its fins and fingers by one rule, and a unit test
fails when a device differs from it. A device of ``nfin`` fins and ``nf``
fingers has ``nf + 1`` diffusion regions. The drain takes the inner ones,
``floor((nf + 1)/2)`` of them, and the source the rest, ``floor(nf/2) + 1``,
so an even ``nf`` puts both outer regions on the source. Each region is
``nfin`` fin pitches wide (27 nm, the cards' ``fpitch``) and one gate spacing
long (34 nm, the 54 nm gate pitch of the kit's standard-cell site less the
20 nm gate). Its perimeter is the whole outline, ``2·(W + 34 nm)``, because the
model takes the gate edges off itself (``fpitch·nfin·nf``). Areas and
perimeters are totals over the fingers of one device, and ``m`` copies them.
A 4-fin single-finger device gets 3.67e-15 m² and 284 nm on each side.

Mismatch
~~~~~~~~

Mismatch is a threshold offset on every device of the blocks where matching
matters, drawn from a normal law with

    σ(ΔVth) = 30 mV · √(20 nm / (L · fins)),  fins = nfin · nf · m,

with L the device's drawn length (21 nm where none is given). The draw is
written into a copy of the netlist as the BSIM-CMG instance parameter
``delvtrand`` by ``benches/mismatch.py``. In this build of the model a positive
``delvtrand`` lowers |Vth| of either device type (nmos_lvt, 4 fins, tt: Vth
290 mV at 0 and 260 mV at +30 mV; pmos_lvt −260 and −230 mV), so the drawn
offset enters with its sign reversed. Seeds are named: ``mc1`` and ``mc2``
run in CI, and ``mc3`` to ``mc5`` are added by the make targets that sweep
seeds. A named seed starts the same draw on every machine (its CRC-32), and the
devices are drawn in the order in which the subcircuit lists them.

Electrical characteristics
--------------------------

Every row of the specification at each corner, with its limit and margin. The
figures come from the CI run of commit 3cfeed9 (``signoff run`` on a clean
clone, schematic). The margin is the distance to the limit, as a
share of the limit. Power is a typical-corner row; the figures in parentheses
are the other corners, given for information.

.. list-table::
   :header-rows: 1

   * - Row (figure)
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - Least margin
     - Run
   * - range_low (osc.fmin_ghz)
     - ≤ 4.0 GHz
     - 1.545
     - 1.405
     - 1.962
     - 51 %
     - osc bench, schematic
   * - range_high (osc.fmax_ghz)
     - ≥ 7.0 GHz
     - 11.95
     - 9.654
     - 15.05
     - 38 %
     - osc bench, schematic
   * - band_overlap (osc.band_overlap_pct)
     - ≥ 5 %
     - 137.1
     - 115.3
     - 145.7
     - 2,206 %
     - osc bench, schematic
   * - divider_margin (divider.lock_margin_pct)
     - ≥ 10 %
     - 29.2
     - 33.3
     - 23.6
     - 136 %
     - divider bench, schematic, seeds mc1 and mc2
   * - bandwidth_low (model.bw_min_mhz)
     - ≥ 8 MHz
     - 11.42
     - 9.06
     - 11.61
     - 13 %
     - model bench, linear view of the fitted model
   * - bandwidth_high (model.bw_max_mhz)
     - ≤ 16 MHz
     - 12.80
     - 14.87
     - 12.34
     - 7 %
     - model bench, linear view of the fitted model
   * - phase_margin (model.pm_min_deg)
     - ≥ 55°
     - 61.5
     - 58.2
     - 61.4
     - 6 %
     - model bench, linear view of the fitted model
   * - lock_time (model.lock_time_us)
     - ≤ 3 µs
     - 2.158
     - 2.162
     - 2.158
     - 28 %
     - model bench, logic in Icarus around the fitted model
   * - jitter (model.jitter_rms_ps)
     - ≤ 5 ps (stretch 4 ps)
     - 3.37
     - 3.74
     - 2.81
     - 25 % (6 % to the stretch)
     - model bench, estimate from the ISF and .noise
   * - reference_spur (pump.ref_spur_dbc)
     - ≤ −35 dBc
     - −77.5
     - −73.1
     - −81.2
     - 38 dB
     - pump bench, schematic, with the osc gain of the same run
   * - lock_typical, lock_corners (loop.locked)
     - = 1
     - 1
     - 1
     - 1
     - met
     - loop bench, both settling runs and the whole deck
   * - static_phase_error (loop.static_phase_error_ps)
     - ≤ 30 ps
     - 4.70
     - 2.59
     - 5.34
     - 82 %
     - loop bench, worst of the seeded settling runs and the whole deck
   * - power (loop.power_mw)
     - ≤ 20 mW
     - 4.87
     - (3.60)
     - (6.85)
     - 76 %
     - loop bench, whole transistor deck in lock at 7.0 GHz
   * - model_agreement (loop.model_error_pct)
     - ≤ 20 %
     - 3.07
     - 1.15
     - 4.17
     - 79 %
     - loop bench, model against each seeded settling run
   * - logic_bench, logic_calibration_failure, logic_reset
     - 0, 1, 0
     - 0, 1, 0
     - 
     - 
     - met
     - logic bench (28 cocotb cases) and the Icarus reset test
   * - flow_setup, flow_hold, flow_routing
     - ≥ 0 ns, ≥ 0 ns, 0
     - not built
     - 
     - 
     - 
     - no flow script yet

Random jitter
-------------

ngspice has no periodic noise analysis and its devices are silent in a
transient, so random jitter is an estimate. The ring's impulse sensitivity
function comes from 20 charge kicks of ±1 fC on ph0 in one transient, each
read against an unkicked run, with kicks on ph1 and ph3 to confirm that the
stages share one function. Each device of a delay cell gets its thermal and
flicker noise from .noise at its terminal voltages at 24 phases of the cycle,
so the noise is counted as cyclostationary, and the tail's noise reaches the
output through the pair's source conductances. The pump, the detector's
reference path, the replica bias, the dividers and R1 get .noise at their
operating points. Every source is shaped by its closed-loop transfer from the
model at that corner (N = 28, 7.0 GHz, on the band the search picks) and
integrated from 100 kHz to 125 MHz. The table is from the model bench of the
CI run of commit 3cfeed9.

.. list-table::
   :header-rows: 1

   * - Source (rms ps, share of the power)
     - tt
     - ss_hot
     - ff_cold
   * - Replica bias, referred to vctrl
     - 2.66, 62.2 %
     - 2.80, 56.0 %
     - 2.34, 69.7 %
   * - Ring devices
     - 1.93, 32.7 %
     - 2.32, 38.7 %
     - 1.43, 25.9 %
   * - Filter R1
     - 0.73, 4.7 %
     - 0.83, 4.9 %
     - 0.57, 4.1 %
   * - Charge pump
     - 0.18, 0.3 %
     - 0.22, 0.4 %
     - 0.14, 0.2 %
   * - ILFD, its buffer and the retiming flop
     - 0.08
     - 0.10
     - 0.06
   * - Reference path to up
     - 0.06
     - 0.08
     - 0.04
   * - Rms sum
     - 3.37
     - 3.74
     - 2.81
   * - Ring L(1 MHz) free-running, figure of merit
     - −79.3, −151.2 dBc/Hz
     - −78.6, −152.0 dBc/Hz
     - −81.6, −152.1 dBc/Hz
   * - ISF Γrms, Γdc
     - 0.410, +0.025
     - 0.372, +0.006
     - 0.398, +0.020

.. image:: phase_noise_tt.png

The replica bias's term is the noise of its offset device, its diode and its
control transconductors after the 5 MΩ, 2 pF filter on the offset gate, which
keeps the bias reference's own noise out of the ring's current (see the
failure notes). The plot comes from the model bench at tt
(``python3 doc/plots.py phase_noise``).

Crossings
---------

Each block's shortest bench was run once, outside CI, at the crossings that
the specification's ranges allow beside the sign-off corners, by
``make crossings`` (``benches/crossings.py``, which writes
``doc/crossings.json``) on commit c5f1b50 with the schematic.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, rscale = cscale
   * - slow_cold
     - ss, 0.665 V, −40 °C, 1.00
   * - fast_hot_low
     - ff, 0.665 V, 110 °C, 1.00
   * - ss_passives_low
     - ss, 0.665 V, 110 °C, 0.85
   * - ff_passives_high
     - ff, 0.735 V, −40 °C, 1.15

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - slow_cold
     - fast_hot_low
     - ss_passives_low
     - ff_passives_high
   * - osc.fmin_ghz (≤ 4.0)
     - 1.260
     - 2.194
     - 1.984
     - 1.191
   * - osc.fmax_ghz (≥ 7.0)
     - 9.782
     - 12.84
     - 12.75
     - 10.60
   * - osc.band_overlap_pct (≥ 5)
     - 126.7
     - 96.3
     - 121.2
     - 154.2
   * - divider.lock_margin_pct (≥ 10)
     - 33.3
     - 35.2
     - 28.3
     - 23.6
   * - model.bw_min_mhz (≥ 8)
     - 9.35
     - 10.89
     - 12.84
     - 11.42
   * - model.bw_max_mhz (≤ 16)
     - 11.77
     - 11.83
     - 14.26
     - 12.68
   * - model.pm_min_deg (≥ 55)
     - 61.8
     - 61.9
     - 60.5
     - 60.6
   * - model.lock_time_us (≤ 3)
     - 2.158
     - 2.158
     - 2.158
     - 2.162
   * - model.jitter_rms_ps (≤ 5, stretch 4)
     - 3.10
     - 4.06
     - 4.32
     - 3.13
   * - pump.ref_spur_dbc (≤ −35)
     - no figure
     - −75.2
     - −67.5
     - −87.6

Every block works and meets its rows at every crossing but one. At slow_cold
the pump bench stops before its spur: the operating point of its mismatch
deck with both switches on does not converge (dynamic gmin, true gmin and
source stepping all fail at ss, 0.665 V, −40 °C), so that crossing has no spur
figure and stands in the pending list. The jitter estimate is over the 4 ps
stretch figure, which gates nothing, at fast_hot_low and ss_passives_low, and
within the 5 ps limit everywhere.
