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
     - two lock windows of 32 cycles within ±1, and 32 consecutive cycles with
       the phase window clean
     - 2
     - 0.26 µs at least
   * - time-out
     - 18 windows of 32 cycles in ACQUIRE without locked raise lost and the
       time-out flag, then run the whole sequence again (auto_relock) or hold;
       the second time-out of a start ends in FAIL
     -
     - 2.30 µs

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
run fast. The check window then runs with the injection on, three codes further
from zero than the trim, or three codes back towards zero where going further
would wrap the 4-bit code (trim 5, 6 or 7 checks at 2, 3 or 4, trim −6, −7 or −8
checks at −3, −4 or −5). It must read A ± 1. An ILFD that was only pulled
during count A moves the count here, and calibration fails.

A search that ends on an end code (−8 or 7) goes to the check like any other.
It can only end on 7 while the free-running count there is still at most A,
and on −8 while the count at −7 was still above A. The ILFD's own trim then lies
at or beyond the end code, and the check code three codes back is further from
it than the end code is. An ILFD that locks at the check will lock at the end
code as well. In the model, the ILFD 5 % below its measured ratio at ss_hot
ends its search on 7 for channels 1 to 5, and 8 % above at ff_cold ends on −8
at channel 6. Both lock through the check.

The locking ranges that the model bench measures (12.9 % below and 17.6 %
above the free-running frequency at tt, 8.8 % and 10.3 % at ss_hot) are wider
than the trim's reach of about −9 to +8 %, so an ILFD 15 % off ends its search
on an end code and the check decides. At channel 3 with the tt parameter set,
where a locked ILFD counts 178:

.. list-table::
   :header-rows: 1
   :widths: 14 36 10 10 10 20

   * - ILFD
     - During count A
     - A
     - End code
     - Check
     - Outcome
   * - 15 % fast
     - pulled, injected 13.2 % below its free-running frequency against a
       range of 12.9 %
     - 183
     - −8
     - 178 at −5
     - cal_fail
   * - 15 % slow
     - locked, injected 17.5 % above against a range of 17.6 %
     - 178
     - 7
     - 178 at 4
     - locks on the channel at trim 7
   * - 17 % slow
     - pulled, injected 20.3 % above
     - 163
     - 7
     - 178 at 4
     - cal_fail

The check first ran towards zero, which never wraps either, but a pulled ILFD
then passed. Its count follows its distance from trim 0, where A was taken, so a
check back near zero reads A again. With the tt parameter set and the ILFD 15 %
slow, the search ended at +2, the check at −1 read 151 against an A of 152, and
the loop locked 12 % above the channel (6.16 GHz for 5.5 GHz). Checking away
from zero fails that part, and over ILFD offsets from −20 to +20 % at channel 3
no pulled ILFD passed. With end codes sent to the check, the same offsets in
1 % steps with the present tt parameter set end in cal_fail exactly where count
A was pulled (−20 to −16 % and +15 to +20 %), and every other start locks on the
channel with the ILFD locked. That sweep was a probe run outside the bench.

Band search
-----------

Frequency rises with the band code. Each step keeps a band bit when the count
is at most 8N. The last band tested is one of the pair (b, b + 1) around the
target, and the other one gets the next window. The band whose count is nearer
8N is kept, and a tie keeps the band of the search.

An end band is kept only when the channel lies within the part of its tuning
that the loop can use. That reach comes from the span the oscillator bench
measures on the schematic between vctrl = vdd/2 and the ends of the control
range (``make osc CORNER=...``):

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - Band 31 at vdd/2
     - at vdd − 0.15 V
     - Rise
     - Band 0 at vdd/2
     - at 0.15 V
     - Fall
   * - tt
     - 8.718 GHz
     - 11.976 GHz
     - 37.4 %
     - 3.033 GHz
     - 1.546 GHz
     - 49.0 %
   * - ss_hot
     - 7.122 GHz
     - 9.657 GHz
     - 35.6 %
     - 2.581 GHz
     - 1.409 GHz
     - 45.4 %
   * - ff_cold
     - 10.976 GHz
     - 15.097 GHz
     - 37.5 %
     - 3.966 GHz
     - 1.963 GHz
     - 50.5 %

