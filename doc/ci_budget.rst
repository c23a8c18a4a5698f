CI budget
=========

CI must end within 60 minutes on two cores, and every stage has a budget that
is held by measurement on two cores. make check prints each stage's time, and
a watchdog at twice the budget turns a hang into a failure that names the
stage. A stage over its budget is redesigned, and its watchdog is never
loosened.

The figures below come from .ci/run in a fresh clone of commit 1bab939 with
an empty HOME on 2026-12-21 under taskset -c 0,1, with rh_inv_1, rh_xor2_1,
rh_mux2_1 and rh_fa_1 built.

.. list-table::
   :header-rows: 1

   * - stage
     - budget on 2 cores
     - 2 cores
   * - cells (Magic)
     - 2 min
     - 2.9 s
   * - klvs (KLayout LVS)
     - 2 min
     - 36.0 s
   * - hardening (the add-on deck)
     - 1 min
     - 4.2 s
   * - liberty (characterisation, both corners side by side)
     - 12 min
     - 527.9 s
   * - truth (Icarus Verilog on the adder's truth table)
     - 1 min
     - 0.1 s
   * - tests (two test files at a time)
     - 2 min
     - 80.6 s
   * - signoff (with three faults)
     - 24 min
     - 143.6 s
   * - .ci/run in all
     - 60 min
     - 796 s

The architecture's 3 minutes for KLayout LVS and the hardening deck are split
between their two stages. The block flow (8 minutes) is not built yet, and
the signoff stage does not yet hold the upset bench, so these times do not
yet show the planned total of 51 minutes.

Characterisation
----------------

Each corner runs in one ngspice session on one core, and the two corners run
side by side. In the run of 1bab939 each corner took 1,127 transients: 49 for
rh_inv_1, 294 for rh_mux2_1, 196 for rh_xor2_1 and 588 for rh_fa_1 (every
side state at every grid point, each transient timing every output that
switches), and a leakage operating point for every input vector.

.. list-table::
   :header-rows: 1

   * - corner
     - transients
     - 2 cores
   * - tt
     - 1,127
     - 518.6 s
   * - ss
     - 1,127
     - 510.3 s

That is about 0.46 s a transient, most of it in rh_fa_1. At that rate the
library of the plan, with about 4,200 transients a corner, would take about
32 minutes a corner against its 12-minute budget, so the row plan:budget:ci
in signoff/pending stays open.
