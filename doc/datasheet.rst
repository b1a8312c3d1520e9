hurtleclk datasheet
===================

hurtleclk is a fabric clock PLL that multiplies a 250 MHz reference by N = 16
to 28 (even) to give 4.0 to 7.0 GHz in 500 MHz steps. It is designed at
transistor level on the ASAP7 low-threshold FinFETs at 0.7 V ±5 % and −40 to
110 °C, and it is pre-layout: every figure below comes from the schematic, the
loop model fitted to the schematic at the same corner, or the logic around that
model. Each figure names the run that made it.

Features
--------

* 4.0 to 7.0 GHz in 500 MHz steps from a 250 MHz reference, N = 16 to 28
  (even), one 3-bit channel register.
* Three-stage replica-biased differential ring oscillator at the output
  frequency, with a 5-bit bank of switched load capacitors (32 bands).
* Injection-locked ring divider by 2 built from half-width copies of the
  oscillator's cells on the same bias and band code, so its free-running
  frequency tracks half the oscillator's over bands, supply and temperature,
  with a 4-bit trim for what remains.
* TSPC divider by P = 8 to 14, tri-state NAND phase-frequency detector with an
  enable, current-steering charge pump with a unity-gain dummy hold, passive
  second-order filter.
* Self-calibration from reset: divider trim, band search against a count of
  f_out/4, release and lock detection on a phase window, in about 2.2 µs.
* CML-to-CMOS output buffer for 20 fF, 0.7 V ±5 %, −40 to 110 °C.
* APB3 register port in the reference's clock domain, with an interrupt on
  loss of lock or failed calibration.

Block diagram
-------------

::

   ref ──► refbuf ──► PFD ──up/dn──► CP ──► LF ──vctrl──► replica bias ──vbn,vbp──┐
                       ▲                                                           ▼
                       │                                        3-stage ring VCO, band[4:0]
                       │                                           │ ph1          │ ph0/ph3
                fdiv   │                                           ▼              ▼
                       └── TSPC ÷P ◄── CML-to-CMOS ◄── ILFD ÷2          CML-to-CMOS ──► clkout (20 fF)
                    cnt_tap ◄── TSPC ÷2 ◄──┘       (trim[3:0], inj_en)

   PFD up/dn ──► lock window (kit-cell delay, two flops) ──► win_up, win_dn

   ref_clk, fdiv, cnt_tap, win_up, win_dn ──► hurtleclk_ctrl (sequencer, counter, lock detect, APB3 registers)
                                  └──► en, band, trim, p, icp, inj_en, preset, div_rst, pfd_en

The analog core is the subcircuit ``hurtleclk`` (``circuits/hurtleclk.sp``).
The logic ``hurtleclk_ctrl`` runs on the reference and drives every control
of the core. They meet only through the ports below, so the core's controls
are static CMOS levels except ``div_rst`` and ``pfd_en``, which the logic
changes on a reference edge. ``win_up`` and ``win_dn`` change a little after
the detector's first edge of every cycle and reach the logic through a
synchroniser.

