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
