Calibration and lock logic
==========================

The logic takes the loop from power-up to lock and then watches it. It runs on
the 250 MHz reference, and its registers sit on an APB3 port in the same clock
domain. It is SystemVerilog in ``rtl/``, one module a file. The top is
``hurtleclk_ctrl``, which holds the register block ``regs``, the
``sequencer``, the cnt_tap counter ``freq_counter`` and ``lock_detect``.

Start-up sequence
-----------------

Writing CTRL with enable and start set runs the sequence below. Writing start
again restarts it from power-up, and clearing enable returns the logic to idle
with the analog blocks off.

.. list-table::
   :header-rows: 1
   :widths: 18 62 10 10

   * - Step
     - Action
     - Windows
     - Time
   * - power-up
     - en high, vctrl preset to vdd/2, band from the channel table (or BAND),
       P set, div_rst released at the end so that fdiv and cnt_tap run
     -
     - 0.10 µs
   * - trim
     - count A with the ILFD injected, then a 4-bit successive approximation
       of the trim with the injection off, then a check window with the
       injection on
     - 6
     - 0.82 µs
   * - band search
     - 5-bit successive approximation of the band against 8N with the ILFD
       injected, then one window on the neighbouring band
     - 6
     - 0.82 µs
   * - release
     - div_rst pulsed for one cycle, preset released and the detector enabled
     -
     - 4 ns
   * - lock detect
     - two lock windows of 32 cycles within ±1
     - 2
     - 0.26 µs

A window is 32 reference cycles of counting plus 2 cycles, so it takes 136 ns.
The codes for a window are set on the reference edge that starts it. The
counter's gate opens on the falling edge half a cycle later, closes 32 cycles
after that, and the count is read 1.5 cycles after it closes, on the edge that
starts the next window. The target count is 32·N/4 = 8N, from 128 at 4.0 GHz
to 224 at 7.0 GHz, so one count is 0.45 to 0.8 %.

Trim
----

Count A is taken at trim 0 with the injection on, where an ILFD within its
locking range divides the oscillator exactly by 2. The free-running ILFD is
then trimmed against A with the injection off. Each step keeps a trim bit when
the count is at most A, so the search ends on the highest code that does not
run fast. An end code (−8 or 7) means the trim has saturated and calibration
fails. The check window then runs with the injection on, three codes further
from zero than the trim, or three codes back towards zero where going further
would wrap the 4-bit code (trim 5, 6 or 7 checks at 2, 3 or 4, trim −6, −7 checks
at −3, −4). It must read A ± 1. An ILFD that was only pulled during count A
moves the count here, and calibration fails.

With the locking ranges that the model bench measures (12.9 % below and 17.6 %
above the free-running frequency at tt, 8.8 % and 10.3 % at ss_hot), the
trim's reach of about −9 to +8 % is narrower than the range, so an ILFD pulled
during count A is also out of the trim's reach and the search ends on an end
code before the check. The two 15 % cases end that way with the parameter sets
in ``tests/cases``, and the check stays as a second guard.

The check first ran towards zero, which never wraps either, but a pulled ILFD
then passed. Its count follows its distance from trim 0, where A was taken, so a
check back near zero reads A again. With the tt parameter set and the ILFD 15 %
slow, the search ended at +2, the check at −1 read 151 against an A of 152, and
the loop locked 12 % above the channel (6.16 GHz for 5.5 GHz). Checking away
from zero fails that part, and over ILFD offsets from −20 to +20 % at channel 3
no pulled ILFD passed.

Band search
-----------

Frequency rises with the band code. Each step keeps a band bit when the count
is at most 8N. The last band tested is one of the pair (b, b + 1) around the
target, and the other one gets the next window. The band whose count is nearer
8N is kept, and a tie keeps the band of the search.

An end band (0 or 31) is kept only when 8N lies within the tuning that band is
sure to reach from vdd/2. We credit a band with 15/256 of the target count on
either side (5.9 %, 7 counts at N = 16 and 13 at N = 28). The oscillator bench
shows at least 18 % tuning a band over the pump's range, or about 9 % either
side if the tuning were even, and we keep a third of that for a lopsided curve
and for the loop's excursion while it settles. Outside that reach calibration
fails.

Release and lock detection
--------------------------

div_rst is set for one cycle and falls on a reference edge, together with
preset. pfd_en rises on the next falling edge, half a cycle away from any
reference edge. It stays low from power-up until preset has fallen, and preset
returns only after pfd_en has fallen again, so the pump never runs during a
count or under preset.

