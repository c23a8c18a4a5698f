CI budget
=========

CI must end within 60 minutes on two cores, and every stage has a budget that
is held by measurement on two cores. make check prints each stage's time, and
a watchdog at twice the budget turns a hang into a failure that names the
stage. A stage over its budget is redesigned, and its watchdog is never
loosened.

The figures below come from .ci/run in fresh clones of commit 6a1a6b3 with an
empty HOME on 2026-12-20, once under taskset -c 0,1 and once on all eight
cores of the same machine.

.. list-table::
   :header-rows: 1

   * - stage
     - budget on 2 cores
     - 2 cores
     - 8 cores
   * - cells (Magic)
     - 2 min
     - 1.4 s
     - 1.4 s
   * - klvs (KLayout LVS)
     - 2 min
     - 13.9 s
     - 20.5 s
   * - hardening (the add-on deck)
     - 1 min
     - 3.1 s
     - 4.3 s
   * - liberty (characterisation, both corners side by side)
     - 12 min
     - 104.0 s
     - 112.3 s
   * - tests (two test files at a time)
     - 2 min
     - 70.8 s
     - 60.2 s
   * - signoff (with the narrowed-band fault)
     - 24 min
     - 62.7 s
     - 34.5 s
   * - .ci/run in all
     - 60 min
     - 256 s
     - 233 s

The architecture's 3 minutes for KLayout LVS and the hardening deck are split
between their two stages. The block flow (8 minutes) is not built yet, and
the signoff stage does not yet hold the upset bench, so these times do not
yet show the planned total of 51 minutes. The eight-core run is no faster
than the two-core one where a stage runs on one core, and the machine's
other load moves single-core stage times by about 10%.

Characterisation
----------------

Each corner runs in one ngspice session on one core, and the two corners run
side by side. In the run of 6a1a6b3 each corner took 245 transients: 49 for
rh_inv_1 (one side state) and 196 for rh_xor2_1 (four side states, each
transient timing both outputs), and a leakage operating point for every input
vector.

.. list-table::
   :header-rows: 1

   * - corner
     - transients
     - 2 cores
     - 8 cores
   * - tt
     - 245
     - 98.2 s
     - 106.5 s
   * - ss
     - 245
     - 89.5 s
     - 103.3 s

That is about 0.4 s a transient. At that rate the library of the plan, with
about 4,200 transients a corner, would take about 28 minutes a corner against
its 12-minute budget. The budget is to be measured on rh_fa_1 at ss before
the method is fixed, and that cell is not built yet, so the row
plan:budget:ci in signoff/pending stays open.