We take ss_hot, where both end bands span least, and credit three quarters of
band 31's span in frequency (26.7 % up from its f(vdd/2)) and two thirds of
band 0's (30.3 % down). With the parameter sets' tuning fits, the top point
sits 54 to 62 mV inside the end of the control range at ss_hot, which leaves
room for the loop's overshoot while it acquires and for the curve flattening
near the end. Band 0 gets less, because the loop pulled in from its edge
overshoots and then settles into the lock window on the zero's tail. At three
quarters the edge case below locked 3.03 µs after reset; at two thirds it
locks at 2.89 µs. A band-31 reach u up means the count may lie
target·u/(1 + u) short and a band-0 reach d down target·d/(1 − d) over, so the
sequencer takes 53/256 of the target short on band 31 (46 counts at N = 28)
and 111/256 over on band 0 (55 counts at N = 16), both rounded down. Band 31
with a count over the target, or band 0 under it, has its neighbour on the other
side of the channel, so only those two directions are limited. Beyond the reach
calibration fails.

At ss_hot a count three inside either limit locks and three beyond fails. Band 0
only carries channel 0 there once the oscillator runs 1.6 times faster than its
law, and the limit lies at 2.33 times. Only the model can make such a shift, so
the bottom limit guards against a fault rather than a corner. With the oscillator at 0.80 of its law, channel 6 at
ss_hot reads 182 on band 31 against 224 and locks at vctrl = 0.43 V, 80 mV
inside the top of the range.

Release and lock detection
--------------------------

div_rst is set for one cycle and falls on a reference edge, together with
preset. pfd_en rises on the next falling edge, half a cycle away from any
reference edge. It stays low from power-up until preset has fallen, and preset
returns only after pfd_en has fallen again, so the pump never runs during a
count or under preset.

Lock is judged by two checks that run side by side. The first is the phase
window. The lock window circuit samples the detector's up and down a fixed
delay after the first of the two edges of every cycle, so ``win_up`` is set
when fdiv lags the reference by more than W_up and ``win_dn`` when it leads by
more than W_down. Both bits are clear when the edges fall within the window.
Note that the trailing latch is also caught set for a while beyond the window,
because the detector's reset pulse holds it (a lag just past W_up sets both
bits), which does not matter here since only "both clear" is used. The bits
change about 0.1 ns after the detector's first edge, which in lock is just
after the reference edge, but out of lock they can change at any time, so they
pass through a two-flop synchroniser on the reference. A cycle is clean when
both synchronised bits are clear. The first three cycles after the detector is
enabled are not counted, because until the first detector event after pfd_en
has left the synchroniser the bits still hold the samples of the last closed
loop.

Locked needs 32 consecutive clean cycles. A loop whose mean frequency is off by
Δf/f drifts by Δf/f × 4 ns a cycle, so it cannot stay inside a window of
W_up + W_down for 32 cycles unless Δf/f < (W_up + W_down) / (32 × 4 ns). The
model bench's schematic runs of the window measure W_up and W_down at 36.5 and
35.5 ps at tt, 45.5 and 43.5 ps at ss_hot and 31.5 and 30.5 ps at ff_cold, so
the bound is 0.070 % at the widest, below the 0.1 % that a fabric may see on
locked. At every corner the window's nearer edge lies more than ten times the
model's rms jitter estimate beyond the loop bench's static phase error. A loop 0.3 % off drifts 12 ps a cycle and stays clean for at most six
cycles in a row.

The second check is the count guard. It toggles
a tick every 32 cycles on the falling edge. The tick crosses into the fdiv
domain through a synchroniser, and fdiv edges are counted between ticks. Every
fdiv edge falls in exactly one window, so the sum of (count − 32) over
contiguous windows is the number of cycles slipped. The first count after
release covers part of a window and is dropped. The guard passes when the sum
stays within ±1 over two windows, and the sum restarts at 0 there. It lets a
loop up to about 3 % off through (review finding R13), so it only backs up the
window, for example when the window's bits are stuck clear. Locked rises on
the first cycle at which the guard has passed and the last 32 cycles were
clean.

Lock is lost, with a lost pulse, on any of these:

* the phase window dirty (either bit set) for four consecutive cycles,
* the sum since the guard passed reaching ±2, which takes two slips (a loop
  railed 0.5 % off slips once every 800 ns),
* no count reaching the reference domain for two windows and four cycles,
  which is what a stopped fdiv gives.

A single dirty cycle in lock is let pass, since a metastable synchroniser or a
stray reference edge can give one, and only lost lock resets the guard. A real
frequency error of 0.1 % keeps the window dirty for hundreds of cycles in a
row, so waiting for four costs 16 ns of reaction time and nothing else. A loop
railed 0.5 % off after lock loses lock 40 ns after the rail. The count guard
alone takes 1.25 µs, as a case with the window's bits stuck clear shows.

