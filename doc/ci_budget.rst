CI budget
=========

CI must end within 60 minutes on two cores, and every stage has a budget that
is held by measurement on two cores. make check prints each stage's time, and
a watchdog at twice the budget turns a hang into a failure that names the
stage. A stage over its budget is redesigned, and its watchdog is never
loosened.

The figures below come from .ci/run in a fresh clone of commit 253dc35 with
an empty HOME on 2026-12-21 under taskset -c 0,1, with rh_inv_1, rh_xor2_1,
rh_mux2_1, rh_fa_1 and rh_famirror_1 built and the upset bench in signoff.

.. list-table::
   :header-rows: 1

   * - stage
     - budget on 2 cores
     - 2 cores
   * - cells (Magic)
     - 2 min
     - 4.1 s
   * - klvs (KLayout LVS)
     - 2 min
     - 38.9 s
   * - hardening (the add-on deck)
     - 1 min
     - 4.5 s
   * - liberty (characterisation, both corners side by side)
     - 12 min
     - 816.0 s, over
   * - truth (Icarus Verilog on the adder's truth table)
     - 1 min
     - 0.1 s
   * - tests (two test files at a time)
     - 2 min
     - 92.4 s
   * - signoff (with the upset bench and three faults)
     - 24 min
     - 669.7 s
   * - .ci/run in all
     - 60 min
     - 1,626 s

The architecture's 3 minutes for KLayout LVS and the hardening deck are split
between their two stages. The block flow (8 minutes) is not built yet, so
these times do not yet show the planned total of 51 minutes. The Liberty
stage is over its budget, and the row plan:budget:ci in signoff/pending holds
it until the stage is redesigned.

Characterisation
----------------

Each corner runs in one ngspice session on one core, and the two corners run
side by side. In the run of 253dc35 each corner took 1,715 transients: 49 for
rh_inv_1, 294 for rh_mux2_1, 196 for rh_xor2_1, and 588 each for rh_fa_1 and
rh_famirror_1 (every side state at every grid point, each transient timing
every output that switches), and a leakage operating point for every input
vector.

.. list-table::
   :header-rows: 1

   * - corner
     - transients
     - 2 cores
   * - tt
     - 1,715
     - 804.8 s
   * - ss
     - 1,715
     - 783.2 s

That is about 0.46 s a transient, and the two adders hold about seven tenths
of the transients. In the run of 1bab939, before rh_famirror_1, the four
other cells took 527.9 s. The step test fails with reltol=1e-4 or trtol=7,
and on one transient of rh_famirror_1 a step limit of the window over 25
gave 301 time points against 321, because the local truncation error sets
the step on the edges. The stage therefore needs fewer transients or more
than one core a corner. At the same rate the library of the plan, with about 4,200
transients a corner, would take about 32 minutes a corner.

Upset bench
-----------

signoff runs the bench once for each corner, over one ngspice session for
each core. In the run of 253dc35 it used 479.3 CPU-seconds at tt and 447.8 at
ss, against the budget of 14 CPU-minutes a corner, and the spec check took
573 s of signoff's 669.7 s. Its minutes setting (19) is twice the longest CPU
time of a corner measured on two cores while the bench was written (571 s at
ss).
