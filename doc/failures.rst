Design failures
===============

Each note gives what failed, why, and what was changed.

Settling run stopped on a time step
-----------------------------------

The loop's settling run (transistor detector, pump, filter and biases with the
behavioural oscillator) stopped with "timestep too small" whenever the largest
step was above about 5 ps. A single kit inverter driven from a pulse source
stopped the same way at 10 to 25 ps. With trapezoidal integration the charge of
the BSIM-CMG gates rang on nodes driven through a resistor or held by a voltage
source, and Newton failed at the next breakpoint. The settling run now uses Gear
integration with a 5 ps step limit. It costs about 570 CPU seconds for 1 µs at
tt, which sets the loop bench's length.

Operating point of the settling run
-----------------------------------

The operating point of the settling run failed in source stepping on the
behavioural phase node. Giving that node its initial value with ``.ic``, next to
vctrl and the C1 node, lets it converge in gmin stepping.

Lock counted across a sign change
---------------------------------

The first lock check counted feedback edges between consecutive reference
edges. As the phase error swung from lagging to leading during settling, one
interval held two feedback edges and the next none, so a settled loop was called
unlocked. The count now uses windows centred on each reference edge.

Whole deck from initial conditions
----------------------------------

Starting the whole transistor deck with ``uic`` from the analog operating point
did not hold that point: the first step kicked vbp from 0.34 V to 0.93 V and the
bias collapsed, then needed tens of nanoseconds to start again. Starting from
zero with a supply ramp left the ring and the ILFD at their symmetric point for
several nanoseconds. The whole deck now finds a true operating point. Its analog
part is solved alone with vctrl held and given as node sets, the detector's
latches and the divider's flops get initial states, and a 1 GΩ shunt on every
node lets the TSPC dynamic nodes settle. Without the shunt the divider alone had
no operating point.

Analog operating point at ff_cold
---------------------------------

The analog operating point with vctrl held failed at ff_cold in every stepping
method with a 1 TΩ shunt. A 1 GΩ shunt converges.

Early feedback edge at start-up
-------------------------------

In the first CI run the detector's input chain made one falling edge while it
settled from its initial state, at 0.6 ns, and the bench took it for the first
feedback edge after release. The reference was then placed 9 ns early and tt was
judged unlocked. Edges before the release are now ignored.

Settling run at ff_cold
-----------------------

Open. At ff_cold the settling run stops 45 ps after its start with a vanishing
time step at the 5 ps step limit. A 2 ps limit runs, but costs about 2.5 times
as much, which the CI time does not allow. lock_corners and static_phase_error
are listed as pending for it.

Static phase error over ten cycles
----------------------------------

Open. The transistor run starts at the offset the settling run settled to, but
the oscillator in the whole deck still drifts while its biases settle, by about
0.5 % at first and decaying over about 15 ns. At ss_hot the offset moved from
−2.9 ps to 63 ps over the ten cycles, so the row reads the drift. The fix is a
longer start-up before the reference begins, or a start from a settled state of
the whole deck; both cost run time that has to be found first.

Transistor run at tt not locked
-------------------------------

Open. In the CI run the tt transistor run started 0.9 ps from the settled offset,
then the feedback fell up to 700 ps behind over the next cycles and was coming
back (346 ps at the tenth). The ring-cycle count also took the detector chain's
start-up edge as a feedback edge, so its first interval read 54 ring cycles.
Both point at the whole deck's start: the oscillator and its biases are not
settled when the reference starts, and edges before release must be dropped in
every count, not only in the search for the first edge.