A loss clears locked and sets the sticky STATUS.lock_lost, which raises the
interrupt while INT.lock_lost is set. With CTRL.auto_relock set, the sequencer
opens the loop, presets vctrl for 0.1 µs and runs the band search again with the
trim it has. Otherwise it holds the loop as it is, and software restarts it by
writing start. STATUS.window_clean shows the last synchronised cycle of the
window live, which helps at bring-up: it reads 1 in lock, and a loop that
toggles it without locking is near its channel but not settled.

ACQUIRE time-out
----------------

A loop that never settles into the window would otherwise leave the sequencer
in ACQUIRE with every flag low, since lost is raised only after a lock or on
silence. The sequencer therefore counts windows of 32 reference cycles in
ACQUIRE. When 18 windows (2.30 µs) pass without locked, it pulses lost (so
STATUS.lock_lost and the interrupt see the time-out like a loss of lock) and
sets the sticky STATUS.acquire_timeout, which is cleared by writing 1 to it.

* With auto_relock set, the first time-out of a start runs the whole
  calibration again: the loop opens, vctrl is preset with div_rst set, the
  channel's power-up band is loaded and the trim and band searches run as
  after a start.
* With auto_relock clear, the sequencer holds the loop as after a loss of lock
  (HOLD), and software restarts it by writing start.
* The second time-out in the same start ends in FAIL with cal_fail set.

So no start ends with locked, lock_lost, cal_fail and acquire_timeout all low.
A lock clears the attempt, so after a loss that auto_relock follows, the next
time-out recalibrates again rather than failing. The loop opens as it does for
auto_relock: pfd_en falls on the next falling edge and preset returns a cycle
later.

The 18 windows are twice the slowest release-to-lock time in the model,
rounded up to whole windows. The slowest in the logic bench is 1.14 µs, channel
0 three counts inside band 0's reach at ss_hot, whose phase takes a long tail
into the window after the frequency has settled. The sweep described under
Verification is slowest at 1.02 µs (ss_hot, oscillator at 0.80 of its law,
channel 6). A loop railed off channel 6 from its release times out 4.05 µs
after reset, and with auto_relock it recalibrates and fails at 8.09 µs. It
never raises locked, at any of the three corners, from 0.3 % to 10 % off either
way.

Failures
--------

Calibration fails when the check window moves, when the band search ends on an
end band outside its reach, or at the second ACQUIRE time-out of a start. The
sequencer then parks with preset set and pfd_en low, and STATUS.cal_fail stays
set until the next start.

Clock domains
-------------

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Clock
     - Logic
   * - ref
     - registers, sequencer, counter gate (falling edge), pfd_en (falling
       edge), window synchroniser, lock verdict and timeout
   * - cnt_tap
     - gate synchroniser and the count
   * - fdiv
     - tick synchroniser and the fdiv count

