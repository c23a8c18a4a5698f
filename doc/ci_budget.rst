CI budget
=========

CI must end within 60 minutes on two cores, and every stage has a budget that
is held by measurement on two cores. make check prints each stage's time, and
a watchdog at twice the budget turns a hang into a failure that names the
stage. A stage over its budget is redesigned, and its watchdog is never
loosened.

The figures below come from .ci/run in fresh clones of commit 47d0f83 with an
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
     - 1.2 s
     - 1.4 s
   * - klvs (KLayout LVS)
     - 3 min
     - 17.2 s
     - 16.2 s
   * - liberty (characterisation, both corners side by side)
     - 12 min
     - 101.5 s
     - 99.5 s
   * - tests
     - 2 min
     - 68.1 s
     - 62.1 s
   * - signoff
     - 24 min
     - 52.9 s
     - 14.1 s
   * - .ci/run in all
     - 60 min
     - 242 s
     - 194 s

The block flow (8 minutes) and the hardening deck are not built yet, and the
signoff stage does not yet hold the upset bench, so these times do not yet
show the planned total of 51 minutes.

Characterisation
----------------

Each corner runs in one ngspice session on one core, and the two corners run
side by side. In the run of 47d0f83 each corner took 245 transients: 49 for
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
     - 92.3 s
     - 94.3 s
   * - ss
     - 245
     - 95.4 s
     - 87.6 s

That is about 0.38 s a transient. At that rate the library of the plan, with
about 4,200 transients a corner, would take about 27 minutes a corner against
its 12-minute budget. The budget is to be measured on rh_fa_1 at ss before
the method is fixed, and that cell is not built yet, so the row
plan:budget:ci in signoff/pending stays open.
