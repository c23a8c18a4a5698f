CI budget
=========

CI must end within 60 minutes on two cores, and every stage has a budget that
is held by measurement on two cores. make check prints each stage's time, and
a watchdog at twice the budget turns a hang into a failure that names the
stage. A stage over its budget is redesigned, and its watchdog is never
loosened.

The figures below come from .ci/run in a fresh clone of commit 8d64579 with
an empty HOME on 2026-12-21 under taskset -c 0,1, with rh_inv_1, rh_xor2_1,
rh_mux2_1, rh_fa_1 and rh_famirror_1 built, the first block rh_acc8 placed
and routed, and the upset bench and four faults in signoff.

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
     - 38.8 s
   * - hardening (the add-on deck)
     - 1 min
     - 3.6 s
   * - liberty (characterisation, both corners side by side)
     - 12 min
     - 820.5 s, over
   * - block (the flow of rh_acc8 and OpenSTA at tt and ss)
     - 8 min
     - 263.8 s
   * - truth (Icarus Verilog on the adder's truth table)
     - 1 min
     - 0.1 s
   * - blocksim (Icarus Verilog on the block's testbench)
     - 1 min
     - 0.2 s
   * - tests (two test files at a time)
     - 2 min
     - 100.5 s
   * - signoff (with the upset bench, the routed block and four faults)
     - 24 min
     - 951.0 s
   * - .ci/run in all
     - 60 min
     - 2,183 s

The architecture's 3 minutes for KLayout LVS and the hardening deck are split
between their two stages, and the block's testbench has a minute of its own.
The block stage runs after the Liberty stage and reads the committed LEF and
Liberty, so it does not wait on the characterisation's output. The Liberty
stage is over its budget, and the row plan:budget:ci in signoff/pending
holds it until the stage is redesigned.

Characterisation
----------------

Each corner runs in one ngspice session on one core, and the two corners run
side by side. In the run of 8d64579 each corner took 1,715 transients: 49 for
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
     - 809.9 s
   * - ss
     - 1,715
     - 771.7 s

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
each core. In the run of 8d64579 it used 428.6 CPU-seconds at tt and 429.4 at
ss, against the budget of 14 CPU-minutes a corner, and the spec check took
543 s of signoff's 951.0 s. Its minutes setting (19) is twice the longest CPU
time of a corner measured on two cores while the bench was written (571 s at
ss).

Block
-----

The flow's own log of the run of 8d64579 gives 207 s for rh_acc8 from
synthesis to the final GDS on two cores: 81 s in global routing and 113 s in
detailed routing, most of both in pin access, which each of the two routers
computes (doc/block.rst), 5 s in clock tree synthesis and 3 s each in the
GDS merge and the final report. The rest of the stage is OpenSTA and the hand
check at both corners. In signoff the routed check (DRC and LVS of the
block) took 562 s and the faults check 331 s, side by side with the upset
bench; the fault power_after_dont_touch runs the flow once more in a copy.
