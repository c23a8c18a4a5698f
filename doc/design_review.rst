Design review
=============

The plan of the library was reviewed before design work began. Each finding
below gives the failing case, its severity, the fix taken into the design and
the test or run that covers it. The status column says whether that test or
run exists in the repository today. DR1 to DR11 come from the review of the
plan. DR12 was found when the first cells met signoff's abutment check, and
DR13 and DR14 come from a second reading of the plan and the specification,
in which nothing was simulated.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 20 8

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - DR1
     - The block instantiates rh_fa_1, but the ihp-sg13g2 platform reads
       ADDITIONAL_TYP_LIBS and ADDITIONAL_SLOW_LIBS, not ADDITIONAL_LIBS, so
       Yosys stops at hierarchy -check, and repair and buffer removal may
       resize or delete rh cells.
     - high
     - The rh Liberty goes into ADDITIONAL_TYP_LIBS and ADDITIONAL_SLOW_LIBS,
       and PRE_FLOORPLAN_TCL sets dont_touch on every rh instance.
     - the first block run, with signoff's routed check finding every rh cell
     - not yet built
   * - DR2
     - Spacing from a net's Activ to any other net's Activ is one gate length
       (0.13 um) for nearly every adder node, so it says nothing about charge
       sharing.
     - medium
     - Spacing is measured across field oxide to other diffusion islands, and
       neighbours that share a gate are listed apart.
     - the spacing script's test on a layout of known geometry
     - not yet built
   * - DR3
     - RH.TAP.2 claimed a well tie within 1 um of every PMOS, but PMOS Activ
       from y 2.06 lies 1.54 um from the band at 3.60.
     - medium
     - The reason states 1.6 um, and RH.TAP.4 checks both tie distances.
     - RH.TAP.4 in the hardening deck, with cases just past 1.0 and 1.6 um
     - the rule is in rules/hardening.tcl and the template places NMOS Activ
       at most 1.0 um and PMOS Activ at most 1.6 um from its band; the deck is
       not yet built
   * - DR4
     - rh_fa_1 cannot meet its critical-charge target before other cells
       start, because the mirror adder and the upset bench came after the
       first block.
     - high
     - rh_famirror_1 and the upset bench are built with rh_fa_1, and the
       first block holds a duplicate accumulator of mirror adders.
     - the upset bench at tt and ss in CI, specification row qcrit_ratio
     - not yet built
   * - DR5
     - The KLayout LVS gate passed a cell whose CDL had NMOS w=0.50u against
       0.74u drawn, because run_lvs.py logs a mismatch and exits 0, and with
       no netlist it only extracts and also exits 0.
     - high
     - A cell passes only on the comparison's own match line in its log.
     - tests/klvs.test: a CDL with the NMOS 0.50u wide against 0.62u drawn
       must fail, as must a swapped pin, a garbled CDL and a missing GDS or
       CDL
     - exists
   * - DR6
     - Characterising the library as 49-copy decks took about 36 minutes a
       corner in a stand-in, against a 10-minute budget.
     - high
     - One deck load for each cell, the grid walked with alterparam, both
       edges in one transient with a window set by the point.
     - the stage time printed by CI, measured on two cores
     - not yet built
   * - DR7
     - The upset bench with a 0 to 100 fC bracket and 16 halvings on 96
       copies of rh_fa_1 came close to signoff's 30-minute bench limit.
     - high
     - A 0 to 20 fC bracket doubled at most three times, then 10 halvings,
       one worker for each core, and a budget of 10 CPU-minutes a corner.
     - the bench's time in the signoff log, measured on two cores
     - not yet built
   * - DR8
     - The CI budget on two cores was the 8-core figure doubled, although
       stages that spread over eight workers slow by up to four times on two.
     - high
     - Budgets are measured on two cores (taskset -c 0,1), and the block flow
       runs beside characterisation.
     - a CI run under taskset -c 0,1 with every stage's time printed
     - make check prints every stage's time; the budget of the full flow is
       not yet measured
   * - DR9
     - The hand check of 6.0 fC on a 10 fF node cannot hold while the node
       also carries the bench's load inverter (7.7 fC).
     - medium
     - The hand check uses a bare capacitor held through 1 GOhm and expects
       C.VDD/2 at the corner's VDD.
     - the bench's hand-check test at tt and ss
     - not yet built
   * - DR10
     - After an error ngspice -p waits for its next command, so a driver that
       reads until its measures appear hangs on a garbled netlist.
     - medium
     - Every command is followed by an echoed marker that the driver reads
       to, and every stage has a watchdog at twice its budget.
     - the characteriser's garbled-netlist test; the stage watchdogs
     - the watchdogs of make check exist; the characteriser is not yet built
   * - DR11
     - Pins on the 0.48 um grid meet the platform's Metal2 tracks (0.42 um in
       x) only every 3.36 um.
     - medium
     - The block gives MAKE_TRACKS 0.48 um in x and 0.42 um in y, and the
       core origin lies on the 0.48 um grid.
     - the first block's routing with no router violation
     - the template refuses a pin off the 0.48 um grid
       (tests/template.test); the block is not yet built
   * - DR12
     - The 0.36 um tie bands of RH.TAP.1 do not abut every kit cell. Beside
       sg13g2_fill_1 the band's end leaves a 0.16 um Activ notch against the
       fill cell's tap strip (Act.b asks 0.21 um), and its pSD comes 0.13 um
       from that strip's N+ Activ (pSD.d asks 0.18 um). Across a shared rail
       the band comes 0.205 um from the Activ of sg13g2_dfrbpq_1. A band
       drawn 0.30 um high, as in the kit's cells, passes the same check, and
       a band of 0.36 um moved wholly into the cell's own row clears the
       flip-flop but not the fill cell.
     - high
     - Open. Meeting both the rule and the abutment needs a change of
       RH.TAP.1 at the cell's sides or rh fill cells in place of the kit's,
       which is a decision on the specification, so RH.TAP.1 stands at 0.36
       um and the failing items are listed.
     - signoff's abutment check, items rows_3.78um/Act.b and
       rows_3.78um/pSD.d
     - open in signoff/pending
   * - DR13
     - seu.qcrit_ratio divides rh_fa_1's least critical charge by that of
       rh_famirror_1, which the project draws itself, and no rule sizes the
       mirror adder. Halving every width of the mirror adder about halves its
       least charge, which would pass the row with rh_fa_1 no harder than
       before.
     - high
     - rh_famirror_1 has the same output inverters as rh_fa_1, and its
       stacks are sized by the same ss fanout-of-four rule to no greater
       delay. These sizes are fixed before the ratio is first run.
     - the upset bench, with the mirror adder's sizes and delays printed
       beside the ratio
     - not yet built; the rule stands in the row plan:cell:rh_famirror_1
   * - DR14
     - Side states chosen at the grid's centre only can make XOR and adder
       tables optimistic elsewhere. An input whose switching point is 50 mV
       off VDD/2 moves its edges by about 1 ps at the fastest slew and 174 ps
       at the slowest, so the slowest state at the centre need not be the
       slowest at the ends of the slew index.
     - medium
     - Every side state and input edge is simulated at every grid point and
       the slowest kept there, or each state gets its own timing group. The
       transient count and the CI budget are recomputed with it.
     - the characteriser's test of the slowest-state choice at grid points
       other than the centre
     - not yet built; the rule stands in the row plan:views:liberty
