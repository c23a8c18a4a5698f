The first block, rh_acc8
========================

rh_acc8 is the first version of the block of the architecture (section
Block): an 8-bit accumulator for a checksum unit, in which the library's
first cells are placed and routed beside kit cells, judged by signoff's
routed check and timed at tt and ss. The full block, with rh_facon_1,
rh_facin_1, rh_fa_2, rh_maj3_1, rh_ha_1 and the rest, waits for those cells
and stands in signoff/pending as plan:block:rh_acc8_full.

Function
--------

Every clock edge the register takes the data word when load is high, and
otherwise the sum of the accumulator, the data word and the carry flag::

    {carry, acc} <= load ? {1'b0, data} : acc + data + carry

The carry flag is the deferred end-around carry of a ones'-complement
checksum: each word's carry out is added into the next word, so the
ones'-complement sum of a sequence is acc plus carry once the words end.

block/rh_acc8.v instantiates the rh cells by name:

- eight rh_fa_1 in a ripple chain, its carry in the carry flag;
- eight rh_famirror_1, a duplicate chain on the same inputs;
- eight rh_xor2_1, comparing the two sums bit by bit (their XN outputs are
  left open);
- eight rh_mux2_1, choosing load or sum;
- one rh_inv_1, inverting load for the carry flag's clear.

Yosys builds the rest from the kit: the ten flip-flops (sg13g2_dfrbpq_1 for
acc, carry and err), the OR of the eight compare bits into err (two
sg13g2_nor4_2 and a sg13g2_nand2_1) and the AND of the carry flag
(sg13g2_and2_1); the flow adds eleven sg13g2_buf_1 on ports, one more on
the reset net and three sg13g2_buf_4 in the clock tree. err rises one edge
after the two sums differ in any bit. The compare flags a difference between
the two sums that holds at a clock edge. It does not flag an upset of a
flip-flop, because the register is not duplicated. Nor does it flag a
transient on the main chain's sum that arrives shortly before the edge. Such
a transient reaches acc through rh_mux2_1 sooner than it reaches err through
rh_xor2_1 and the OR, so acc can take a wrong sum while err stays low. The
last carry of the duplicate chain is left open, because the first version
compares the sums only (the full block votes the carry flag with
rh_maj3_1).

Testbench
---------

``make block-sim`` runs block/rh_acc8_tb.v in Icarus Verilog on the RTL with
the cells' committed Verilog views, specify delays on, through block/sim.tcl.
The vectors are zero, all ones, every carry chain length from 0 to 8 bits
(k ones plus one), the carry flag carried through all eight bits (0 + ff +
1), two loads each followed by an add, and 200 words from a fixed seed (1)
with load one time in eight. Each result (acc, carry and err) is checked at
the falling edge against the testbench's own model, with err low
throughout. Then bit 3 of the duplicate sum is held at the opposite of the
adder's sum for two edges, once with load low and once with load high, and
err must be high after each; after the release it must be low again. In the
CI run of 2678033 all 233 vectors passed. ``make block-kit`` first runs the
same testbench on the kit-only RTL below (macro RH_ACC8_KIT), where all 233
passed too in the run named there.

Flow
----

``make block`` runs OpenROAD-flow-scripts on its ihp-sg13g2 platform from
synthesis to the final GDS in build/block (logs in build/block/logs, the
flow's output in build/block/flow.log) and copies 6_final.odb, .gds, .v, .sdc
and .spef to build/block. block/config.mk, block/common.mk and
block/constraint.sdc set:

- the rh LEF in ADDITIONAL_LEFS, the rh Liberty in ADDITIONAL_TYP_LIBS and
  ADDITIONAL_SLOW_LIBS (design review DR1) and the GDS that make cells
  builds in ADDITIONAL_GDS;
- PRE_FLOORPLAN_TCL (block/pre_floorplan.tcl), which connects every
  instance's VDD and VSS and then sets dont_touch on every rh instance
  (DR15); its log line reads "dont_touch on 33 rh instances";
- an 82.08 um by 79.38 um die with a core of 123 sites by 15 rows, from
  (11.52, 11.34) to (70.56, 68.04) um, its corner on the 0.48 um site grid
  and the 3.78 um row grid, so that the cells sit at 60% core utilisation
  or more, where users place cells (design review DR29); block/common.mk
  derives both areas from the counts of sites and rows and of the margin's
  sites and rows;
- PDN_TCL (block/pdn.tcl), the platform's grid with a ring of two 2.2 um
  rails 2.0 um from the core, which ends 8.4 um out where the platform's
  ring needs 17.5 um, and PLACE_DENSITY_LB_ADDON of 0.2, which sets global
  placement's target a fifth of the way from the placer's lower bound to
  full density, so that it follows the cells as they grow;
- FILL_CELLS of sg13g2_fill_1 and sg13g2_fill_2 alone, because the kit's
  decap cells break M1.b;
- the platform's own routing tracks (DR11), a 10 ns clock, and 2 ns of
  input and output delay on every other port.

In the CI runs of 8d64579 and 2678033 (after rh_mux2_1 grew from 12 to 13
sites) the detailed router found an access point for every pin and ended
with no violation, with the block at about 20% core utilisation in a 140 um
die. In the CI run of 87dd4e2, with rh_fa_1 and rh_famirror_1 redrawn
without horizontal Metal2 and the block in the die above, the flow reports
2353 um2 of cells at 70% core utilisation (the Design area line of
5_2_route.log, which leaves out the fill cells; 67% after floorplanning,
before the flow's buffers), and the detailed router ends with no violation
and the kit's DRC and LVS of the routed block are clean. A run on 2026-12-21 before that
commit, with the LEF as Magic writes it, routed as cleanly, but signoff's
routed check found 8 V1.b errors in the kit's DRC: the router's Via1 lay
0.03 to 0.13 um from a Via1 inside rh_fa_1 and rh_famirror_1, against the
0.22 um of V1.b, because Magic's LEF leaves out the cut layers. The
template now adds every Via1 it paints to the LEF's obstructions, and the
routed block has no DRC error.

Most of the flow's time goes to pin access, which the global router and the
detailed router each compute. In a probe on that earlier run's
5_1_grt.odb, with one thread and the instances of one master kept at a
time, pin access took 68.5 s for the eight rh_fa_1, 40.6 s for the eight
rh_famirror_1, 35.2 s for the eight rh_mux2_1, 20.8 s for the eight
rh_xor2_1 and 31.3 s for the 29 kit cells. Two probes with other
placements (PLACE_DENSITY 0.4, and one site of padding in detailed
placement), also with the earlier LEF, both left Metal2 spacing violations
at rh_fa_1's S and CO pins to the router's stubborn-tile iterations, and
still held 2 violations each when they were stopped after about 8 minutes
of detailed routing; the placement of the default density routes in about
2 minutes. In the CI run of 8d64579 the flow took 207 s on two
cores, 81 s of them in global routing and 113 s in detailed routing, and the
block stage with OpenSTA 263.8 s of its 8 minutes (doc/ci_budget.rst). In
the CI run of 2678033, on eight cores shared with other work, the flow took
247 s (77 s in global routing, 153 s in detailed routing) and the stage
317.0 s, and in that of 87dd4e2 the flow took 204 s (84 s and 107 s) and
the stage 265.1 s. A
change that moves rh_fa_1's pins or the placement may bring the long
iterations back.

Sign-off
--------

signoff/rh.toml names build/block/6_final.odb and 6_final.gds under
[routed]. In the CI runs of 8d64579, 2678033 and 87dd4e2 signoff's routed
check passed: every row cell as now drawn, the kit's DRC with no violation, and LVS with 1240
devices matching. The fault power_after_dont_touch
(tests/faults/power_after_dont_touch.patch) connects power after dont_touch;
the flow then skips every rh instance in its power connection (ODB-0383),
and in a run of the patched flow on 2026-12-21 LVS of the routed block
failed with the rails of all 33 rh instances unmatched (66 nets), while DRC
passed. signoff's faults check plants it in CI, and in the CI run of
8d64579, 2678033 and 87dd4e2 it was caught by the routed check's LVS in
the same way.

Timing and area
---------------

block/sta.tcl runs OpenSTA on the routed netlist with the parasitics that
the flow extracts (OpenRCX, 6_final.spef) and the kit's and the rh Liberty of
the corner (tt: 1.20 V, 25 C; ss: 1.08 V, 125 C). The chain is the path
from the carry flag register's clock pin to its own D pin, which passes
every carry of the adder, counted from the clock's arrival at that pin.
The platform gives OpenRCX one set of rules, so the ss figures use the same
typical wires as the tt ones; only the cells' Liberty changes. The area is
the sum of the Liberty areas of the netlist's cells, without the fill
cells. The rh_acc8 figures come from ``make block`` in the CI run
of 87dd4e2; the kit-only figures come from ``make block-kit`` at commit
461d773 on 2026-12-21, which CI does not run (the RTL and the flow's
configuration are the same in both commits; 461d773 adds the testbench's
kit-only run). The kit-only block is block/rh_acc8_kit.v, the same RTL with
both adders written as + in a module of their own, kept as two instances by
SYNTH_KEEP_MODULES; the flow's synthesis maps each + onto a Kogge-Stone
carry-lookahead adder.

.. list-table::
   :header-rows: 1

   * - figure
     - rh_acc8 tt
     - kit-only tt
     - rh_acc8 ss
     - kit-only ss
   * - worst setup slack
     - 5.926 ns
     - 6.627 ns
     - 4.615 ns
     - 5.828 ns
   * - worst hold slack
     - 0.548 ns
     - 0.557 ns
     - 0.888 ns
     - 0.889 ns
   * - carry chain, clock pin to D
     - 1.860 ns
     - 1.212 ns
     - 3.027 ns
     - 1.897 ns
   * - cells (rh, kit)
     - 33, 29
     - 0, 213
     - 33, 29
     - 0, 213
   * - area of the rh cells
     - 1689.2 um2
     - 0 um2
     - 1689.2 um2
     - 0 um2
   * - area of the kit cells
     - 664.1 um2
     - 2600.0 um2
     - 664.1 um2
     - 2600.0 um2
   * - cell area in all
     - 2353.3 um2
     - 2600.0 um2
     - 2353.3 um2
     - 2600.0 um2

The worst setup path of rh_acc8 is not the chain, which leaves about 8.1 ns
at tt: it starts at data[0] after its 2 ns of input delay and runs through
seven carries, the last sum and rh_xor2_1 into the error flag's register.
The ripple chain of rh_fa_1 is 53% slower than the kit's lookahead adder at
tt and 60% at ss, and rh_acc8's cells take 9% less area. Beside the ten
flip-flops (489.9 um2 in both), the kit-only block holds 2110.1 um2 of kit
cells (the two lookahead adders, the compare, the multiplexers and the
buffers), against 1863.4 um2 in rh_acc8: 1689.2 um2 of rh cells, of which
1233.8 um2 are the sixteen adders, and 174.2 um2 of kit cells. The
kit-only figures come from the earlier 140 um die, which changes the wires
and the buffers but no cell of the adders. Power is not
measured yet (plan:study:kit_comparison).

Hand check
----------

block/handsum.tcl checks each report once by hand. It looks up every arc of
the chain in the Liberty tables, at the slew of the arc before it and at the
pin capacitance of what it drives plus the net's total capacitance in the
extraction, with the greatest delay over the arc's timing groups. It starts
from the slew at the launch register's clock pin, the only figure besides
the path's pins and edges that it takes from OpenSTA. The sum must lie
within 10% of OpenSTA's chain. In the CI run of 87dd4e2 the rh chain is the
register's clock to Q (falling), eight CI to CO arcs of rh_fa_1 (falling)
and sg13g2_and2_1's A to X; the kit-only chain of 461d773 is the clock to
Q, a buffer and six gates of the lookahead's carry path:

.. list-table::
   :header-rows: 1

   * - corner
     - by hand
     - OpenSTA
     - difference
   * - rh_acc8 tt
     - 1.773 ns
     - 1.860 ns
     - -4.7%
   * - rh_acc8 ss
     - 2.887 ns
     - 3.027 ns
     - -4.6%
   * - kit-only tt
     - 1.163 ns
     - 1.212 ns
     - -4.1%
   * - kit-only ss
     - 1.830 ns
     - 1.897 ns
     - -3.5%

The hand sum lies below OpenSTA's because it takes the wire as a lumped
capacitor: in the CI run of 8d64579 at tt OpenSTA gave the first seven
carries a slew of 0.123 to 0.131 ns and a delay of 0.185 to 0.196 ns each,
with about 2 ps more in each wire, where the tables at the same total load
gave 0.089 to 0.095 ns and 0.176 to 0.182 ns. The area check counts the
netlist's instances and multiplies each by its Liberty area; both blocks'
areas equal OpenSTA's.