The cnt_tap and fdiv domains reset asynchronously, and their reset release
goes through two flops of their own clock. The count and the fdiv count cross
back to the reference as buses that are still when read. The flow bounds every
crossing by one period of the clock that receives it (a maximum delay that
ignores clock latency, with hold cut) rather than cutting it, so the buses stay
timed. win_up and win_dn come from flops clocked by the detector's edges and
enter the window synchroniser as asynchronous inputs, so the flow leaves them
untimed.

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
   * - win_up, win_dn
     - in
     - lock window samples: fdiv later than the reference by more than W_up,
       earlier by more than W_down; asynchronous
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
       cal_fail, [7] channel_error (sticky, write 1 to clear), [8]
       acquire_timeout (sticky, write 1 to clear), [9] window_clean (live,
       read only)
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
     - 25 cycles of preset with div_rst set, after start or the first
       time-out with auto_relock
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
     - loop closed, before and after lock; ACQUIRE times out after 21
       windows
   * - 10
     - HOLD
     - lock lost or ACQUIRE timed out, with auto_relock clear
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
with the edges it returns, at 50 % duty and to 1 ps. It drives win_up and
win_dn with the model's window samples, each at its own time, which may fall
in the next period. The model reads its up latch reset_pulse + window_up after
the first latch of a cycle sets, and its down latch reset_pulse + window_down
after it, so with fdiv lagging by τ the up latch (cleared at τ + reset_pulse)
reads set exactly when τ > window_up. A parameter set without window_up and
window_down stops the plant with an error. Every case also checks that no
output is unknown, that no edge or sample was driven late and that pfd_en is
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
   * - r9_ilfd_fast_15_percent, r9_ilfd_slow_15_percent,
       r9_ilfd_slow_17_percent
     - an ILFD pulled during count A ends in cal_fail with the loop open, one
       locked then locks on the channel, and locked is never high with the
       oscillator more than 1 % off the channel
   * - s5_tracking_plus_5_percent, s5_tracking_minus_5_percent
     - ±5 % tracking error locks, and the check window runs three codes from
       the trim without wrapping
   * - s1_ss_hot_channel_0 and 6, s1_ff_cold_channel_0 and 6
     - end channels at the slow and fast corners
   * - s1_end_code_top_within_reach, s1_end_code_bottom_within_reach
     - an end band 3 % short of the channel is kept and locks
   * - s1_end_code_top_15_percent_short
     - channel 6 15 % above band 31's f(vdd/2) at tt is kept on band 31 and
       locks
   * - band_out_of_reach
     - channel 6 10 % above band 31's f at the top of the control range at tt:
       no band reaches it and calibration ends with cal_fail within 5 µs of
       reset
   * - r12_ss_hot_channel_6_oscillator_slow,
       r12_ff_cold_channel_0_oscillator_fast
     - the oscillator at 0.80 of its law at ss_hot locks channel 6 on band 31,
       and at 1.10 at ff_cold channel 0 on band 0
   * - r12_ss_hot_trim_top, r12_ff_cold_trim_bottom
     - the ILFD 5 % below its ratio at ss_hot (channel 3) and 8 % above at
       ff_cold (channel 6): the search ends on 7 and −8, the check runs at 4
       and −5, and the loop locks with the ILFD locked
   * - r12_ss_hot_top_edge_inside, r12_ss_hot_top_edge_beyond,
       r12_ss_hot_bottom_edge_inside, r12_ss_hot_bottom_edge_beyond
     - at ss_hot an end-band count three inside the credited reach locks, and
       three beyond ends with cal_fail
   * - r12_ss_hot_channel_6_oscillator_out_of_reach
     - the oscillator at 0.6 of its law at ss_hot: channel 6 ends with cal_fail
       within 5 µs of reset
   * - r13_railed_from_release_minus_3_percent,
       r13_railed_from_release_plus_3_percent
     - the oscillator railed 3 % off channel 6 from its release at tt with
       auto_relock clear: locked never rises, and one time-out ends in HOLD
       with lock_lost, acquire_timeout and the interrupt set; acquire_timeout
       clears by writing 1 to it
   * - r13_CORNER_railed_plus_X_percent, r13_CORNER_railed_minus_X_percent
     - at tt, ss_hot and ff_cold, channel 6 with auto_relock, the oscillator
       railed 0.3, 1, 3 and 10 % either way from its release: locked is never
       high with the oscillator more than 0.1 % off the channel, and the run
       ends in FAIL after two time-outs and one recalibration
   * - r13_tt_slow_acquisition, r13_ss_hot_slow_acquisition,
       r13_ff_cold_slow_acquisition
     - channel 6 with BAND.override two bands below the band the search keeps,
       so vctrl climbs 25 to 30 mV: the loop locks before the time-out and
       locked is never high more than 0.1 % off
   * - r13_window_dirty_cycles_in_lock
     - the window's bits forced set in lock: one or three dirty cycles in a
       row leave lock alone, four drop it with lock_lost
   * - acquire_timeout_recalibrates
     - the first time-out recalibrates and the loop locks once the rail is
       lifted, and after a lock and a loss with auto_relock the next time-out
       recalibrates again
   * - r8_railed_plus_half_percent, r8_railed_minus_half_percent,
       r8_railed_plus_2_percent
     - a loop railed off after lock sets lock_lost and the interrupt within
       2 µs
   * - r13_window_stuck_clean_railed_plus_half_percent
     - the same at 0.5 % with the window's bits stuck clear, so that the count
       guard alone must drop lock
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
for the model bench, and ``tb/reach.py`` the starts of its rows
calibration_reach and trim_reach. Both run each start through the same routine
(``run_from_reset`` in ``tb/plant.py``).

``python3 -u tb/logic_bench.py --sweep`` runs only ``acquisition_sweep``, a
cocotb test that the bench leaves out. It starts every channel from reset with
each parameter set, at the oscillator's law, at 0.80 and 1.10 of it, and with
the ILFD 5 % either side of its ratio (105 starts, about 37 CPU seconds), and
prints each release-to-lock time and the slowest. A start that does not lock,
or locks only after a time-out, makes it fail.

``tests/test_logic_bench.py`` checks the bench's own
parsing, the sweep's case selection and its slowest run, the state entries,
flag edges, time-outs and off-channel locks taken from the plant's samples, the
plant's refusal of a parameter set without a window, the reset test on a stub
with an unreset output, and the counter on
known cnt_tap periods (440 ps to 2.17 ns), across the low half's wraps and
saturation, against the testbench's own tally of gated edges. Four deliberate
bugs in ``tests/faults/counter_*.patch`` (a carry one edge late, a sticky bit
never set, a sticky bit kept over a restart, a restart that loads 0) are each
applied to a copy, and the counter tests must fail on each. ``yosys -s tb/synth_check.ys`` (with TMPDIR=/tmp) fails
on any latch.

