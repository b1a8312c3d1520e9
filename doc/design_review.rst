Design review
=============

The plan was reviewed before any circuit was drawn, and a second reading of the
plan added five cases (S1 to S5). Each row gives the failing case, its severity,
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
       slow-cold crossing run is not covered yet.
   * - R2
     - A plain successive approximation on fdiv counts stops up to 10 % from
       the channel, beyond a band's reach.
     - serious
     - Count cnt_tap and compare the neighbouring band. The logic is not built.
     - Not covered yet (logic bench). The ``loop`` bench picks its band by the
       same successive approximation with the neighbour check, on measured
       frequencies.
   * - R3
     - The first-cut filter gives a −3 dB bandwidth of 14.2 MHz at tt and
       16.9 MHz at ss_hot.
     - serious
     - Crossover at 6.6 MHz, Icp from a voltage over a resistor so that
       Icp·R1 holds over rscale.
     - ``tests/test_linear.py`` reproduces 14.2 MHz on the old values. The
       model bench (bandwidth rows) is not built.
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
     - ``osc`` bench prints 2·f_ILFD/f_VCO with inj_en = 0 at vdd/2 for bands
       0, 15 and 31 at every corner (0.991 to 1.005 in the CI run). Every band
       at every corner waits for the divider bench.
   * - R6
     - The injector's DC current, fixed trim caps and coarse counts leave the
       ILFD about 4 % off its locked centre.
     - serious
     - inj_en removes only the AC drive; trim by cell width; count cnt_tap.
     - Not covered yet (divider bench).
   * - R7
     - div_rst held through calibration leaves nothing to count.
     - serious
     - div_rst released after power-up; pulsed at release on a reference edge.
     - Partly. The ``loop`` bench's whole deck runs the ILFD and cnt_tap before
       release and releases div_rst at 8 ns, about 1 ns before the first
       feedback edge. The reference is still idle then, because it is placed
       from that edge so that the run starts in lock, so the release is not on
       a reference edge. The logic bench is not built.
   * - R8
     - A loop railed 0.5 % off reads the right count in 92 % of windows.
     - serious
     - Running sum of (count − window) over contiguous windows.
     - Not covered yet (logic bench).
   * - R9
     - An ILFD only pulled during count A passes calibration.
     - serious
     - One locked window at trim + 3 must read A ± 1.
     - Not covered yet (logic bench, divider bench).
   * - R10
     - The whole-deck settle and the divider bench are far over the CI budget.
     - serious
     - The loop takes the two-run form; the divider bench trims from
       free-running periods.
     - CI prints simulated ns and CPU seconds of every run and every bench at
       every corner. In the CI run the loop bench took 1,515 to 1,882 CPU
       seconds a corner, over the 10 CPU-minutes of the plan (the 1 µs
       settling run alone takes 830 to 1,160), and the osc bench about 650.
   * - R11
     - Leakage and pump mismatch break the 15 ps static phase error budget.
     - serious
     - Leakage at most 0.15 µA, T-switch preset, icp never below 75 %.
     - ``loop`` bench prints the static phase error at every corner, the worse
       of the settling run's last 20 cycles and the whole deck's last 5 (1.8 ps
       at tt, 3.0 ps at ss_hot, 2.2 ps at ff_cold), without mismatch and at the
       nominal pump current. The lowest icp code and the mismatch seed are not
       covered yet. The pump's block deck measured 5.8 nA of leakage at ss_hot.
   * - S1
     - At ss_hot, channel 6, a band that reaches 7.0 GHz only above vdd/2
       reads 217 counts against 224 at the end code and calibration fails.
     - serious
     - Not built yet. The rule for the logic: accept an end code when 8N lies
       within that band's guaranteed tuning from vdd/2.
     - Not covered yet (logic bench at both end channels, ss_hot and ff_cold).
   * - S2
     - The pump stays live while preset holds vctrl, so the trim and the band
       search see a pulled count.
     - serious
     - The detector has an enable (pfd_en) that holds its reset while low, so
       both pump outputs stay off and no edge is stored. The logic that holds
       it low from power-up until preset is released is not built.
     - The pfd block deck (``make block B=pfd``) holds the outputs below 1 mV
       through a reference cycle with the enable low and through a release
       with both inputs high. The ``loop`` bench holds the enable low through
       the whole deck's start and prints how far vctrl moved before the
       release. The logic's hold through calibration is not covered yet
       (logic bench).
   * - S3
     - When the feedback clock stops, lock_detect (clocked by fdiv) keeps
       locked = 1.
     - serious
     - Not built yet. The rule for the logic: a reference-domain timeout of two
       windows clears locked and sets lock_lost.
     - Not covered yet (logic bench with fdiv stopped).
   * - S4
     - Static phase error is judged on perfectly matched devices; pump
       mismatch can add 28 ps.
     - serious
     - Not built yet: fixed delvtrand seeds on the detector, pump and pump
       amplifier at every corner, worst settled offset reported.
     - Not covered yet.
   * - S5
     - The trim check at trim + 3 wraps a 4-bit code on a part 5 % low.
     - serious
     - Not built yet. The rule for the logic: check at trim − 3 when the trim
       is positive and trim + 3 otherwise.
     - Not covered yet (logic cases at +5 % and −5 % tracking error).