Ports of the analog core
------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Direction
     - Function
   * - ref
     - in
     - 250 MHz reference, CMOS levels
   * - clkout
     - out
     - output clock, 4.0 to 7.0 GHz, rail to rail into 20 fF
   * - fdiv
     - out
     - divider output, ref frequency in lock, to the logic
   * - cnt_tap
     - out
     - f_out/4, free running, to the logic's counter
   * - win_up, win_dn
     - out
     - lock window: the detector's up (down) sampled a fixed delay after its
       first edge, set when fdiv lags (leads) beyond the window
   * - en
     - in
     - enables the bias, the replica bias and the ring
   * - band[4:0]
     - in
     - oscillator and ILFD band, binary
   * - trim[3:0]
     - in
     - ILFD trim, two's complement, −8 to 7
   * - p[2:0]
     - in
     - divider setting, P = 8 + p
   * - icp[1:0]
     - in
     - pump current, 50 + 25·k % of 100 µA
   * - inj_en
     - in
     - ILFD injection (the injector's DC current flows either way)
   * - preset
     - in
     - holds vctrl at vdd/2
   * - div_rst
     - in
     - holds fdiv low
   * - pfd_en
     - in
     - detector enable, both pump outputs off while low
   * - vdd, vss
     - supply
     - 0.7 V ±5 %

Ports of the logic
------------------

.. list-table::
   :header-rows: 1
   :widths: 34 10 56

   * - Port
     - Direction
     - Function
   * - ref_clk
     - in
     - 250 MHz reference, clocks the logic and the APB port
   * - rst_n
     - in
     - reset, active low, asynchronous
   * - fdiv, cnt_tap, win_up, win_dn
     - in
     - from the analog core
   * - psel, penable, pwrite, paddr[7:0], pwdata[31:0]
     - in
     - APB3 request
   * - prdata[31:0], pready, pslverr
     - out
     - APB3 response, no wait states
   * - irq
     - out
     - interrupt, active high
   * - en, band[4:0], trim[3:0], p[2:0], icp[1:0], inj_en, preset, div_rst, pfd_en
     - out
     - to the analog core's ports of the same names
   * - locked, cal_fail
     - out
     - status

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 10 12 78

   * - Address
     - Register
     - Fields
   * - 0x00
     - CTRL
     - [0] enable, [1] start (reads 0), [4:2] channel = N/2 − 8, [5]
       auto_relock, [7:6] icp (2 after reset)
   * - 0x04
     - STATUS
     - [3:0] state, [4] locked, [5] lock_lost (sticky, write 1 to clear), [6]
       cal_fail, [7] channel_error (sticky, write 1 to clear), [8]
       acquire_timeout (sticky, write 1 to clear), [9] window_clean (live)
   * - 0x08
     - BAND
     - [4:0] value, [8] override, [9] force, [20:16] band in use (read only)
   * - 0x0C
     - TRIM
     - [3:0] value, [8] override, [9] force, [19:16] trim in use (read only)
   * - 0x10
     - COUNT
     - [9:0] count of the last calibration window, [15:10] fdiv count of the
       last lock window, [23:16] window length (32), [31:24] settle cycles
       (2), read only
   * - 0x14
     - INT
     - [0] lock_lost enable (1 after reset), [1] cal_fail enable

To start the PLL, write CTRL with enable, start and the channel. The logic
trims the divider, searches the band, releases the loop and sets locked. A
CTRL write with a channel above 6 is refused: CTRL keeps its value, the access
ends with PSLVERR and STATUS.channel_error is set. An unmapped address ends
with PSLVERR and reads 0. The sequence and its rules are in the calibration
and lock logic's description, section "Start-up sequence".

Lock detection
--------------

Locked rises only after 32 consecutive reference cycles in which both window
bits are clear, and after the fdiv count has stayed within ±1 of the
reference's over two windows of 32 cycles. A loop off its channel by Δf/f
drifts Δf/f × 4 ns a cycle through the window, so locked cannot rise while the
error exceeds (W_up + W_down)/(32 × 4 ns), 0.070 % at the widest window
below. Four dirty cycles in a row, two slips of the count or a silent fdiv
raise lost. If ACQUIRE sees no lock within 2.30 µs, the logic pulses lost,
sets STATUS.acquire_timeout and recalibrates (auto_relock) or holds, and the
second time-out of a start ends in cal_fail, so no start ends with every flag
low.

The window's delay and edges come from the model bench's transistor runs of
the detector and the window together, one event at a time, bisected to 1 ps
(schematic; ``make model`` at tt and ff_cold on commit 39260fe, and at ss_hot
``benches/make_cases.py`` on commit c35e45a, which runs the same measurement on
the same circuits):

.. list-table::
   :header-rows: 1

   * - Corner
     - Delay from the first edge
     - W_up (fdiv late)
     - W_down (fdiv early)
   * - tt
     - 106.6 ps
     - 36.5 ps
     - 35.5 ps
   * - ss_hot
     - 147.6 ps
     - 45.5 ps
     - 43.5 ps
   * - ff_cold
     - 80.1 ps
     - 31.5 ps
     - 30.5 ps

The narrowest edge lies more than ten times the rms jitter estimate beyond
the static phase error at every corner. In the loop bench's whole transistor
deck (``make loop`` at tt on commit 4759bd7, at ss_hot and ff_cold on commit
77121aa) both bits read clear on all eleven counted cycles at every corner,
and the reference edge that comes 20 ps early does not show, since the lag it
makes (20.4, 15.1 and 20.8 ps) lies inside W_up.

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

Electrical characteristics
--------------------------

Every row of the specification at each corner, with its limit and margin. The
figures come from the CI run of commit 130c56d (``signoff run`` on a clean
clone, schematic), except where a row names a later run of its own. The margin is the distance to the limit, as a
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
     - 1.546
     - 1.409
     - 1.963
     - 51 %
     - osc bench, schematic
   * - range_high (osc.fmax_ghz)
     - ≥ 7.0 GHz
     - 11.98
     - 9.657
     - 15.10
     - 38 %
     - osc bench, schematic
   * - band_overlap (osc.band_overlap_pct)
     - ≥ 5 %
     - 137.4
     - 114.8
     - 146.4
     - 2,196 %
     - osc bench, schematic
   * - divider_margin (divider.lock_margin_pct)
     - ≥ 10 %
     - 29.2
     - 33.3
     - 23.6
     - 136 %
     - divider bench, schematic, seeds mc1 and mc2
   * - bandwidth_low, closed-loop −3 dB (model.bw_min_mhz)
     - ≥ 8 MHz
     - 11.35
     - 9.01
     - 11.53
     - 13 %
     - model bench, linear view of the fitted model, worst of the nominal pump and seeds mc1 and mc2
   * - bandwidth_high, closed-loop −3 dB (model.bw_max_mhz)
     - ≤ 16 MHz
     - 12.89
     - 14.94
     - 12.42
     - 7 %
     - model bench, linear view of the fitted model, worst of the nominal pump and seeds mc1 and mc2
   * - phase_margin (model.pm_min_deg)
     - ≥ 55°
     - 62.0
     - 58.1
     - 62.4
     - 6 %
     - model bench, linear view of the fitted model, worst of the nominal pump and seeds mc1 and mc2
   * - lock_time (model.lock_time_us)
     - ≤ 3 µs
     - 2.218
     - 2.346
     - 2.170
     - 22 %
     - model bench, logic in Icarus around the fitted model (``make model``
       at each corner on commit 39260fe)
   * - jitter (model.jitter_rms_ps)
     - ≤ 5 ps (stretch 4 ps)
     - 2.69
     - 3.10
     - 2.09
     - 38 % (22 % to the stretch)
     - model bench, estimate from the ISF and .noise
   * - reference_spur (pump.ref_spur_dbc)
     - ≤ −35 dBc
     - −76.3
     - −72.4
     - −79.8
     - 37 dB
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
     - 2.67
     - 6.55
     - 2.41
     - 78 %
     - loop bench, worst of the seeded settling runs and the whole deck
   * - power (loop.power_mw)
     - ≤ 20 mW
     - 5.15
     - (3.82)
     - (7.24)
     - 74 %
     - loop bench, whole transistor deck in lock at 7.0 GHz
   * - model_agreement (loop.model_error_pct)
     - ≤ 20 %
     - 1.89
     - 4.16
     - 1.99
     - 79 %
     - loop bench, model against each seeded settling run
   * - logic_bench, logic_calibration_failure, logic_reset
     - 0, 1, 0
     - 0, 1, 0
     - 
     - 
     - met
     - logic bench (71 cocotb cases, ``make logic`` on commit 39260fe) and
       the Icarus reset test
   * - flow_setup, flow_hold (flow.setup_slack_ns, flow.hold_slack_ns)
     - ≥ 0 ns
     - 0.0609, 0.0191 ns
     - 
     - 
     - met
     - flow bench, the logic routed by the kit's stock ORFS flow, worst of the
       slow and fast Liberty corners with a 5 % derate (``make flow`` on
       commit 39260fe)
   * - flow_routing (flow.route_violations)
     - = 0
     - 0
     - 
     - 
     - met
     - flow bench, after detailed routing
   * - calibration_reach (model.reach_failures)
     - = 0
     - 0
     - 0
     - 0
     - met
     - model bench, logic around the model, ``make model`` at each corner on
       commit 39260fe
   * - trim_reach (model.trim_reach_failures)
     - = 0
     - 0
     - 0
     - 0
     - met
     - as above

The rows calibration_reach and trim_reach ask that every channel lock from
reset within 3 µs with the oscillator at 0.80 and 1.10 of its fitted law and
with the ILFD's free-running ratio 5 % either side of its measured value. The
model bench runs those 28 starts at each corner with the RTL around the model
at that corner's parameters. Every one locks, the slowest 2.774 µs after reset
(ss_hot, channel 6, oscillator at 0.80 of its law on band 31, ``tb/reach.py``
on the parameter set of ss_hot, commit 39260fe). The logic credits band 31 with
three quarters and band 0 with two thirds of the span that the oscillator bench
measures at ss_hot, where it is least, and sends an end trim code to its
locked-ILFD check. The slowest release-to-lock of each corner and case is in
the description of the calibration and lock logic.

The bandwidth and margin rows take the pump's currents measured on the nominal
pump and on seeds mc1 and mc2 drawn on the pump, at icp code 2 and vdd/2:

.. csv-table::
   :header: "Corner", "Nominal up, down µA", "mc1", "mc2", "Rows set by"

   tt, "101.81, 101.84", "104.17, 102.58", "102.11, 103.64", "bw_min nominal (N = 28), bw_max and pm mc1 (N = 18, 16)"
   ss_hot, "83.87, 83.92", "85.43, 84.24", "84.08, 85.17", "bw_min nominal (N = 28), bw_max and pm mc1 (N = 16)"
   ff_cold, "126.87, 126.90", "130.51, 128.23", "127.31, 129.57", "bw_min nominal (N = 28), bw_max and pm mc1 (N = 18, 16)"

The model's ILFD locking range is measured by the model bench at each corner
with the divider bench's staircase on the nominal ILFD, on the band the logic
keeps for 7.0 GHz, at vdd/2 and at the trim the logic sets there. Each edge is
the middle of its bracket, so it is known to within half a staircase step.

.. csv-table::
   :header: "Corner", "Band, trim", "Lower edge", "Upper edge"

   tt, "26, +0", "12.9 %", "17.6 %"
   ss_hot, "31, +1", "8.8 %", "10.3 %"
   ff_cold, "20, −2", "16.9 %", "24.4 %"

Power by block
--------------

The loop bench's whole transistor deck feeds each block of the top through a
0 V source of its own, and each block's power is its supply current times vdd
over the same last five reference cycles in lock at 7.0 GHz as the power row.
The figures are from the CI run of commit 130c56d (schematic), in mW.

.. list-table::
   :header-rows: 1

   * - Block
     - tt
     - Share at tt
     - ss_hot
     - ff_cold
   * - Oscillator (vco)
     - 2.397
     - 46.5 %
     - 1.749
     - 3.419
   * - ILFD (ilfd)
     - 1.390
     - 27.0 %
     - 1.003
     - 2.009
   * - Replica bias (replica)
     - 1.001
     - 19.4 %
     - 0.765
     - 1.355
   * - Charge pump and its buffer (cp)
     - 0.204
     - 4.0 %
     - 0.160
     - 0.266
   * - Output buffer, 20 fF (clkout)
     - 0.096
     - 1.9 %
     - 0.086
     - 0.109
   * - Bias (bias)
     - 0.033
     - 0.6 %
     - 0.026
     - 0.044
   * - TSPC divider and count tap (pdiv)
     - 0.016
     - 0.3 %
     - 0.016
     - 0.017
   * - ILFD buffer (ilfd_buffer)
     - 0.012
     - 0.2 %
     - 0.011
     - 0.014
   * - Detector (pfd)
     - 0.004
     - 0.1 %
     - 0.004
     - 0.005
   * - Filter and its preset switch (lf)
     - 0.000
     - 0.0 %
     - 0.003
     - 0.000
   * - Total (loop.power_mw)
     - 5.154
     - 100 %
     - 3.821
     - 7.237

The oscillator, its replica bias and the ILFD take nine tenths of the power.
The replica bias runs its control devices at sixteen times the loads' current
to keep its noise down (see Random jitter), and the ILFD, whose cells are
half-width copies of the ring's, draws a little more than half the ring's
power. The clkout buffer drives its 20 fF at 7.0 GHz with about
0.1 mW, near C·V²·f (69 µW at 0.7 V).

Area estimate
-------------

No analog layout is drawn, so the core's area is estimated from the
schematic's netlists in ``circuits/`` by ``benches/area.py``, which writes the
table below (``python3 benches/area.py doc/area.rst``). A unit test fails when
the table no longer matches the netlists. The figures are estimates, not a
floorplan: routing, guard rings and well taps are left out, and so are the
resistors, for which the kit has no device.

Each transistor is counted as one row of its ``nf`` times ``m`` fingers, each
finger as long as the gate plus 34 nm of diffusion and ``nfin`` fin pitches
high. The kit's pitches come from the ASAP7 PDK design rule manual in the kit's
``docs`` folder: 27 nm between fins (rule FIN.S.1, table 3.3.1) and 54 nm
between gates of 20 nm (GATE.S.1 and GATE.W.1, table 3.4.1), which are also the
numbers behind the junction areas. The allowance adds one gate pitch at each
end of a row, for a dummy gate and the diffusion break (ACTIVE.S.2A asks for
92 nm between actives of different nets), and one fin pitch above and below it
(ACTIVE.S.1, and the 27 nm of ACTIVE.WELL.S.4 and ACTIVE.WELL.EN.1 at a well
edge). The kit draws a single gate length, so a device longer than 21 nm would
in practice be a stack of 21 nm gates in series, one gate pitch apart. The
column "As gate stacks" counts it that way, which mostly grows the charge
pump's 250 nm to 2 µm mirrors.

Every capacitor of the netlists except the wire loads is counted at its
nominal value as a metal-finger (MOM) capacitor. The ASAP7 kit has no
capacitor device, so we take 3 fF/µm² and a range of 1 to 5 fF/µm². The low end
is the finger capacitor of the sky130 kit on the design machines: its model
gives 137.45 fF for the 11.5 by 11.7 µm cell on li1 and M1 to M4
(``sky130_fd_pr__cap_vpp_11p5x11p7_l1m1m2m3m4_shieldm5``), 1.0 fF/µm². Finger
capacitance grows as the pitch shrinks, and ASAP7's M1 to M5 run at 36 to
48 nm (the ORFS asap7 platform's technology LEF) against about 0.3 µm for the
sky130 cell's M1 and M2 fingers, so the low end is pessimistic for this kit. The high end is our own
assumption for M1 to M5 and is not taken from a kit.

.. include:: area.rst

The loop filter's C1 sets the core's size at any density in the range. The
transistors are a small part of it, and most of their area is the charge
pump's long mirror devices, which were made long and wide for matching (see
Design failures, section "Pump mirror in weak inversion").

Doubled wire loads
------------------

Nothing analog is drawn on ASAP7, so every row is run again with the wire
load of every net doubled to 0.30 fF (``make wires``), which stands in for
layout. Every row with a figure is met at both loads. The largest moves, as
read from the two runs' bench logs, are these:

* The ring loses 1.3 to 1.6 % of its top frequency (range_high), on band 31,
  where no band capacitor is switched in and the wire is the largest share of
  a node's load.
* The detector's reset overlap widens by about a third (105 to 144 ps at
  ss_hot, 72 to 94 ps at tt) and the divider's latency grows (69 to 92 ps at
  ss_hot), so the static phase error grows by 1.4 ps at tt and 2.4 ps at
  ss_hot, the model's agreement with the ss_hot settling run falls from 4.2 to
  6.6 %, and the spur rises by 2.5 to 3.1 dB.