Two deliberate bugs in the lock detector are kept in ``tests/faults``, and the
logic bench must fail with each. ``lock_detect_one_clean_cycle.patch`` takes
lock after one clean cycle instead of 32. A loop railed 0.3 or 1 % off crosses
the window every 100 to 330 cycles and is then called locked, so 13 of the
railed r13 cases fail (all the 0.3 and 1 % cases and 3 % high at ss_hot).
``lock_detect_window_alone.patch`` makes the count guard judge each window
alone. The window then drops a slipping loop by itself, so only
r13_window_stuck_clean_railed_plus_half_percent fails, because a loop that
slips once every few windows never gives a window that is 2 off.

Results
-------

The figures below come from the model, through ``tb/logic_bench.py`` on the
parameter sets of tt, ss_hot and ff_cold in ``tests/cases``, whose lock window
edges are the model bench's measurements of the window circuit (``make logic``
on commit 39260fe). Every channel at tt locks 2.04 to 2.22 µs after the reset
release, and the end channels at ss_hot and ff_cold 2.04 to 2.35 µs. The
release-to-lock time is 0.29 to 0.60 µs, set by how long the phase takes to
come within the window and stay there for 32 cycles. A loop railed 0.5 % off
after lock loses it 40 ns after the rail (36 ns at 2 %), and a stopped fdiv
36 ns after it stops. With the window's bits stuck clear the count guard drops
the 0.5 % loop after 1.27 µs. All 71 cases pass, and the bench takes about
70 CPU seconds.

The slowest case is r12_ss_hot_bottom_edge_inside, channel 0 at ss_hot with the
oscillator three counts inside band 0's credited reach, which locks 2.89 µs
after reset. Its loop pulls in from about 45 % over the channel, overshoots to
about 2.8 % under it and then settles on the zero's tail of about 150 ns, so most of
its 1.14 µs from release to lock is the phase coming into the window. The count
detector used to call such a loop locked 0.66 µs after the release, when the
oscillator was still 1.0 % below the channel.

Every railed r13 case ends with flags set and never raises locked, as listed
below (µs from the reset release, time-outs at 4.05 and 8.09 µs).

.. list-table::
   :header-rows: 1
   :widths: 26 12 12 12 38

   * - Case
     - tt
     - ss_hot
     - ff_cold
     - End
   * - railed ±0.3, ±1, ±3, ±10 %, auto_relock
     - never locked
     - never locked
     - never locked
     - FAIL at 8.09 with lock_lost, cal_fail and acquire_timeout
   * - railed ±3 %, auto_relock clear
     - never locked
     -
     -
     - HOLD from 4.05 with lock_lost and acquire_timeout
   * - slow acquisition
     - 1.54
     - 1.60
     - 1.40
     - LOCKED, 0.60, 0.66 and 0.46 µs after the release

An out-of-reach channel ends with cal_fail 1.75 µs after reset. The reset test
finds no unknown output bit. Yosys maps the logic to 194 flip-flops and no
latch.

The sweep gives these slowest release-to-lock times, in µs (model, parameter
sets of ``tests/cases``, ``tb/logic_bench.py --sweep`` on commit 39260fe).
Every start locks once, within 2.78 µs of reset.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - Law
     - Oscillator 0.80
     - Oscillator 1.10
     - ILFD +5 %
     - ILFD −5 %
   * - tt
     - 0.47
     - 0.47
     - 0.51
     - 0.48
     - 0.48
   * - ss_hot
     - 0.60
     - 1.02
     - 0.54
     - 0.58
     - 0.60
   * - ff_cold
     - 0.42
     - 0.43
     - 0.50
     - 0.43
     - 0.43

The figures move in steps of a reference cycle, since locked now rises on the
32nd clean cycle once the count guard has passed. ``python3 tb/reach.py
tests/cases/model_ss_hot.json`` locks all 28 starts 2.03 to 2.77 µs after
reset, and the model bench's lock time (``make model`` on commit 39260fe) is
2.218, 2.346 and 2.170 µs at tt, ss_hot and ff_cold.

``make flow`` on commit 39260fe gives a setup slack of +60.9 ps and a hold
slack of +25.3 ps at the slow corner, +255.7 ps and +19.1 ps at the fast one,
and no routing violation, with 194 registers among 2379 cells (266.7 µm² of
standard cells, 43.8 % core utilisation).
