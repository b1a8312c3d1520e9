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