* At ss_hot the band search keeps band 31 for 7.0 GHz instead of 30, which
  gives a least divider margin of 28.3 % against 33.3 %, and at ff_cold it
  keeps band 1 for 4.0 GHz instead of 0, so that corner's least margin rises
  from 23.6 to 29.4 %.

The table below is generated from the CI run of commit 130c56d and the run of
the same commit with doubled loads. Those runs came before the model bench ran
the rows calibration_reach and trim_reach, so the table gives them no figure.
Neither row has been run at 0.30 fF. Their cases move the oscillator 20 % below
and 10 % above its law, far more than the 1.3 to 1.6 % that the doubled loads
take off the ring.


.. include:: wires.rst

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
CI run of commit bf27115.

.. csv-table::
   :header: "Source (rms ps, share of the power)", "tt", "ss_hot", "ff_cold"

   "Ring devices", "1.92, 51.3 %", "2.33, 56.4 %", "1.42, 45.7 %"
   "Replica bias, referred to vctrl", "1.72, 40.9 %", "1.86, 35.8 %", "1.43, 46.5 %"
   "Filter R1", "0.72, 7.3 %", "0.83, 7.1 %", "0.57, 7.3 %"
   "Charge pump", "0.18, 0.5 %", "0.23, 0.5 %", "0.14, 0.4 %"
   "ILFD, its buffer and the retiming flop", "0.07", "0.10", "0.04"
   "Reference path to up", "0.06", "0.08", "0.04"
   "Rms sum", "2.69", "3.10", "2.09"
   "Ring L(1 MHz) free-running, figure of merit", "−79.3, −150.8 dBc/Hz", "−78.6, −151.6 dBc/Hz", "−81.6, −151.7 dBc/Hz"
   "Ring and replica bias power", "3.42 mW", "2.43 mW", "4.80 mW"
   "ISF Γrms, Γdc", "0.411, +0.026", "0.372, +0.006", "0.398, +0.019"

