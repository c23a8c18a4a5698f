Design review
=============

The plan of the library was reviewed before design work began. Each finding
below gives the failing case, its severity, the fix taken into the design and
the test or run that covers it. DR1 to DR11 come from that first review. DR12
was found when the first cells met signoff's abutment check, and DR13 and DR14
come from a second reading of the plan. DR15 was found by a routing probe of
the first cells beside kit cells, and DR16 by a side-by-side probe of the
kit's cells against the kit's own Liberty. DR17 to DR21 come from a review of
the revised plan, DR22 from a schematic probe of the adder against a mirror
adder, and DR23 to DR27 from a review of the fixes DR17 to DR22. DR28 to DR34
come from a fresh clone's CI run and three independent probes (a second
characterisation of the Liberty, a routing probe and an upset probe), and one
reviewer of those changes gave DR35 to DR39. DR40 comes from a schematic study
of carry chains, and one reviewer of it gave the corrections written into DR40
and DR41. The status column says whether the covering test or run exists in
the repository today.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 27 16 17

   * - id
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - DR1
     - The block instantiates rh_fa_1, but the ihp-sg13g2 platform builds its
       Liberty lists from ADDITIONAL_TYP_LIBS and ADDITIONAL_SLOW_LIBS and
       never reads ADDITIONAL_LIBS. Yosys then stops at hierarchy -check, and
       the flow's repair and buffer removal may resize or delete rh cells.
     - high
     - The rh Liberty goes into ADDITIONAL_TYP_LIBS and ADDITIONAL_SLOW_LIBS,
       and PRE_FLOORPLAN_TCL sets dont_touch on every rh instance.
     - the first block run, with signoff's routed check finding every rh cell
     - exists. block/config.mk puts the rh Liberty into ADDITIONAL_TYP_LIBS
       and ADDITIONAL_SLOW_LIBS, and block/pre_floorplan.tcl sets dont_touch
       on the 33 rh instances of rh_acc8. In the CI run of 8d64579 Yosys
       linked every rh cell, the routed netlist kept all 33, and signoff's
       routed check found every row cell as now drawn (doc/block.rst).
   * - DR2
     - Taken as the distance from a net's Activ to any other net's Activ, the
       spacing is 0.13 um (one gate length) for nearly every node of both
       adders, so it says nothing about charge sharing.
     - medium
     - Spacing is measured across field oxide to other diffusion islands, and
       neighbours that share a gate are listed apart.
     - the spacing script's test on a layout of known geometry with both
       kinds of neighbour
     - exists. benches/spacing/spacing.py measures to other islands only and
       lists gate neighbours apart, and tests/spacing.test has two nets
       across a gate, which must be gate neighbours and never the least
       distance. The upset bench prints each node's spacing beside its
       charge. The inner nets of the kit's cells carry no label in the
       kit's GDS and print without spacing (signoff/pending).
   * - DR3
     - RH.TAP.2 claimed a well tie within 1 um of every PMOS, but PMOS Activ
       from y 2.06 lies 1.54 um from the band at 3.60.
     - medium
     - The reason now states 1.6 um, which the template meets, and a new rule
       RH.TAP.4 checks both tie distances.
     - RH.TAP.4 in the hardening deck, with cases just past 1.0 and 1.6 um
     - exists. RH.TAP.4 is in rules/hardening.tcl, the template places
       NMOS Activ at most 1.0 um and PMOS Activ at most 1.6 um from its band,
       and the hardening deck checks it. tests/hardening.test has devices at
       1.0 and 1.005 um and at 1.6 and 1.605 um from their bands.
   * - DR4
     - rh_fa_1 cannot meet its critical-charge target before other cells
       start, because the mirror adder and the upset bench came only after
       the first block.
     - high
     - rh_famirror_1 and the upset bench are built with rh_fa_1 and are part
       of its check. The first block holds a duplicate accumulator of mirror
       adders.
     - the upset bench run at tt and ss in CI, specification row qcrit_ratio
     - exists for the adders. rh_famirror_1 and the upset bench are built
       with rh_fa_1, and signoff runs the bench at tt and ss in every CI
       run. In the CI run of 253dc35 qcrit_ratio reads 1.0825 at tt and
       1.0667 at ss. The duplicate accumulator waits for the block.
   * - DR5
     - The KLayout LVS gate passed a cell whose CDL had NMOS w=0.50u against
       0.74u drawn, because run_lvs.py logs a mismatch and exits 0, and with
       no netlist it only extracts and also exits 0.
     - high
     - A cell passes only on the comparison's own match result.
     - a test case with a wrong device width, which must fail
     - exists (tests/klvs.test). A CDL with the NMOS 0.50u wide against
       0.65u drawn must fail, as must a swapped pin, a garbled CDL and a
       missing GDS or CDL.
   * - DR6
     - Characterising the library as 49-copy decks took about 36 minutes a
       corner in a stand-in, against a 10-minute budget, because every copy
       is solved at the fastest copy's time step.
     - high
     - The deck of each cell is loaded once and the grid is walked with
       alterparam. Both edges run in one transient with a window set by the
       point, and every side state is simulated at every grid point (DR14).
       The budget is 10 minutes a corner, measured first on rh_fa_1 at ss.
     - the stage time printed by CI, measured on two cores
     - exists. Each cell's deck is read once, the grid is walked with
       alterparam, one transient gives both edges of a state and grid point,
       and every side state runs at every point. In the CI run of 1bab939 on
       two cores the stage took 527.9 s for 1,127 transients a corner, 588 of
       them rh_fa_1's. With rh_famirror_1 added, the CI run of 253dc35 took
       816.0 s for 1,715 (doc/ci_budget.rst), over the budget, which stays
       open in plan:budget:ci.
   * - DR7
     - The upset bench with a 0 to 100 fC bracket and 16 halvings on 96
       copies of rh_fa_1 took about 12.5 minutes at one corner, or about 30
       CPU-minutes with all cells, close to signoff's 30-minute bench limit.
     - high
     - A 0 to 20 fC bracket is doubled at most three times and then halved 10
       times, split over one worker for each core. The budget is 10
       CPU-minutes a corner, measured, and the bench's minutes setting is
       taken from it.
     - the bench's time in the signoff log, measured on two cores
     - exists. The bracket of 0 to 20 fC is doubled at most three times and
       halved 7 times (DR17), over one ngspice session for each core. The
       bench prints its CPU time, 479.3 s at tt and 447.8 s at ss in the CI
       run of 253dc35 (doc/ci_budget.rst). Its minutes setting (19) is twice the longest CPU
       time of a corner measured on two cores while it was written
       (571 s at ss), so that both corners may share the two cores.
   * - DR8
     - The CI budget on two cores was the 8-core figure doubled, but stages
       that spread over eight workers slow by up to four times on two. With
       the stand-in timings the total reached about 89 minutes against 60.
     - high
     - Budgets are measured on two cores (taskset -c 0,1) and the budget
       table is revised from them. The block flow runs beside
       characterisation on the committed views.
     - a CI run under taskset -c 0,1, with every stage's time printed
     - make check prints every stage's time, and doc/ci_budget.rst gives the
       times of the CI run of 8d64579 on two cores, the upset bench's and the
       block flow's among them (263.8 s for the block stage). The block
       stage reads the committed views and runs after characterisation.
   * - DR9
     - The hand check of 6.0 fC on a 10 fF node cannot hold while the node
       also carries the bench's load inverter (2.87 fF), which gives 7.7 fC.
     - medium
     - The hand check uses a bare capacitor with no load, held through
       1 GOhm, and expects C.VDD/2 at the corner's VDD.
     - the bench's hand-check test at tt and ss
     - exists. Every run of the bench strikes a bare 10 fF capacitor held at
       VDD through 1 GOhm and fails unless C.VDD/2 lies inside its final
       bracket widened by 1% (5.9375 to 6.0938 fC at tt, 5.3125 to
       5.4688 fC at ss). tests/seu.test runs it at 1.2, 1.08 and 1.1 V.
   * - DR10
     - After an error ngspice -p waits for its next command, so a driver that
       reads until its measures appear hangs on a garbled netlist until the
       platform stops CI at 120 minutes.
     - medium
     - Every command is followed by an echoed marker, and the driver reads to
       the marker. Every stage has a watchdog at twice its budget that fails
       the stage by name.
     - the characteriser's garbled-netlist test, which must fail promptly
     - exists. Every command to ngspice is followed by an echoed marker that
       the driver reads to. tests/char.test holds a garbled netlist and an
       output without a crossing, which fail at once and name the cell and
       corner (and the grid point of the failed measure), and make check has
       the stage watchdogs.
   * - DR11
     - Pins on the 0.48 um grid meet the platform's Metal2 tracks (0.42 um in
       x) only every 3.36 um.
     - medium
     - The block gives MAKE_TRACKS 0.48 um in x and 0.42 um in y, and the
       core origin lies on the 0.48 um grid.
     - the first block's routing with no router violation
     - The template refuses a pin off the 0.48 um grid (tests/template.test).
       As the architecture now has it after DR15, rh_acc8 keeps the
       platform's own tracks: in the CI run of 8d64579 the detailed router
       found an access point for every pin and ended with no violation, and
       the core's corner lies on the 0.48 um grid. Its first run left 8 V1.b
       errors beside the cells' own Via1, which Magic's LEF left out; the
       template now lists every Via1 among the LEF's obstructions
       (doc/block.rst).
   * - DR12
     - Beside the tap strip of sg13g2_fill_1, the 0.36 um tie bands of the
       first plan leave a 0.16 um Activ notch (Act.b asks 0.21 um) and a
       0.13 um space from pSD to N+ Activ (pSD.d asks 0.18 um). Across a
       shared rail they come 0.205 um from the Activ of sg13g2_dfrbpq_1
       (Act.b). A 0.30 um band passes the same check.
     - high
     - The bands take exactly the kit's profile (Activ from y -0.15 to 0.15
       and from 3.63 to 3.93). RH.TAP.1 and RH.TAP.2 ask for a band at least
       0.30 um high and continuous over the full width. The band's height
       buys no hardening, because the current of a strike crosses the PWell
       from the device to the near edge of the band, which the 0.33 um
       spacing and RH.TAP.4 fix. The row height goes to device width
       instead. The narrowed-band fault was planned as one band narrowed to
       0.20 um over one site, which the kit's DRC was taken to pass (DR19
       corrects this).
     - signoff's abutment check with every kit cell, and the hardening
       deck's cases at 0.295 and 0.30 um
     - exists. The bands have the kit's profile, signoff's abutment check
       in make check passes both cells beside the kit's cells, and
       tests/hardening.test has bands 0.30 and 0.295 um high under
       RH.TAP.1 and RH.TAP.2.
   * - DR13
     - seu.qcrit_ratio divides the least charge of rh_fa_1 by that of
       rh_famirror_1, which the project draws itself, and no rule sized the
       mirror adder. Halving every width of the mirror adder about halves its
       least charge and passes the row with rh_fa_1 no harder than before.
     - high
     - rh_famirror_1 has the output inverters of rh_fa_1, and its stacks are
       sized by the same ss fanout-of-four rule to no greater delay. These
       sizes are fixed before the ratio is first run, and the bench prints
       the sizes and delays of both adders beside the ratio.
     - the sizes and delays printed by the upset bench, and the mirror
       adder's datasheet
     - exists for the sizing. rh_famirror_1 has rh_fa_1's output inverters,
       and benches/sizing/fa_sizing.tcl at ss gives its schematic a slowest
       arc of 380.9 ps against rh_fa_1's 540.3 ps with every stack device at
       the template's full heights. Narrower stacks are slower (434.0 ps at
       NMOS 0.50 um and PMOS 0.67 um), and no wider device fits a row, so
       the full heights were fixed before the upset bench first ran. From CI
       and from A to S the mirror adder is slower arc by arc (CI to CO 243.9
       against 205.8 ps).
   * - DR14
     - Side states chosen only at the grid's centre make XOR and adder tables
       optimistic elsewhere. An input whose switching point is 50 mV off
       VDD/2 moves its edges by about 1 ps at the fastest slew and 174 ps at
       the slowest, so the slowest state at the centre need not be the
       slowest at the ends. signoff's arcs check asks that a delay be that of
       the slowest side state its when condition allows.
     - medium
     - Every side state is simulated at every grid point. As in the kit's
       Liberty, each state has its own arc with when and sdf_cond, and the
       default arc holds the slowest state at each point. This comes to about
       4,200 transients a corner.
     - the characteriser's test with unequal state delays in both orders at a
       corner of the grid, and signoff's arcs check
     - exists. Every side state runs at every grid point, each state has its
       own timing group with when, sdf_cond and its sense, and the default
       group holds the slowest state. tests/char.test (char.default_centre,
       char.default_corner) checks the default group with two states in both
       orders, and signoff's arcs check passes. signoff's arcs check once passed
       a default group that held the faster state, which stands in
       signoff/pending as tool:arcs:default_arc.
   * - DR15
     - Calling set_dont_touch before the power grid makes the grid step skip
       the rh instances (ODB-0383), so their VDD and VSS pins stay
       unconnected, and only LVS of the routed block would show it. The same
       probe found pin access clean on the platform's own tracks (DR11 needs
       no MAKE_TRACKS so far), and the only DRC errors of the routed block
       lay at the 0.36 um tie bands (DR12).
     - high
     - PRE_FLOORPLAN_TCL connects power (global_connect) before it sets
       dont_touch.
     - signoff's routed check (LVS of the routed block)
     - exists. block/pre_floorplan.tcl runs global_connect before it sets
       dont_touch, and in the CI run of 8d64579 LVS of the routed block
       matched 1240 devices. signoff's faults check plants
       power_after_dont_touch, which connects power after dont_touch; the
       flow then skips the 33 rh instances (ODB-0383), and LVS of the routed
       block fails with their rails unmatched.
   * - DR16
     - With a straight-ramp input of 0.0966 ns and a 0.0234 pF load,
       sg13g2_inv_1 reads 9% to 14% fast against its tables at tt (cell_fall
       103.0 ps against 117.9 ps), and sg13g2_xor2_1 reads up to 7% fast. An
       input driven by a kit inverter tuned to the same slew agrees within
       4%. rh tables made with a straight ramp would therefore be optimistic
       beside the kit's in a mixed block.
     - medium
     - The characteriser's input edge is the normalised output edge of a kit
       inverter, scaled to each slew index, and signoff gets the same shape
       as its [models] waveform.
     - a test that the characteriser's driver reproduces one table entry of
       the kit's sg13g2_inv_1 within 5%, and signoff's arcs check
     - exists. char/driver.toml holds the kit inverter's normalised edge,
       which the characteriser scales to each slew and signoff takes as its
       [models] waveform. char.kit_inverter reproduces the kit's sg13g2_inv_1
       tt table at 0.0966 ns and 0.0234 pF within 5% for both input edges, and
       signoff's arcs check passes.
   * - DR17
     - The record of DR7 gives about 44 s a bracket round for 96 copies of
       rh_fa_1. With up to 4 bracket rounds and 10 halvings, rh_fa_1 alone
       needs about 10 CPU-minutes a corner, and a stand-in of 48 rh_xor2_1
       copies scaled to all eight cells gives about 22 CPU-minutes against
       10.
     - high
     - The search takes 7 halvings (0.16 fC in the first bracket), a window
       from the pulse to 1 ns after it and a step limit fixed by a test
       against a finer step. The budget is 12 CPU-minutes a corner, measured
       on two cores. The window and step are cut before any cell, node or
       state.
     - the bench's CPU time per corner in the CI budget
     - exists. The search takes 7 halvings and a window of 1 ns from the
       strike's start with a step limit of 20 ps, and seu.step_limit checks
       the inverters' charges at that limit against a quarter of it within
       one step. In the CI run of 253dc35 a corner used at most 479.3
       CPU-seconds, within the 14 CPU-minutes that DR22 set.
   * - DR18
     - At 85 transients a point over 49 points a corner takes 4,165
       transients, about 625 s at 0.15 s each, which exceeds the 600 s budget
       before any capacitance, leakage or power run. A step limit of slew/20
       in place of the loose one makes each transient 0.6 s.
     - medium
     - Liberty gets 12 minutes a corner, and the block flow gets its own 8
       minutes after it (49 minutes planned on two cores). The step limit is
       the loosest that keeps every delay within 1 ps of a run at a quarter
       of the step, as a test shows (DR23 replaces this rule).
     - the characteriser's step test and the stage time on two cores
     - The Liberty stage has 12 minutes and the step test exists
       (char.step). In the CI run of 8d64579 the five cells took 820.5 s,
       about 0.46 s a transient, over the budget, and at that rate the
       library of the plan would take about 32 minutes a corner
       (doc/ci_budget.rst). Both stay open in plan:budget:ci. The block
       stage after it took 263.8 s of its 8 minutes.
   * - DR19
     - The narrowed-band fault as first planned (a band 0.20 um high over one
       site) leaves its pSD 0.26 um wide, and the kit's DRC reports pSD.a
       (0.31 um), so the claim that only the project's deck catches it was
       false.
     - medium
     - The fault narrows the band to 0.26 um (pSD 0.32 um) over one site and
       removes the contact of that site, and the kit's DRC passes it.
       RH.TAP.3 then fires as well, so the fault names RH.TAP.1 in its says
       entry.
     - the fault's test that the kit's DRC passes the patched cell and that
       make hardening names RH.TAP.1
     - exists. tests/faults/narrow_tap_band.patch narrows the band to
       0.26 um over one site and removes its contact. tests/hardening.test
       plants it in a copy of the project, where signoff's drc check passes
       rh_inv_1 and make hardening names RH.TAP.1, and signoff's faults
       check plants it as [[fault]] narrow_tap_band.
   * - DR20
     - signoff takes one rising [models] waveform and mirrors it for falling
       inputs, while the two output edges of the kit inverter differ (the 20%
       to 50% share is 0.454 falling and 0.427 rising, and the rise has a
       longer tail). This is worth a few percent of delay at large slews.
     - low
     - The characteriser uses the rising output edge of the kit inverter for
       both directions, mirrored as signoff mirrors it. The kit-table test
       checks one rising-input and one falling-input entry.
     - the characteriser's kit-table test
     - exists. The characteriser mirrors the rising edge for a falling input,
       as signoff does, and char.kit_inverter checks a rising-input and a
       falling-input entry of the kit's table.
   * - DR21
     - The tie band of the kit's profile moves NMOS Activ down to 0.48 um and
       PMOS Activ up to 3.30 um, but rh_xor2_1 placed its contacts at fixed
       heights, so they lose their Activ enclosure (Cnt.c 0.07 um, with 13
       errors in the cell and 260 in abutment).
     - medium
     - Contact columns take their spans from the Activ edges that the
       template returns, and the template stops with an error when a contact
       lies less than 0.07 um inside its Activ.
     - the template's test of a contact just outside and just inside the
       enclosure
     - exists. The template takes contact spans from the Activ edges it
       returns and stops with an error when a contact lies less than 0.07 um
       inside its Activ. tests/template.test has a contact just inside and
       just outside the enclosure.
   * - DR22
     - The schematic probe set rh_fa_1 against a 28-transistor mirror adder
       with the same output inverters at tt and ss. With single-finger
       branches, the multiplexer nodes SN and CON (two pass stages behind the
       input inverters) are the weakest nodes of rh_fa_1, and its least
       charge lies below that of the mirror adder, whose weakest nodes are
       its outputs. seu.qcrit_ratio would therefore fail. Narrower branches
       make it worse, wider input inverters barely help, and a keeper makes
       CI to CO about three times slower.
     - high
     - The SN and CON branches have two fingers, which moves the weakest node
       of rh_fa_1 to its outputs. Two adders with equal output inverters then
       share their weakest node, and the ratio cannot rise far above 1.0.
       The bench therefore also compares rh_fa_1 with the kit-built adder
       (and2, two xor2 and a21o), and the project binds that ratio at 1.0 or
       more. The budget of the bench grows to 14 CPU-minutes a corner.
     - qcrit_ratio and qcrit_ratio_kitfa of the upset bench at tt and ss
     - exists. rh_fa_1 has two fingers in every branch of SN and CON (MN14A
       to MP17B in its schematic). In the CI run of 253dc35 its least charge
       lies on SN at tt (16.406 to 16.562 fC) and on S and CO at ss (12.500
       to 12.656 fC), qcrit_ratio reads 1.0825 and 1.0667, and
       qcrit_ratio_kitfa 1.3816 and 1.4815, at tt and ss.
   * - DR23
     - The step rule of DR18 (within 1 ps of a run at a quarter of the step)
       forces steps of slew/16 to slew/64 at slews of 0.64 ns and more. The
       mean transient is then about 0.235 s, and a corner takes about 16.5
       minutes against 12. At 2.507 ns and 0.108 pF the rule also accepted
       slew/4 by chance while slew/8 read 5 ps away.
     - medium
     - Every delay and slew agrees with runs at a half and a quarter of the
       step within 0.5% or 1 ps, whichever is larger, which is ten times
       inside the tolerance of signoff's arcs check. This is shown at the
       slowest and fastest grid corners.
     - the characteriser's step test and the Liberty stage time on two cores
     - exists. char.step runs rh_inv_1 and rh_xor2_1 at the fastest and the
       slowest grid corner at the step limit, half of it and a quarter of it,
       and every delay and slew agrees within 0.5% or 1 ps. The local
       truncation error (method=trap, reltol=1e-5, trtol=1) sets the step on
       the edges, and the limit is the window over 50. char/method_study.tcl
       compares these settings and gear's with a run at reltol=1e-6 and a
       quarter of the step. In its run at ss on rh_inv_1, rh_mux2_1,
       rh_xor2_1 and rh_fa_1, 18 of 6,468 delays and slews lay outside 0.5%
       or 1 ps of that run with trap (the worst 2.03%) against 46 with gear
       (the worst 1.92%), and trap took 601.5 s against gear's 709.6 s.
   * - DR24
     - With the search of the plan, rh_fa_1, the mirror adder and the
       kit-built adder took 319, 317 and 299 CPU-seconds at ss in a stand-in.
       With the small cells this comes to about 18 CPU-minutes a corner,
       against 14.
     - high
     - A node stops halving once its bracket lies wholly above twice the
       least charge found so far in its cell, and it is printed with that
       bracket. The budget is 14 CPU-minutes a corner, measured.
     - the bench's CPU time in the CI budget
     - exists. tests/seu.test stops a node whose bracket starts just past
       twice the least upper end and lets one at exactly twice go on, and
       every node that stopped early is printed with its bracket. In the CI
       run of 253dc35 a corner used at most 479.3 CPU-seconds against 14
       CPU-minutes.
   * - DR25
     - After DR13 and DR22 the weakest node of both adders is the same output
       inverter into the same load, and the margins of the probe are two
       steps of 0.156 fC. With rh_fa_1 at 12.66 fC and the mirror adder at
       12.70 fC, both report 12.8125 fC. The ratio reads 1.000, the row
       passes and the misses list is empty, although rh_fa_1 is lower.
     - high
     - Ratios are taken from the brackets, as the lower end of the
       numerator's bracket over the upper end of the denominator's.
       Overlapping nodes are halved up to 4 more times, and a ratio still
       undecided counts as not met. The same holds for the kit comparison
       rows.
     - the bench's test with two charges inside one step, which must not
       pass
     - exists. tests/seu.test halves 12.66 fC over 12.70 fC further and never
       passes it, passes the reverse, and fails the kit inverter against
       itself as undecided after four more halvings.
   * - DR26
     - The 2% of the hand check is finer than the search's step of 0.156 fC
       (2.6% of 6 fC). The check passes today only by where the grid falls,
       and at 1.1 V in the next release a correct search reports 5.625 fC
       against 5.5 fC (+2.3%).
     - low
     - The check passes when C.VDD/2 lies inside the final bracket widened by
       1%.
     - the bench's hand-check test at tt, ss and 1.1 V
     - exists. tests/seu.test passes C.VDD/2 at the bracket widened by exactly
       1% and fails it just past, and runs the hand check at 1.2, 1.08 and
       1.1 V (5.4688 to 5.6250 fC at 1.1 V).
   * - DR27
     - The built rh_xor2_1 fails the row that the plan now binds. On
       extracted netlists at ss its least charge is 8.32 fC (X high, held by
       a 0.67 um output PMOS) against 8.63 fC for sg13g2_xor2_1, a ratio of
       0.964.
     - medium
     - The output inverters of rh_xor2_1 take the full device heights in the
       tie-band change, and the row stays in signoff/pending until the bench
       shows it met.
     - seu.qcrit_ratio_xor2 at tt and ss
     - met. The output inverters of rh_xor2_1 take the full device heights
       (NMOS 0.65 um, PMOS 1.24 um), and in the CI run of 253dc35
       seu.qcrit_ratio_xor2 reads 1.0132 at tt and 1.1111 at ss, its least
       charge now on XNB. The row left signoff/pending.
   * - DR28
     - Timing the characteriser on the extracted netlist of rh_fa_1 at tt gave
       0.51 s a transient, where the plan assumed 0.15 s. About 0.2 s of it is
       the reset after each alterparam, which expands the kit's model library
       again. In the two-core CI run of 8d64579 the mean was 0.46 s (1,715
       transients a corner), and 0.34 s in the eight-core run of ce25435. The
       13-cell library would therefore take about 32 minutes a corner against
       12, and the specification's one session a corner leaves no core to
       spread it over.
     - high
     - The grid is walked with alter alone. Every input is a B source whose
       pwl() reads (time - t1)/slew from DC control sources, and loads and
       levels are altered in place. The same 24 transients then took 0.36 s
       each, with delays equal within 0.05%. The 12-minute budget stands, and
       its pending row stays until a measured run meets it.
     - a side-by-side run of both walks in one session with every figure equal
       within 0.1%, the step test, and the Liberty stage time on two cores
     - not built. The characteriser (char/characterise.tcl) still walks the
       grid with alterparam and reset, and the walk with alter alone is step 9
       of the order of work. The budget row plan:budget:ci stays in
       signoff/pending.
   * - DR29
     - A routing probe outside the project placed a 32-bit ripple accumulator
       of rh_fa_1 at 48% to 67% core utilisation. After the detailed router's
       iterations had stalled for minutes, 9 to 14 Metal2 spacing violations
       and one short remained at the S and CO pins of rh_fa_1, where the
       router's Metal2 came 0.17 um from the cell's horizontal Metal2 tracks
       (M2.b asks 0.21 um). The same RTL built from kit cells routed with no
       violation. The platform routes Metal2 vertically, and the seven
       horizontal tracks of rh_fa_1 close every Metal2 track over its 21.6 um.
       The first block routed cleanly only at about 20% utilisation.
     - high
     - Cells are wired in Metal1 and GatPoly as the kit's are, with short
       vertical Metal2 jumpers only where Metal1 cannot reach, and the Via1 of
       every pin lands clear of cell Metal2. The CI block is placed at 60%
       core utilisation or more, and a 32-bit stress block at 65% (make
       block-stress) must route with no violation.
     - the CI block's routed check at 60% or more, and the stress block's
       router and DRC results in the block's documentation
     - met for the cells and the CI block. rh_famirror_1 and rh_mux2_1 are
       wired in Metal1 and GatPoly alone, rh_xor2_1 has three short vertical
       Metal2 jumpers and rh_fa_1 six, and no cell Metal2 comes within
       0.26 um of a pin's landing. The template stops the build on a
       horizontal Metal2 run and on Metal2 inside a pin's clear zone, and
       tests/template.test holds a case just inside and just past each
       limit. In the CI run of 87dd4e2 rh_acc8 sits at 70% core utilisation
       in an 82.08 um by 79.38 um die, the detailed router ends with no
       violation, and signoff's routed check passes. The stress block (make
       block-stress) is not built yet and comes with the Yosys maps later in
       step 8 of the order of work.
   * - DR30
     - An independent check of the Liberty found that pin A of rh_fa_1
       measures 29.0 fF at tt, nine times pin B and more than the 22.5 fF of
       sg13g2_inv_8, because A drives the gates of all eight first-stage
       branches. A kit flip-flop of drive 1 driving A sees the load of about
       ten gates.
     - medium
     - A enters through an inverter pair (AN, AI), and AI and AN select the
       first stage. CI keeps its direct path, because the carry path has no
       stage to spare.
     - the Liberty's pin capacitance of A, at most that of a kit gate of drive
       1 (5 fF)
     - met. Pin A of rh_fa_1 reaches only the AN inverter, and AN and AI (an
       inverter of two fingers) select the first stage. The committed tt
       Liberty gives pin A 3.13 fF, and the upset bench prints AN and AI in
       rh_fa_1's node table with their spacing.
   * - DR31
     - The plan sized rh_fa_1 for equal rise and fall at a fanout of four.
       From CI the falling edges stay 13% to 15% slower, and a multiplexer
       PMOS at the full height brings CI to CO closer (201.5 against 218.3 ps)
       only by slowing both edges (from 178.5 and 205.8 ps). The rule thus
       asks for a slower cell.
     - low
     - Sizes are chosen for the least delay of the slower edge of each arc. In
       a ripple chain every carry moves one way, so the slower edge sets the
       chain.
     - the sizing bench's report of the slower edge for each candidate
     - met. benches/sizing/fa_sizing.tcl prints the slower edge of every
       arc for each candidate and chooses the least sum of the six slower
       edges. Its run on 2026-12-21 chose the schematic as drawn (2,650.6 ps
       against 2,651.7 ps for the next candidate), and the row
       plan:sizing:rh_fa_1 left signoff/pending. tests/sizing.test checks
       the slower edge and the choice with unequal values in both orders, a
       tie, and a missing or garbled delay.
   * - DR32
     - An independent check of the Liberty against a converged run (reltol
       1e-5 at a quarter of the step) found delays and slews within 0.3% and
       leakage equal, but not the internal energy at the fastest input slew.
       The B to S arc of rh_famirror_1 at ss and 0.18 pF is 31% low, and the
       tables of rh_inv_1 jump by 15% to 18% between neighbouring points, with
       a third of its fall_power entries negative. Leakage counts the gate
       leakage of inputs held high (up to 46% of a state's leakage at tt),
       which the Liberty does not say.
     - medium
     - Every internal energy entry lies within 5% or 0.2 fJ of a run at a
       quarter of the step and reltol=1e-6, as a test at the fastest slew
       shows, and the Liberty states what its leakage holds.
     - the characteriser's energy convergence test
     - not built. The converged internal energy is step 9 of the order of
       work.
   * - DR33
     - The routing probe also found that the kit's Liberty limits a net to a
       fanout of 8 and that the resizer cannot put a buffer in front of a
       dont_touch pin. A select net of 32 rh_mux2_1 therefore stopped the flow
       in global placement (RSZ-3006), and any user net with more than 8 rh
       loads stops it.
     - high
     - rh cells carry cell_footprint values of their own, so that the flow's
       MATCH_CELL_FOOTPRINT keeps the resizer from swapping them for kit
       cells, and dont_touch is kept only where a cell would otherwise be
       removed. The stress block holds a net with more rh loads than the
       limit.
     - the stress block's flow, which must finish with every rh instance found
       by signoff's routed check
     - not built. rh instances still carry dont_touch from
       block/pre_floorplan.tcl, and no rh cell has a cell_footprint yet. Both
       change in step 8 of the order of work.
   * - DR34
     - An independent upset probe agreed with every figure of the project's
       bench within 1%. Node XB of rh_mux2_1 is held through a 0.60/0.67 um
       input inverter and a transmission gate in series, and takes 0.77x the
       charge of the kit multiplexer's inner node at tt (0.79x at ss). That
       node is held through two fully driven devices from a rail (86 against
       60 uA of restoring current at the output inverter's trip point).
     - high
     - A0N, A1N and the PMOS of the transmission gates take the full heights.
       On the schematic this gives 1.12x at tt and 1.07x at ss with the same
       12 devices, and the slowest arc at a fanout of four falls from 143 to
       116 ps.
     - qcrit_ratio_mux2 at tt and ss
     - met. A0N, A1N and both transmission gates take the full heights, and
       the SN inverter is 0.50 um and 0.60 um wide, which keeps pin S under
       5 fF (4.72 fF at tt). In the CI run of 2678033 the extracted cell's
       least charge is 17.344 to 17.500 fC at tt (XB) and 12.500 to
       12.656 fC at ss (X), qcrit_ratio_mux2 reads 1.1100 and 1.0526, and
       signoff's verdict is SIGNOFF PASS. The row left signoff/pending.
   * - DR35
     - The review of the changes DR28 to DR34 found that the platform already
       sets MATCH_CELL_FOOTPRINT=1, and that a cell without a cell_footprint
       matches every other cell without one, so rh_fa_1 and rh_famirror_1 are
       listed as equivalent. In a probe of 8 rh_fa_1 and 8 rh_famirror_1
       ripple bits without dont_touch, repair_timing at a 1.2 ns clock
       reported "Resized 8 instances: 8 up" and left 16 rh_famirror_1.
       signoff's routed check would not notice, since both cells stay in the
       block.
     - high
     - Every rh cell has a footprint of its own, shared with no kit cell and
       no other rh cell, and DONT_USE_CELLS holds rh_*. The block stage counts
       each rh cell after synthesis and after routing and fails on a
       difference, and a static OpenROAD check fails when an rh cell has an
       equivalent other than itself.
     - the census in make block, and the static footprint check and its fault
     - not built. The footprints, the census and the static footprint check
       are step 8 of the order of work.
   * - DR36
     - The same review found that RSZ-3006 fires when one load of a net over
       the fanout limit is dont_touch, not only when all are. A buffer
       standing for rh_buf_2 as one of 17 loads, with dont_touch on its
       instance, stopped the flow.
     - high
     - rh_buf_2 keeps dont_touch on its output net instead of its instance. In
       the same probe buffer removal then kept it, and repair_design buffered
       the 17-load net. Nets that rh_buf_2 drives stay within 8 loads. From
       step 10 of the order of work the stress block holds a net of more than
       8 loads with an rh_buf_2 among them.
     - the stress block's flow and census
     - not built. rh_buf_2 does not exist yet and comes in step 10 of the
       order of work.
   * - DR37
     - The same review found that the fault power_after_dont_touch fails only
       because rh instances carry dont_touch. Once none does, the flow's own
       global_connect wires every rail, the patched flow passes, and signoff's
       faults check would fail CI.
     - medium
     - The fault is retired in step 8 of the order of work with that reason. A
       fault that gives rh_famirror_1 the footprint of rh_fa_1 takes its place
       and must fail the static footprint check.
     - the footprint fault in signoff's faults check
     - not built. power_after_dont_touch is still a [[fault]] entry in
       signoff/rh.toml, and it is retired in step 8 of the order of work.
   * - DR38
     - The same review found that extract_fa writes a half adder as a $fa with
       one input tied to 0. Bit 0 of a 32-bit accumulator with no carry in
       gives 31 $fa, one of them with C = 1'b0. A map that sends it to rh_ha_1
       before rh_ha_1 exists leaves an undefined cell and stops the flow at
       link.
     - medium
     - The constant-input case falls back to the flow's own mapping until
       rh_ha_1 exists, and maps to it from step 11 of the order of work. The
       maps' tests hold a constant-input case, and the kit-only build never
       takes the maps.
     - the maps' tests and the stress block
     - not built. The Yosys maps in views/yosys do not exist yet (step 8 of
       the order of work), and rh_ha_1 is step 11.
   * - DR39
     - The same review found that with the reset gone a transient costs about
       0.32 s (0.46 s scaled by 0.36/0.51), so the 4,300 transients of the
       13-cell library take about 23 minutes a corner, and the plan's table
       summed to 62 minutes against 60. The specification's one session a
       corner, every side state at every point and the step test leave no
       lever inside the stage, and a looser Newton tolerance with the same
       truncation tolerance left the iterations within 4%.
     - medium
     - The budget table is rebuilt from the two-core run of 8d64579 as
       follows: cells 1, KLayout LVS and hardening 2, Liberty 24, block 5,
       truth and testbench 1, tests 3 and signoff 22 minutes, 58 in all. Every
       watchdog is set at twice its budget. The Liberty stage is measured on
       the full grid before step 10 of the order of work, and a projection
       past 58 minutes changes the plan before more cells are added.
     - the two-core CI run and the full-grid measurement in the CI budget
     - not built. tests/check.tcl still holds the earlier stage budgets
       (liberty 12, block 8, tests 2 and signoff 24 minutes, each watchdog at
       twice its budget). The table of DR39 and the full-grid measurement are
       step 9 of the order of work.
   * - DR40
     - A schematic study of 8-bit carry chains (1 fF on every net, tt and ss)
       built rh_facon_1 and rh_facin_1 as planned, each a carry multiplexer
       into an output inverter with the polarity alternating. The chain was
       24% slower than 8 rh_fa_1 (1,520 against 1,227 ps at tt, 2,450 against
       1,975 ps at ss) with the same least charge. A multiplexer whose output
       follows its select first switches an NMOS up or a PMOS down, which
       stops a threshold short of the rail, and then waits for its select
       inverter. Every rh output already restores its level, so the triplet
       gains nothing by restoring the chain.
     - high
     - rh_facon_1 forms CON with an AOI21 on G, P and CI, and rh_facin_1 forms
       CO with an OAI21 on GN, PN and CIN, with every series device in two
       fingers. Both take the input stage of rh_fa_1 with pin A through AN and
       AI, and their sums keep the DPL multiplexer. The same chain was 31%
       faster at tt (849 ps) and 32% faster at ss (1,350 ps), with 1.44x the
       least charge on the carry path over every A and B state of two middle
       bits, at the plan's device count. A review of this change found that
       the study's netlists lacked the AN and AI pair (pin A 11.0 and 18.2 fF
       on the schematics) and had single series devices in place of two
       fingers. Both are now in the plan, and the review found that the named
       fault that swaps A and CIN still fails the logic check on CO.
     - a chain bench of the extracted cells against 8 rh_fa_1, the full
       block's carry chain, and the upset bench's rows for both cells
     - not built. rh_facon_1 and rh_facin_1 are step 12 of the order of work
       and stand in signoff/pending as plan rows.
   * - DR41
     - The review of DR40 also found that each variant is an adder of the size
       of rh_fa_1 in the upset bench (13 and 14 nets over 8 vectors), about 5
       CPU-minutes a corner each before the early stop. The bench therefore
       grows from about 18 to 28 CPU-minutes a corner (about 22 with the early
       stop) against 14, and the signoff stage to about 26 minutes against 22.
     - medium
     - Before the adder variants join the bench, both are measured in it at ss
       on two cores, and the budget table is rebuilt through the design
       review. If the projection passes 58 minutes, the plan changes then, and
       the bench's window and step are cut before any cell, node or state.
     - the bench's CPU time in the CI budget at each added cell
     - not built. The measurement is step 12 of the order of work.
   * - DR42
     - From two strike probes. A strike on CN of rh_fa_1 flips S and CO
       together. A main-sum transient just before the edge can reach acc but
       not err.
     - low
     - RH.OUT.1's reason and the compare's description narrowed.
     - none
     - words only
