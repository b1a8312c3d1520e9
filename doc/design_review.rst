Design review
=============

The plan was reviewed before any circuit was drawn, and a second reading of the
plan added five cases (S1 to S5). The review of the first loop added the
jitter budget (J1), the review of the corners added C1, B1, J2, M1 and A1, and
the review of the pump, replica-bias and model repairs added R12 and R13.
Each row gives the failing case, its severity,
what was done about it and the test or run that covers it now. "Not covered yet"
means no test or run of the project shows the case today.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covering test or run
   * - R1
     - 16 bands of 7 % steps and 13 % tuning span 3.12:1, short of the 3.83:1
       that 7.35 GHz at ss_hot and 3.8 GHz at ff_cold need; 4-bit binary caps
       leave a gap between bands 0 and 1.
     - serious
     - 5-bit binary band caps in the VCO and the ILFD.
     - ``osc`` bench at tt, ss_hot and ff_cold: every band at 0.15 V, vdd/2
       and vdd − 0.15 V, rows range_low, range_high and band_overlap. The
       crossing runs (``make crossings``, outside CI) repeat the osc bench at
       slow-cold, fast-hot at low supply and both passive crossings; the
       datasheet's crossing table gives their figures.
   * - R2
     - A plain successive approximation on fdiv counts stops up to 10 % from
       the channel, beyond a band's reach.
     - serious
     - Count cnt_tap (f_out/4, 0.8 % a count at most) and compare the
       neighbouring band, the nearer kept.
     - ``logic`` bench case ``r2_between_bands``: a channel 6.75 % above a
       band's f(vdd/2) locks on the nearer band. The ``model`` bench's lock
       time runs every channel from reset at each corner.
   * - R3
     - The first-cut filter gives a −3 dB bandwidth of 14.2 MHz at tt and
       16.9 MHz at ss_hot.
     - serious
     - Crossover at 6.6 MHz, Icp from a voltage over a resistor so that
       Icp·R1 holds over rscale.
     - ``tests/test_linear.py`` reproduces 14.2 MHz on the old values. The
       ``model`` bench gives bandwidth and phase margin over N = 16 to 28 at
       tt, ss_hot and ff_cold from that corner's measured pump, filter, tuning,
       replica pole and divider latency (rows bandwidth_low, bandwidth_high,
       phase_margin).
   * - R4
     - Kvco/f of the replica-biased cell is 2 to 6 /V, not 0.7 /V.
     - serious
     - Filter sized from the measured Kvco at vdd/2.
     - ``osc`` bench prints Kvco/f at vdd/2 for every band; ``loop`` bench
       prints Kvco and Kvco/f of the 7.0 GHz band at the corner.
   * - R5
     - A half-current ILFD cell runs 75 to 130 % fast and never locks.
     - serious
     - Half-width cells whose nodes carry the VCO node's full capacitance.
     - ``divider`` bench prints 2·f_ILFD/f_VCO with inj_en = 0 at vdd/2 for
       every band it measures (bands 0 and 31 and the bands of the 4.0 and
       7.0 GHz channels) at every corner and seed. The ``divider-sweep``
       make target at tt on commit 737c237 (every band, seeds mc1 to mc5,
       11,901 CPU seconds, recorded in ``doc/divider_sweep_tt.txt``) gives
       0.988 to 1.008 on all 160 cases and a least margin of 23.6 % (band 10,
       vlo, mc5, lower edge); it has not been run at ss_hot or ff_cold.
   * - R6
     - The injector's DC current, fixed trim caps and coarse counts leave the
       ILFD about 4 % off its locked centre.
     - serious
     - inj_en removes only the AC drive; trim by cell width; count cnt_tap.
     - ``divider`` bench at every corner: the trim chosen by the logic's rule
       from free-running counts, the locking range found at both ends of each
       band's control span on seeds mc1 and mc2, and the free-running
       frequency printed beside the range's centre (row divider_margin).
   * - R7
     - div_rst held through calibration leaves nothing to count.
     - serious
     - div_rst released after power-up; pulsed at release on a reference edge.
     - ``logic`` bench case ``r7_cold_start_divider_reset``: cold start at tt,
       N = 28, with the model's divider honouring div_rst; div_rst changes only
       on reference edges, no fdiv edge comes while it is set, and the loop
       locks. The reset test holds fdiv and cnt_tap at 0. The ``loop`` bench's
       whole deck still releases div_rst with the reference idle (at 8 ns in
       its probe and 1 ns into the locked run, which carries on from the
       probe's last state), because the reference is placed from the first
       feedback edge so that the run starts in lock.
   * - R8
     - A loop railed 0.5 % off reads the right count in 92 % of windows.
     - serious
     - Running sum of (count − window) over contiguous windows, locked within
       ±1, lock_lost at ±2.
     - ``logic`` bench cases ``r8_railed_plus_half_percent``,
       ``r8_railed_minus_half_percent`` and ``r8_railed_plus_2_percent``:
       lock_lost 1.25 µs after a 0.5 % rail and 0.36 µs after a 2 % rail.
   * - R9
     - An ILFD only pulled during count A passes calibration.
     - serious
     - One window with the injection on, three trim codes from the trimmed
       value, must read A ± 1. The check runs away from zero (towards zero only
       where that would wrap), because a check back near zero passed a pulled
       ILFD (S5 below).
     - ``logic`` bench cases ``r9_ilfd_slow_15_percent`` and
       ``r9_ilfd_fast_15_percent`` end with cal_fail, on the parameter sets
       of commit e2c50a9 with the measured range. Neither reaches the trim
       check now. At tt the fast case's ILFD is 13.2 % from its free-running
       frequency against a 12.9 % edge and is pulled during count A, the
       slow case's is 17.5 % out against a 17.6 % edge and locks, and both
       trim searches end on an end code. With the plan's 10 % on the same
       sets both ended at the check. A trim code moves the ILFD by 1.16 %
       at tt (0.95 % at ss_hot, 1.20 % at ff_cold), so codes −8 to +7 reach
       about −9 to +8 %, less than either measured edge at every corner: an
       ILFD pulled during count A is out of the trim's reach and the search
       ends on an end code, so the check is a second guard that no case of
       these parameter sets reaches. The divider bench on a seed with the
       trim offset is not built.
   * - R10
     - The whole-deck settle and the divider bench are far over the CI budget.
     - serious
     - The loop takes the two-run form; the divider bench plays the ring's
       measured waveform into the ILFD and finds the locking range on a
       frequency staircase, with the trim computed from free-running periods.
     - CI prints simulated ns and CPU seconds of every run and every bench at
       every corner. In the CI run of commit bf27115, CPU seconds at tt,
       ss_hot and ff_cold: osc 170, 166, 190 (plan 270); divider 346, 365, 267
       (plan 480 for two seeds); model 230, 202, 237 with its jitter estimate
       (plan 330 and 150); pump 79, 70, 68 (plan 150); loop 463, 514, 594
       (plan 720). Row C1 gives the whole run and how it varies.
   * - R11
     - Leakage and pump mismatch break the 15 ps static phase error budget.
     - serious
     - Leakage at most 0.15 µA, T-switch preset, icp never below 75 %.
     - ``loop`` bench at every corner: settling runs with seed mc1 at icp code
       2 and seed mc2 at code 1 (75 %), the row the worst of both and the
       whole deck (2.67, 6.55 and 2.41 ps at tt, ss_hot and ff_cold, CI run
       of commit bf27115). ``pump`` bench:
       leakage into vctrl with the pump idle, worst over the control range,
       −3.3, +5.0 and −5.5 nA, and the up/down mismatch with the static phase
       error it implies, at most 1.7 ps, on the nominal pump and both seeds
       (the same run).
   * - S1
     - At ss_hot, channel 6, a band that reaches 7.0 GHz only above vdd/2
       reads 217 counts against 224 at the end code and calibration fails.
     - serious
     - An end band is limited on its own side only, by a reach taken from the
       oscillator bench's measured span (R12): band 31 may count 53/256 of
       8N short and band 0 111/256 over.
     - ``logic`` bench cases ``s1_ss_hot_channel_0``, ``s1_ss_hot_channel_6``,
       ``s1_ff_cold_channel_0`` and ``s1_ff_cold_channel_6`` lock with those
       corners' parameter sets; ``s1_end_code_top_within_reach``,
       ``s1_end_code_bottom_within_reach`` (3 % short) and
       ``s1_end_code_top_15_percent_short`` lock on the end band, and
       ``band_out_of_reach`` (channel 6 10 % above band 31 at the top of the
       control range) ends with cal_fail.
   * - S2
     - The pump stays live while preset holds vctrl, so the trim and the band
       search see a pulled count.
     - serious
     - The detector has an enable (pfd_en) that holds its reset while low, so
       both pump outputs stay off and no edge is stored. The logic holds it low
       from power-up until preset is released.
     - The pfd block deck (``make block B=pfd``) holds the outputs below 1 mV
       through a reference cycle with the enable low and through a release
       with both inputs high. The ``loop`` bench holds the enable low through
       the whole deck's start and prints how far vctrl moved before the
       release. Every ``logic`` bench case checks on every reference edge that
       pfd_en stays low under preset and through calibration.
   * - S3
     - When the feedback clock stops, lock_detect (clocked by fdiv) keeps
       locked = 1.
     - serious
     - A reference-domain timeout of two windows clears locked and sets
       lock_lost.
     - ``logic`` bench case ``s3_fdiv_stopped``: locked clears 0.24 µs after
       fdiv stops.
   * - S4
     - Static phase error is judged on perfectly matched devices; pump
       mismatch can add 28 ps.
     - serious
     - Fixed delvtrand seeds (mc1, mc2) on every device of the detector and
       the pump, its amplifiers included, in the loop's settling runs at every
       corner; the row is the worst settled offset, read at the detector's
       inputs so that the seeded input chains' skew counts.
     - ``loop`` bench, settling runs mc1 (icp code 2) and mc2 (icp code 1) at
       tt, ss_hot and ff_cold (loop.static_phase_error_ps). The ``pump`` bench
       prints the up/down mismatch of the nominal pump and of both seeds.
   * - S5
     - The trim check at trim + 3 wraps a 4-bit code on a part 5 % low.
     - serious
     - The check never wraps. The rule first taken, trim − 3 when the trim is
       positive and trim + 3 otherwise, passed an ILFD 15 % slow that was only
       pulled (the ``r9_ilfd_slow_15_percent`` case). The check now runs three
       codes further from zero, and three codes back where that would wrap.
     - ``logic`` bench cases ``s5_tracking_plus_5_percent`` (trim −4, check
       at −7) and ``s5_tracking_minus_5_percent`` (trim +5, check at +2), both
       locked.
   * - J1
     - The jitter budget gave the oscillator 0.6 ps on a ring figure of merit
       near −158 dBc/Hz and had no line for the bias; the first estimate was
       20.8 ps at tt, almost all of it the bias reference's noise copied into
       the ring's current.
     - serious
     - The replica bias's offset gate is filtered (2.5 MΩ, 10 pF, bypassed
       while preset is high) and its offset, diode and transconductors run at
       sixteen times the loads' current (J2 below).
     - ``model`` bench jitter estimate at every corner, by source. Against the
       budget at tt: the ring's devices 1.92 ps (budget 0.6 ps, figure of merit
       −151 dBc/Hz), the replica bias 1.72 ps (no budget line), pump,
       detector and reference path 0.19 ps (0.5 ps), R1 0.72 ps (0.45 ps),
       dividers 0.07 ps (0.2 ps); rms sum 2.69 ps against the budget's 1.0 ps
       and the specification's 5 ps, in the CI run of commit bf27115.
   * - C1
     - A clean-clone CI took 36.0 minutes and 205 CPU-minutes on 8 cores; on a
       2-core machine that is about 105 minutes before the flow is added,
       against the 120 in which CI must finish there.
     - serious
     - CI is held to 25 minutes on 8 cores and 140 CPU-minutes, faults and
       pytest included, with every row, seed, corner and fault kept. The
       jitter estimate is a bench of its own (``make jitter``), but the locked
       row reads ``model.jitter_rms_ps``, so the sign-off model bench still
       runs it and the model-row fault reruns it. Every ngspice run holds one
       of as many slots as the machine has CPUs, so the benches' pools
       together never run more decks than cores. The loop bench's locked run
       carries on from its probe at 4.2 ps steps (3.5 ps at ff_cold), its fit
       takes five points near vdd/2, its band search starts from three anchor
       bands with spans sized for a 2.5 GHz ring, and its settling runs stop
       at 500 ns; the divider bench's runs end each span once the phase is
       quiet and each side of the staircase after its first lost step; tuning
       points wait 1.5 ns and size their spans from periods already measured;
       the ILFD, trim and latency runs step as their waves need; the ISF runs
       step at 2.5 ps; the model bench runs three decks at a time; pytest runs
       in four workers; the bench time-outs allow a 2-core machine.
     - ``.ci/run`` ends with the shell's ``times``, and each bench prints its
       CPU at each corner (the README's table). CI run of commit b6b6907 on a
       clean clone with HOME empty: SIGNOFF OPEN, exit 0, 120.8 user and 0.9
       system CPU-minutes, 20.6 minutes (spec rows 914 s, faults 241 s); of
       commit 3cfeed9: 131.5 CPU-minutes, 22.3 minutes. Before: 161.7
       CPU-minutes and 31.5 minutes on commit 5242444. Not met in every run:
       the CI run of commit cd8f8d7, the same benches with the same figures,
       took 149.5 CPU-minutes and 27.0 minutes (spec rows 1,223 s, faults
       314 s), the same decks taking 0 to 67 % more CPU seconds;
       af56a51 took 134.4 and 24.3. Of commit bf27115, with the model bench's
       locking range and seeded pump added: 85.4 CPU-minutes and 14.9 minutes
       (spec rows 689 s, faults 172 s), on a machine that ran the oscillator
       bench at tt in 170 CPU seconds against 227 to 252 in the earlier runs.
       Of commit 130c56d, with the logic's flow and its fault added: 35.1
       CPU-minutes and 11.9 minutes (spec rows 380 s, faults 306 s), the
       oscillator bench at tt taking 38 CPU seconds and the flow bench 467.
   * - B1
     - The bandwidth and margin rows use a matched pump, but seed mc1 moves the
       pump's current by +15 to +24 % at code 2, which gives 16.7 MHz at
       ss_hot and N = 16 by a linear loop.
     - serious
     - The pump's reference diode and code segments run 96 fins at 2 µm in
       moderate inversion and the up source's mirror four times the fins at
       1 µm, for an up current sigma of 0.6 to 0.9 % by the threshold law
       (8.0 to 11.5 % before). No icp code by channel was needed.
     - ``model`` bench at tt, ss_hot and ff_cold: the bandwidth and margin
       rows are the worst of the nominal pump and seeds mc1 and mc2, drawn on
       the pump as the loop bench draws them. Schematic, commit ec9f943, at
       tt, ss_hot and ff_cold: bw_min 11.46, 9.02 and 11.71 MHz (nominal
       pump), bw_max 13.10, 14.98 and 12.73 MHz and pm_min 61.3, 58.1 and
       61.3° (mc1); mc1's current at code 2 is +2.3, +1.9 and +2.9 % from
       nominal. Before the mend (commit 340f73a) bw_max was 17.22 MHz at
       ss_hot and mc1's current 121.22 µA at tt. The ``pump`` bench at tt,
       ss_hot and ff_cold and the ``loop`` bench at tt, commit ec9f943: in
       the loop bench's settling runs mc1 gives 104.17 µA up and 102.58 µA
       down at code 2 and mc2 77.32 and 78.59 µA at code 1, with a model
       error of 1.86 % and a static phase error of 2.95 ps. In the CI run of
       commit bf27115 the rows are 11.35, 9.01 and 11.53 MHz (nominal pump),
       12.89, 14.94 and 12.42 MHz and 62.0, 58.1 and 62.4° (mc1), and in the
       crossing runs (commit 5ffe20c) 9.45 to 12.69 MHz and 11.76 to
       14.21 MHz with at least 60.9°.
   * - J2
     - The replica bias's 5 MΩ, 2 pF offset filter passes its resistor's noise,
       which is most of the 3.38 ps estimate at tt and puts fast_hot_low and
       ss_passives_low over the 4 ps stretch figure.
     - serious
     - The filter is 2.5 MΩ and 10 pF, with a boost of its diode while preset
       is high so that the cap still tracks the bias's start-up within 100 ns
       at ss_hot. The filter alone left ss_passives_low at 4.18 ps, the rest of
       the replica term being the white noise of the vbp diode and the offset,
       so those devices and the control transconductors now run at 16 times
       the loads' current. Degeneration gained 0.5 dB and was not kept.
     - ``make jitter`` (schematic, commit c021b1f), estimate by source: 2.70 ps
       at tt, 3.10 at ss_hot, 2.11 at ff_cold, 2.41 at slow_cold, 3.40 at
       fast_hot_low, 3.75 at ss_passives_low and 2.39 at ff_passives_high, the
       replica term 1.43 to 1.90 ps. ``make block B=replica_noise`` at tt
       reads vbp's noise and its sources, and ``make block B=replica_startup``
       at tt, ss_hot, ff_cold, slow_cold and ss_passives_low reads the gate
       at 100 ns, at the release and with preset low; ``vco_startup`` at
       ss_hot reads the ring (0.449 % low at 100 ns as before, 44 µV of
       injection). None of the three is in CI. ``loop`` at tt (84f4cac)
       locked, 5.15 mW. In the CI run of commit bf27115 the model bench gives
       2.69, 3.10 and 2.09 ps at tt, ss_hot and ff_cold, the replica term
       1.72, 1.86 and 1.43 ps, and the crossing runs (``make crossings``,
       commit 5ffe20c) 2.39, 3.40, 3.74 and 2.37 ps at slow_cold,
       fast_hot_low, ss_passives_low and ff_passives_high.
   * - M1
     - The model takes the plan's 10 % ILFD locking range, not a figure
       simulated at the corner.
     - serious
     - The model bench runs the divider bench's staircase on the nominal
       ILFD at vdd/2, on the band the logic's search keeps for 7.0 GHz and at
       the trim the logic sets there. The model keeps the lower and upper
       edges apart, is pulled beyond either by Adler's law on that edge, and
       takes half the range's width for the ILFD's pole.
     - ``model`` bench at tt, ss_hot and ff_cold on commit e2c50a9
       (schematic): edges 12.9 % below and 17.6 % above the free-running
       frequency at tt (band 26), 9.6 % and 9.4 % at ss_hot (band 31) and
       16.9 % and 24.4 % at ff_cold (band 20), each within half a staircase
       step. ``tests/test_pll.py`` checks lock just inside and pull just
       outside each edge. The divider bench at tt printed the same table
       before and after its staircase moved into the shared measurements. In
       the CI run of commit bf27115, after the replica bias's change, ss_hot
       reads 8.8 % and 10.3 % (band 31, trim +1) and tt and ff_cold as above;
       the crossing runs (commit 5ffe20c) read 12.4 to 17.2 % below and 12.9
       to 24.0 % above.
   * - A1
     - The jitter, loop, model and pump benches imported each other in a
       circle, so a change to one block measurement moved figures in four
       benches.
     - minor
     - The shared block measurements live below the benches in one module a
       measured block: the ring fixture and tuning probes
       (``benches/ring.py``), band search (``band_search.py``), pump currents
       and leakage (``pump_currents.py``), filter fit (``loop_filter.py``),
       detector reset pulse (``detector.py``), lock window
       (``lock_window.py``), replica pole (``replica.py``), divider latency
       (``latency.py``), ILFD free-running ratio (``ilfd.py``) and trim
       (``trim.py``), the ILFD's locking range (``ilfd_range.py``) and the
       loop model's parameters (``loop_parameters.py``), on the deck pieces
       and column reader of ``decks.py``. The ILFD's zero crossings come from
       ``model.measure.edges``.
     - ``tests/test_bench_imports.py`` fails when a bench imports another
       bench, when a measurement module, script or helper imports a bench, or
       when the measurement modules import one another in a circle. The model,
       pump and osc benches at tt after the move into one module wrote the
       same decks byte for byte and printed the same figures as before it. The
       osc, divider, pump, model and loop benches at tt did the same across
       the split into one module a measured block (commit 843c527).
   * - R12
     - The logic around the model at ss_hot with the oscillator 10 % slower
       than its fitted law ends channel 6 in cal_fail on band 31, which still
       reaches 7.0 GHz at about 0.42 V. The band search credits an end band
       with a fixed 5.9 % of the target, and the trim search fails on an end
       code before its locked-ILFD check, so an ILFD 5 % below its measured
       ratio at ss_hot fails channels 1 to 5.
     - serious
     - Each end band has a reach of its own, taken from the least span that
       the oscillator bench measures over tt, ss_hot and ff_cold (ss_hot,
       schematic: band 31 +35.6 % from vdd/2 to vdd − 0.15 V, band 0
       −45.4 % to 0.15 V). Band 31 is credited three quarters, so it may
       count 53/256 of 8N short. Band 0 is credited two thirds, 111/256 over,
       because with the phase-window detector (R13) a start at three quarters
       locked only 3.03 µs after reset. An end trim code goes to the
       locked-ILFD check like any other. ACQUIRE times out (R13).
     - ``model`` bench rows calibration_reach and trim_reach: 0 failures at
       tt, ss_hot and ff_cold over every channel with the oscillator at 0.80
       and 1.10 of its law and the ILFD ratio 5 % either side (``make model``
       at each corner on commit 39260fe, model with the schematic's
       parameters); the slowest locks 2.774 µs from reset (ss_hot, channel 6,
       oscillator at 0.80, ``tb/reach.py`` on the same commit). ``logic``
       bench r12 cases at the corner parameter sets, among them the top
       channel at ss_hot with a slow ring, channel 0 at ff_cold with a fast
       one, the trim on either end code, the edges of both reaches (inside
       2.754 and 2.886 µs, beyond cal_fail at 1.750 µs) and the oscillator at
       0.6 of its law at ss_hot (cal_fail at 1.750 µs).
   * - R13
     - The logic around the model at tt, channel 6, with the oscillator held
       0.3 to 3 % off its channel from the release, raises locked for 64 to
       544 reference cycles before lost. At 5 % or 10 % off the sequencer
       waits in ACQUIRE with locked, lost and cal_fail all low.
     - serious
     - A lock window circuit (kit-cell delay and two flops) samples the
       detector's up and down a fixed delay after each cycle's first edge;
       its edges measure 36.5/35.5 ps at tt, 45.5/43.5 ps at ss_hot and
       31.5/30.5 ps at ff_cold (schematic). Locked needs 32 consecutive clean
       cycles, which bounds the error to 0.070 % at the widest window, with
       the fdiv count kept as a coarse guard; four dirty cycles drop lock.
       ACQUIRE times out after 18 windows (2.30 µs, twice the slowest release
       to lock in the model, 1.14 µs), pulses lost and sets the sticky
       STATUS.acquire_timeout; it recalibrates under auto_relock or holds,
       and the second time-out of a start ends in cal_fail.
     - ``logic`` bench (``make logic`` on commit 39260fe): on each of the
       tt, ss_hot and ff_cold parameter sets, channel 6 railed ±0.3, ±1, ±3
       and ±10 % from the release never raises locked and ends in FAIL at
       8.094 µs with lock_lost, cal_fail and acquire_timeout set, and a slow
       acquisition locks at 1.546, 1.606 and 1.402 µs and stays locked
       within 0.1 %; each case fails if locked is high while the model's
       output is more than 0.1 % off, or if it ends with every flag low.
       ``r13_railed_from_release_±3_percent`` (auto_relock clear) end in
       HOLD at 4.054 µs with lock_lost and acquire_timeout. The planted
       fault ``lock_detect_one_clean_cycle`` (confirmation after one clean
       cycle) fails 13 cases. ``loop`` bench (``make loop`` at tt on commit
       4759bd7, at ss_hot and ff_cold on commit 77121aa): in the whole
       transistor deck both window bits read clear on all eleven counted
       cycles at every corner, and the 20 ps early reference edge (a lag of
       20.4, 15.1 and 20.8 ps) does not show, since it lies inside W_up.
