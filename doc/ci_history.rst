CI run time and CPU
===================

CI runs ``bash .ci/run``, which runs pytest and then ``signoff run
signoff/hurtleclk.toml``, and its ``times`` at exit gives the CPU of
everything it ran. With the flow, a run must fit in 25 minutes and 140
CPU-minutes.

Runs
----

.. list-table::
   :header-rows: 1

   * - Commit
     - What ran
     - Wall
     - CPU
     - Verdict
   * - bf27115
     - the same decks as 130c56d less the flow
     -
     - 84.7 user CPU-minutes
     -
   * - b6b6907 to 3cfeed9
     - four runs on clean clones
     -
     - 121.7 to 149.5 CPU-minutes
     -
   * - 130c56d
     - a clean clone with an empty HOME on 8 cores, the spec rows taking 380 s
       and the planted faults 306 s of the wall time
     - 11.9 minutes
     - 34.3 user and 0.8 system CPU-minutes
     - SIGNOFF OPEN, exit 0
   * - 2273962
     - the whole run
     - 12.1 minutes
     - 36.2 CPU-minutes
     - SIGNOFF OPEN
   * - 64c268f
     - a clean clone with an empty HOME on 8 cores, on a machine about three
       times slower than for 2273962 (the osc bench at tt took 117 CPU
       seconds against 39)
     - 19.6 minutes
     - 87.3 user and 1.9 system CPU-minutes
     - SIGNOFF PASS, exit 0

In the run of 130c56d the flow bench took 467 CPU seconds and its planted
fault about as much, so the flow is now close to half of the run's CPU.

Where the CPU goes
------------------

signoff starts every bench at every corner together. Every ngspice run holds
one of as many slots as the machine has CPUs (lock files in ``build/slots``),
so the benches' pools together never run more decks than there are cores. A
bench's CPU seconds still depend on the load: sixteen copies of one deck at
once took a fifth more CPU than eight at a time.

The CPU of the same benches also moves with the machine's own speed. The
oscillator bench at tt took 170 CPU seconds in the run of bf27115 and 38 in the
run of 130c56d. If the flow slowed by the benches' factor of about 4.4, the
run of 130c56d would come near the 150 CPU-minutes at bf27115's speed. No run
on a slower machine was made.