.. image:: phase_noise_tt.png

The replica bias's term is the white noise of its vbp diode, its offset device
and its control transconductors, which run at sixteen times the loads' current
so that their noise referred to vctrl is half the power it was at eight times.
The offset's gate is fed through a 2.5 MΩ, 10 pF filter that keeps the bias
reference's own noise out of the ring's current, and with 10 pF the filter
resistor's noise no longer leads above 1 MHz (see the failure notes). The plot
comes from the model bench at tt (``python3 doc/plots.py phase_noise``).

Crossings
---------

Each block's shortest bench was run once, outside CI, at the crossings that
the specification's ranges allow beside the sign-off corners, by
``make crossings`` (``benches/crossings.py``, which writes
``doc/crossings.json``) with the schematic. The runs are of commit 4ece01d,
with the pump bench's locked runs at their present charge tolerance.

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
     - 1.261
     - 2.200
     - 1.989
     - 1.192
   * - osc.fmax_ghz (≥ 7.0)
     - 9.784
     - 12.86
     - 12.76
     - 10.59
   * - osc.band_overlap_pct (≥ 5)
     - 126.7
     - 96.2
     - 121.0
     - 153.7
   * - divider.lock_margin_pct (≥ 10)
     - 33.3
     - 35.6
     - 28.3
     - 29.4
   * - model.bw_min_mhz (≥ 8)
     - 9.45
     - 10.70
     - 12.69
     - 11.36
   * - model.bw_max_mhz (≤ 16)
     - 12.08
     - 11.76
     - 14.21
     - 12.83
   * - model.pm_min_deg (≥ 55)
     - 62.0
     - 62.4
     - 60.9
     - 61.3
   * - model.lock_time_us (≤ 3)
     - 2.158
     - 2.158
     - 2.030
     - 2.162
   * - model.jitter_rms_ps (≤ 5, stretch 4)
     - 2.39
     - 3.40
     - 3.74
     - 2.37
   * - pump.ref_spur_dbc (≤ −35)
     - −75.4
     - −74.7
     - −66.4
     - −85.6
   * - ILFD locking range, lower and upper edge (model bench)
     - 12.4 %, 13.7 %
     - 12.8 %, 13.3 %
     - 13.1 %, 12.9 %
     - 17.2 %, 24.0 %