The lock detector toggles a tick every 32 cycles on the falling edge. The tick
crosses into the fdiv domain through a synchroniser, and fdiv edges are counted
between ticks. Every fdiv edge falls in exactly one window, so the sum of
(count − 32) over contiguous windows is the number of cycles slipped. The first
count after release covers part of a window and is dropped. Locked is set when
the sum stays within ±1 over two windows, and the sum restarts at 0 there. Lock
is lost when the sum reaches ±2, which takes two slips (a loop railed 0.5 % off
slips once every 800 ns). It is also lost when no count reaches the reference
domain for two windows and four cycles, which is what a stopped fdiv gives.

A loss clears locked and sets the sticky STATUS.lock_lost, which raises the
interrupt while INT.lock_lost is set. With CTRL.auto_relock set, the sequencer
opens the loop, presets vctrl for 0.1 µs and runs the band search again with the
trim it has. Otherwise it holds the loop as it is, and software restarts it by
writing start.

Failures
--------

Calibration fails when the trim saturates, when the check window moves, or when
the band search ends on an end band outside its reach. The sequencer then parks
with preset set and pfd_en low, and STATUS.cal_fail stays set until the next
start.

Clock domains
-------------

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Clock
     - Logic
   * - ref
     - registers, sequencer, counter gate (falling edge), pfd_en (falling
       edge), lock verdict and timeout
   * - cnt_tap
     - gate synchroniser and the count
   * - fdiv
     - tick synchroniser and the fdiv count

The cnt_tap and fdiv domains reset asynchronously, and their reset release
goes through two flops of their own clock. The count and the fdiv count cross
back to the reference as buses that are still when read. The flow bounds every
crossing by one period of the clock that receives it (a maximum delay that
ignores clock latency, with hold cut) rather than cutting it, so the buses stay
timed.

The band search runs the ring faster than the channel on its trial bands. With
the tuning laws of the three parameter sets at vdd/2, the fastest trial is
8.13 GHz at ff_cold (channel 5 on band 24), so cnt_tap reaches 2.03 GHz, and
2.24 GHz with the oscillator at 1.10 of its law. The counter is therefore timed
at 440 ps, not at the 571 ps of the top channel. Its ten bits are two halves,
and the carry into the high half comes from a flop that is set a count ahead
(it always equals the low half being all ones), so no increment ripples through
all ten bits. A sticky bit set by the high half's carry makes the count read
1023 from the 1024th edge on. The value after every edge is the same as that of
a plain saturating counter, so the count is still within two cnt_tap periods
after the synchronised gate falls.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Port
     - Direction
     - Function
   * - ref_clk
     - in
     - 250 MHz reference, clocks the logic and the APB port
   * - rst_n
     - in
     - reset, active low, asynchronous
   * - fdiv
     - in
     - divider output, ref / N when locked
   * - cnt_tap
     - in
     - f_out / 4, free running
   * - psel, penable, pwrite, paddr[7:0], pwdata[31:0]
     - in
     - APB3 request
   * - prdata[31:0], pready, pslverr
     - out
     - APB3 response, no wait states
   * - irq
     - out
     - interrupt, active high
   * - en
     - out
     - enables the bias, the replica bias and the ring
   * - band[4:0]
     - out
     - oscillator and ILFD band
   * - trim[3:0]
     - out
     - ILFD trim, two's complement, −8 to 7
   * - p[2:0]
     - out
     - divider setting, P = 8 + p
   * - icp[1:0]
     - out
     - pump current, 50 + 25·k %
   * - inj_en
     - out
     - ILFD injection
   * - preset
     - out
     - holds vctrl at vdd/2
   * - div_rst
     - out
     - holds fdiv low
   * - pfd_en
     - out
     - detector enable, changes on the falling edge of ref_clk
   * - locked, cal_fail
     - out
     - status

Register map
------------

Addresses are byte addresses on paddr. An access to an unmapped address ends
with PSLVERR and reads 0.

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
       cal_fail, [7] channel_error (sticky, write 1 to clear)
   * - 0x08
     - BAND
     - [4:0] value, [8] override, [9] force, [20:16] band in use (read only)
   * - 0x0C
     - TRIM
     - [3:0] value, [8] override, [9] force, [19:16] trim in use (read only)
   * - 0x10
     - COUNT
     - [9:0] count of the last calibration window, [15:10] fdiv count of the
       last lock window, [23:16] window length (32), [31:24] settle cycles (2),
       all read only
   * - 0x14
     - INT
     - [0] lock_lost enable (1 after reset), [1] cal_fail enable

A CTRL write with a channel above 6 is refused whole. CTRL keeps its value, the
access ends with PSLVERR and STATUS.channel_error is set. The channel is taken
at start, so a new channel applies at the next start.

With override set, a register's value replaces its search. BAND.override also
gives the power-up band, and TRIM.override skips the trim step. With force set,
the value drives the pins at once, whatever the sequencer does. The searches
still run under force and see the forced code.