Every block works and meets its rows at every crossing, and the jitter
estimate is within the 4 ps stretch figure at each. The bandwidth and margin
rows are the worst of the nominal pump and seeds mc1 and mc2. The jitter
estimate by source at the crossings, in ps rms, is:

.. list-table::
   :header-rows: 1

   * - Source
     - slow_cold
     - fast_hot_low
     - ss_passives_low
     - ff_passives_high
   * - Ring devices
     - 1.60
     - 2.70
     - 3.09
     - 1.55
   * - Replica bias, referred to vctrl
     - 1.64
     - 1.88
     - 1.90
     - 1.68
   * - Filter R1
     - 0.65
     - 0.81
     - 0.88
     - 0.63
   * - Charge pump
     - 0.17
     - 0.20
     - 0.22
     - 0.16
   * - Rms sum
     - 2.39
     - 3.40
     - 3.74
     - 2.37

Logic implementation
--------------------

The logic goes through the kit's stock ORFS asap7 flow by one script
(``flow/flow_bench.py``, the flow bench, or ``make flow``): synthesis at the
slow Liberty corner with the SystemVerilog read by slang, then floorplan at
40 % utilisation, placement, clock tree, repair and detailed routing with both
Liberty corners loaded, and a 5 % derate, early and late, on both. The SDC
(``flow/constraint.sdc``, in ps and fF) gives ref_clk and fdiv 4 ns and cnt_tap
440 ps, the fastest trial of the band search with the oscillator at 1.10 of its
law (see the calibration and lock logic's description, section "Clock
domains"), with 20 ps of setup and 10 ps of hold uncertainty. Every crossing
between the three clocks is bounded by one period of the clock that receives
it, and the ports have 1.2 ns of budget against the reference's mean arrival at
the registers. win_up and win_dn enter through a two-flop synchroniser and
are cut as asynchronous inputs. The figures are from ``make flow`` on commit
39260fe.

.. list-table::
   :header-rows: 1

   * - Liberty corner
     - Setup slack
     - Hold slack
   * - slow
     - 60.9 ps
     - 25.3 ps
   * - fast
     - 255.7 ps
     - 19.1 ps

Detailed routing leaves no violation. The block holds 2379 cells without fill,
194 of them registers, in 266.7 µm² of standard cells at 43.8 % core
utilisation, and the flow took 665 CPU seconds. In the flow run of commit
6c6254d (the same logic and SDC) the slowest path at the slow corner was the
cnt_tap counter's high half, through its increment and back.

.. image:: routed_logic.png

The plot shows metals 2 to 6 of the routed block (``make flow-plot``, KLayout
on the flow's final GDS). The flow's own ``make lvs`` fails as installed and is
not run, and nothing of the logic's layout is extracted into the analog
benches.

Plots
-----

.. image:: tuning_tt.png

The tuning curves are every band at nine control voltages at tt, from
``make tuning`` (schematic, outside CI).

.. image:: lock_tt.png

The settling run at tt with seed mc1 (loop bench, commit 9a6f17f, the same
bench and circuits as the CI run of 130c56d, whose figures it repeats) starts
100 ps from lock with the detector, pump, filter and biases as transistors and
the behavioural oscillator and dividers. The phase error falls through zero in
about 50 ns, undershoots by 15 ps and settles to the −2.7 ps of the static
phase error row, while vctrl carries the pump's ripple at 250 MHz
(``python3 doc/plots.py --loop FOLDER/loop_mc1 lock``).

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
``delvtrand`` lowers the magnitude of Vth of either device type (nmos_lvt, 4 fins, tt: Vth
290 mV at 0 and 260 mV at +30 mV; pmos_lvt −260 and −230 mV), so the drawn
offset enters with its sign reversed. Seeds are named: ``mc1`` and ``mc2``
run in CI, and ``mc3`` to ``mc5`` are added by the make targets that sweep
seeds. A named seed starts the same draw on every machine (its CRC-32), and the
devices are drawn in the order in which the subcircuit lists them.