.. list-table::
   :header-rows: 1
   :widths: 10 25 65

   * - State
     - Name
     - Meaning
   * - 0
     - IDLE
     - enable clear, or waiting for start
   * - 1
     - POWER_UP
     - 25 cycles of preset with div_rst set
   * - 2, 3, 4
     - TRIM_COUNT, TRIM_SEARCH, TRIM_CHECK
     - trim windows
   * - 5, 6
     - BAND_SEARCH, BAND_NEIGHBOUR
     - band windows
   * - 7
     - RELEASE
     - the div_rst pulse
   * - 8, 9
     - ACQUIRE, LOCKED
     - loop closed, before and after lock
   * - 10
     - HOLD
     - lock lost with auto_relock clear
   * - 11
     - REPRESET
     - preset before a new band search
   * - 12
     - FAIL
     - calibration failed

Verification
------------

``python3 -u tb/logic_bench.py`` runs the cocotb cases and then the reset test,
and prints failures, cal_fail_flagged and unknown_outputs. Each case closes the
RTL around the loop model ``model.pll`` with a parameter set from
``tests/cases``. At every rising reference edge a plant reads the logic's
outputs, advances the model one reference period and drives cnt_tap and fdiv
with the edges it returns, at 50 % duty and to 1 ps. Every case also checks
that no output is unknown, that no edge was driven late and that pfd_en is
never high under preset or during a count.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Case
     - Checks
   * - channel_0 to channel_6
     - lock within 3 µs of start at tt, held 0.4 µs on the channel, nearest
       band kept
   * - r2_between_bands
     - a channel 6.75 % above a band's f(vdd/2) locks on the nearer band
   * - r9_ilfd_fast_15_percent, r9_ilfd_slow_15_percent
     - an ILFD 15 % off ends in cal_fail with the loop open
   * - s5_tracking_plus_5_percent, s5_tracking_minus_5_percent
     - ±5 % tracking error locks, and the check window runs three codes from
       the trim without wrapping
   * - s1_ss_hot_channel_0 and 6, s1_ff_cold_channel_0 and 6
     - end channels at the slow and fast corners
   * - s1_end_code_top_within_reach, s1_end_code_bottom_within_reach
     - an end band 3 % short of the channel is kept and locks
   * - band_out_of_reach
     - no band reaches the channel and calibration ends with cal_fail
   * - r8_railed_plus_half_percent, r8_railed_minus_half_percent,
       r8_railed_plus_2_percent
     - a loop railed off after lock sets lock_lost and the interrupt within
       2 µs
   * - s3_fdiv_stopped
     - a stopped fdiv clears locked and sets lock_lost within 0.45 µs
   * - reference_stop_restart
     - after 1 µs without reference the loss is flagged, and a start written
       by register locks again
   * - channel_code_7_refused
     - the write is refused, CTRL and the lock are kept and the error clears
       by writing 1
   * - r7_cold_start_divider_reset
     - at N = 28 div_rst changes only on reference edges, its release pulse is
       one cycle long, and fdiv stays low while it is set
   * - auto_relock
     - a loss restarts the band search and the loop locks again
   * - registers
     - override skips both searches, force drives the band pins, COUNT and a
       bad address

The reset test (``tb/reset_test.sv``) runs in plain Icarus with the reference
running and fdiv and cnt_tap held low. It reads every register in turn and
samples every output bit three times a cycle for 64 cycles after reset.
``tb/lock_time.py`` gives the lock time of every channel with one parameter set
for the model bench. ``tests/test_logic_bench.py`` checks the bench's own
parsing, the reset test on a stub with an unreset output, and the counter on
known cnt_tap periods (440 ps to 2.17 ns), across the low half's wraps and
saturation, against the testbench's own tally of gated edges. Four deliberate
bugs in ``tests/faults/counter_*.patch`` (a carry one edge late, a sticky bit
never set, a sticky bit kept over a restart, a restart that loads 0) are each
applied to a copy, and the counter tests must fail on each. ``yosys -s tb/synth_check.ys`` (with TMPDIR=/tmp) fails
on any latch.

``tests/faults/lock_detect_window_alone.patch`` is a deliberate bug that makes
the lock detector judge each window alone. With it the three r8 cases and
auto_relock fail, because a loop that slips once every few windows never gives
a window that is 2 off.

Results
-------

With the parameter sets of tt, ss_hot and ff_cold in ``tests/cases``, every
channel locks 2.03 to 2.16 µs after the reset release. The longer figure is one
more lock window, taken when the first window after release still holds a
slipped cycle. A loop railed 0.5 % off loses lock 1.25 µs after the rail (0.35
µs at 2 %), and a stopped fdiv 0.24 µs after it stops. The bench takes about 30
CPU seconds and ``tb/lock_time.py`` about 8 for the seven channels. All 28
cases pass with the trim check described under Trim. The reset test finds no
unknown output bit. Yosys maps the logic to 170 flip-flops and no
latch.
