Design review
=============

Each row is a failing case found in the plan, with its severity, the fix, and the test or run
that covers it. A row whose test or run is marked "not built yet" stands on signoff/pending too.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A settling window of five ramp times ends before a multi-stage cell switches (mux4_2 S0 at
       0.01 ns crosses 50% about 330 ps late), so the charge is read 12% short.
     - high
     - The run lasts at least 2 ns past the ramp, every output must end within 1% of a rail, and
       the whole-swing charge must move less than 0.1% over the last fifth of the window. A run that
       has not settled is run again with the window doubled, at most three times, and then fails.
       The doubling was needed on a2bb2oi_1 (A2_N falling with A1_N high), whose PMOS stack passes
       a low level slowly. That case is run in tests/test_settling_real.py, where the first window
       alone fails and the doubled one settles.
     - tests/test_method.py, a case on each side of each limit. tests/test_settling_real.py runs
       the mux4_2 S0 case (extracted, S0 rising at 0.01 ns with A0 high and A1 low, so X falls):
       X crosses 50% 0.53 ns after the edge starts and the run settles; the same instance with a
       window of five ramp times (83 ps) ends before X moves, fails the settling rule, and reads a
       whole-swing value 5.4% off the settled one. In make lib, mux4_2's 1,728 pin-capacitance
       instances of both columns all settled.
   * - R2
     - Whole-swing charge depends only on the end states, so rise and fall come out equal (18.0 fF
       on clkinv_8 A) and differ by 7% and 38% from the loads that reproduce real delays.
     - high
     - The written value is the charge up to the pin's 50% crossing over the voltage change to it;
       the whole-swing value is reported beside it. signoff's rough comparison is declared
       ``differs`` with the measured numbers.
     - tests/test_pincap_reference.py: a linear 10 fF capacitor measures 10 fF within 0.1% by both
       definitions through the real bench. The direct-run proof at the written slew (R20) gives
       clkinv_8 A (extracted) C_eq of 21.450 and 21.473 fF rising with inv_2 and inv_8 and 15.766
       and 15.820 fF falling with inv_1 and inv_4, against written values of 21.527 and 15.794 fF,
       every error within 0.4% (make test, both columns). The fixed drivers of the first proof stay
       as reference data in reports/pincap_tt.md: there inv_4 puts a 78 ps edge on the same pin
       and misses by +5.3% rising.
   * - R3
     - With whole-swing values the direct-run proof misses the receiver's Miller charge, so the clean
       library fails and the held-value fault passes.
     - high
     - The threshold definition of R2. The held-value fault is planted on the pin with the largest
       Miller share (clkinv_8 A fall, 19.6% of the whole-swing charge and -0.7% of the threshold
       value in the runs of reports/pincap_tt.md).
     - signoff fault liberty_held_as_free, caught by the Liberty readback (make readback), which
       also reads every cell group, so a cell that a proof leaves out is still compared. Against the
       direct-run proof the held value lies +0.52% to +0.87% (extracted) and -0.62% to +0.17%
       (plain) from C_eq over both edges and drivers of clkinv_8 A, well inside the 5% limit, so
       that catch is out of reach: tests/test_direct_faults.py applies the patch to a copy of the
       package and holds the miss as a strict xfail, and signoff/pending lists it
       (plan:R1:held-fault-by-proof). The rise and fall swap on the same pin is caught by the proof
       (signoff fault liberty_rise_fall_swap_direct, and the same test on both columns).
   * - R4
     - Single-input cells and fa_2 had no held value, so the Miller report had holes.
     - medium
     - The held value clamps every output at its level before the edge.
     - tests/test_pincap_reference.py: Cg to ground plus Cm to an ideal inverting node measures
       Cg + 2Cm free and Cg + Cm clamped. clkinv_8 and fa_2 stand in reports/pincap_tt.md (make
       report after make lib), fa_2 with COUT and SUM both clamped in every held run and the
       switching outputs named for each state. fa_2's largest share over its 24 arcs and states
       is 0.33% of the whole-swing value (extracted B falling, A low, CIN high) and 0.01% of the
       threshold value: SUM and COUT are driven by inverters from the internal nodes sumb and majb,
       so clamping them moves almost none of an input's charge.
   * - R5
     - sdfrtp_1 side states included RESET_B low with Q high, which cannot exist.
     - medium
     - Only states that the function allows are run, and the report lists those left out.
     - tests/test_cells.py: for CLK, D, SCD and SCE each edge keeps 24 of 32 states and leaves out
       the 8 with RESET_B low and IQ high; RESET_B rising keeps the 16 with IQ low, RESET_B falling
       all 32. make lib measures sdfrtp_1 in the 560 kept combinations per column, each with its
       stored state set by a clear and a clocked load in the deck and checked at the ramp's start,
       and reports/pincap_tt.md lists the 80 left out with the reason.
   * - R6
     - Direct-run searches alone would take about 1,600 decks at 6 s of model loading each.
     - high
     - One deck per cell and column with a bracket of lumped loads, interpolation and one confirming
       deck. Every budget counts decks.
     - The build prints decks and ngspice runs per cell (make lib), and make's run list prices the
       proof before its first deck. The proof at the written slew takes a deck per group (one pin
       and edge in the driver choice, one case in each later phase), because loading the model
       subset costs about 0.2 s and the 0.1 ps step dominates. In the full make lib of 2026-12-21
       it ran 318 decks and 5,406.1 ngspice CPU s (extracted, sdfrtp_1 3,967.4 s of it) and 323
       decks and 1,767.2 s (plain), and the fixed drivers 179 and 177 decks and 2,970.3 and
       912.3 s. In CI the proof of the sample took 164 s of wall time on two cores from an empty
       cache (R22).
   * - R7
     - A Co and Cm swap in the SPEF writer moves the middle line of a met1 bundle by 0.5%, far
       inside the 10% path gate.
     - high
     - A SPEF readback check to 1%, and bundles on met1 and met2.
     - not built yet (plan:R3:faults).
   * - R8
     - LVS of the R+C netlist fails on every clean cell, so the doubled-length fault could never be
       caught.
     - high
     - Magic also writes a connectivity-only netlist for netgen, and ``make lvs`` is a check of its
       own.
     - tests/test_netlists.py: LVS passes on clkinv_8, a2bb2oi_1, inv_1 and inv_4, and fails naming
       the length on a copy with one transistor's length doubled. The planted mux4_2 fault is the
       signoff fault mux4_2_select_length (below, S1).
   * - R9
     - The 2% arrival limit is wider than the 0.88 ps mode split, so swapped or merged modes pass.
     - medium to high
     - Each mode is timed on its modal voltage, the split must lie within 0.05 ps, and the ladder
       starts at 320 segments.
     - not built yet (plan:R2:ngspice-pair).
   * - R10
     - Decks of 160 sdfrtp_1 instances saving every vector wrote 679 MB raw files and broke the
       memory and copy budgets.
     - medium
     - At most 32 instances per deck, only the measured vectors saved, and a raw-file budget of
       900 kB per deck that sets the instance count at fast slews.
     - tests/test_measure_decks.py asserts the saved vector list and the budget; make lib prints
       the largest raw file.

Second review of the plan
-------------------------

Each case was tried with the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - ``make lvs`` compares the connectivity netlist, so a device-size error in the simulated R+C
       netlist, such as the planted doubled length, passes unseen.
     - high
     - LVS also compares the R+C netlist with the connectivity netlist device by device: the
       multiset of (model, W, L) must be equal. The fault is to be planted in the R+C netlist only.
     - tests/test_netlists.py: a copy of the R+C netlist with one length doubled fails while the
       connectivity netlist is untouched. signoff's fault mux4_2_select_length
       (tests/faults/mux4_2_select_length.py) doubles the length of the PMOS of mux4_2's S0 input
       inverter (X4 in the extraction, XMIP2 in the CDL), whose gate is the S0 pin and whose drain
       is the inverted select that gates the pass devices, in the built R+C netlist of signoff's
       copy; make lvs fails on it, naming X4's length of 0.3 against 0.15. One-off runs of the
       faulted netlist, not part of CI: our pin-capacitance measure moves S0's written values from
       6.731 to 7.320 fF (rise, +8.8%) and from 6.415 to 6.605 fF (fall, +3.0%) and no other pin by
       0.003%, so the kit proof sees S0 move, but mux4_2's kit median stays 12.0% and its verdict
       (left out) does not change. signoff's arcs check does not simulate mux4_2, which the
       extracted library leaves out; our arc bench at the chosen states' table corners and centre
       gives S0 to X rise delays (S0 falling) 6% to 41% slower and every other probed delay within
       1.3%.
   * - S2
     - The held value differs from the written one by 0.8% on clkinv_8 A rise, well inside the
       direct-run limit of 5%, so the held-as-Miller fault passes the direct-run proof.
     - high
     - A Liberty readback: every written capacitance and range must equal the free measurement for
       its pin, edge and state to the printed precision, and the written state must give the
       greatest value. The runs of reports/pincap_tt.md give 23.476 fF free against 23.663 fF held.
     - make readback, run by make test; signoff faults liberty_held_as_free, liberty_rise_fall_swap
       and liberty_ff_as_pf, each caught by it.
   * - S3
     - The plan's Co = 2.196 and Cm = 2.230 (met1 at the kit's pitch) are Sakurai and Tamaru's
       isolated-line and neighbour terms without the Mido and Asada distribution function, so hand
       values, code and decks would all agree on the wrong split. The two terms at that point give
       2.1961 and 2.2298, as the case says.
     - high
     - Apply the distribution function in the formulas and test one closely spaced point against
       the reference document.
     - not built yet (plan:R2:formulas).
   * - S4
     - If CI sampled side states, it could sign off a value from a listed state while make lib
       publishes a greater one from an unlisted state.
     - medium
     - CI builds every side state and slew of the built cells. Once it samples, the list must hold
       every state that make lib chose, with all five slews, and make lib must fail on one that is
       not listed.
     - CI builds whole cells only: .ci/sample lists the cells (clkinv_8 and a2bb2oi_1) and, for
       each column, pin and edge, the side state that the full make lib chose; make lib fails when
       a sampled cell chooses another (tests/test_sample.py, with a changed state in either column
       and an unlisted one).

Review of the timing-arc plan
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R11
     - The plan's ranking runs, grids and constraint searches came to about 5,200 instances per
       column, and a one-at-a-time bisection of the flop's constraint tables to 210 to 295 CPU
       minutes for one column.
     - high
     - Decks load a device-model subset made from the kit, so a deck costs its simulation. make
       prints the run list of the arcs with decks, instances and predicted CPU seconds before it
       starts (build/arcs/plan.txt). While a cell's arcs run, a line every 50 decks gives the decks
       done against the run list's first pass, the points and the ngspice CPU seconds so far.
       Constraint searches run side by side, up to 32 probes a deck.
     - make lib prints the run list; each run's tally (decks, ngspice runs, instances,
       instance-steps, seconds) stands in build/arcs and reports/timing_tt.md, and the closing note
       compares prediction with measurement. tests/test_models.py shows the subset gives the whole
       library's results. sdfrtp_1's state is set by initial conditions on its storage nodes, found in
       each netlist from the devices around Q and checked by a 5 ns hold run of both states at both
       clock levels (tests/test_flop_timing.py). Constraint searches run side by side, four probes a
       deck, because ngspice takes every instance through every other's fine steps (17 searches at
       0.01 ns on the plain flop took 93 CPU s at three a deck and 238 s at 32, with the same
       results); tests/test_constraints.py runs them side by side on a stand-in. The plain column's
       384 searches took 1311 decks and 2670 CPU s; reports/timing_tt.md gives the halvings and decks
       of every table.
   * - R12
     - ABC refuses libraries of fewer than three cell classes, and no CI sample of the first plan
       met both the Yosys check and the two-core budget.
     - high
     - The CI sample keeps at least three combinational classes per library where the library
       holds them, priced on two cores before it is fixed. A library of fewer classes keeps the
       Yosys row with its measured reason.
     - tests/test_mapping.py maps a small design with each library, and holds
       plan:landing:yosys-map on the pending list while ABC refuses one with its class count. Since
       the mapping cells (R17) both libraries of the CI sample map. Before them, make lib with all
       four built cells wrote clkinv_8 alone in each column (a2bb2oi_1, mux4_2 and fa_2 miss kit medians, signoff/pending), so no library
       holds three classes and the CI sample (.ci/sample) is clkinv_8 and a2bb2oi_1. .ci/run with
       that sample on a clean clone of commit 0bf5f47, held to two cores (taskset -c 0,1), took
       1044 s; the full make lib of the four cells took 33,074 CPU s of arcs and 2,966 CPU s of pin
       capacitance, about five hours on two cores. A one-off ABC run on a library of the kit's own
       tables of clkinv_8, mux4_2 and fa_2 (three classes) stopped with status B.
   * - R13
     - The "works" rule could not judge removal, a RESET_B pulse or a CLK pulse narrower than its
       ramps.
     - medium
     - Each constraint check says what it observes, and short pulses are clipped triangles.
     - tests/test_constraints.py: the capture rule (setup, hold, recovery and both clock pulses),
       the removal rule and the clear-pulse rule, each on a clean pass, a clean fail and one just
       past the 10% line; a pulse shorter than its ramps drawn as a clipped triangle; a bisection
       that can't bracket fails without a value; the least working time and the hardest state with
       unequal candidates in both orders; and a setup and a clipped clock pulse on the plain flop in
       ngspice. make lib resolves every search of sdfrtp_1 in both columns.
   * - R14
     - ebufn_4's Z axis already holds Z's own capacitance, so attaching the axis value counts it
       twice (A to Z cell_rise from about 93 to 122 ps at 0.01 ns, 5.70 fF).
     - medium
     - The bench attaches the axis value less the written Z capacitance, and no axis point may lie
       below it. Our Z, measured with the driver off, is 10.99 fF extracted and 7.52 fF plain, above
       the kit's first axis points (5.70, 6.58 and 9.01 fF), so those points give way to one point at
       Z's own capacitance (nothing attached) and the kit comparison lists them as left out.
     - tests/test_three_state.py: the offset, the axis that gives way, and the check of one point
       measured both ways. In make lib's runs the A to Z cell_rise at 0.01 ns and Z's own
       capacitance moves by 61.02 ps with the whole value attached against 62.88 ps by the table's
       slope (extracted; plain 35.49 against 39.65 ps). OpenSTA counts Z's pin capacitance in the
       net's load (report_net), as the fix assumes. signoff's arcs check attaches the whole table
       load, so it fails the extracted ebufn_4 tables by that capacitance; R16 leaves out Z's timing
       groups alone for that reason.
   * - R15
     - The plan listed fa_2 CIN to COUT but not A and B to COUT.
     - medium
     - Arcs are derived from each cell's function, one for every input that an output depends on.
     - tests/test_arcs.py: for clkinv_8, a2bb2oi_1, mux4_2, fa_2, ebufn_4 and sdfrtp_1, and the
       mapping cells buf_2, clkbuf_8 and nand2_1, the derived (related pin, pin, timing type) set and
       every timing sense equal the shipped tt file's.
   * - R23
     - Checks simulated only grid-cell centres; clkinv_8 cell_fall peaked past 5% a third into
       its last load interval, on the table's boundary.
     - medium
     - Boundary intervals that bend get middles, and a peak search from 0.8 of the bound.
     - tests/test_unseen_points.py, tests/test_characterise.py

Review of the direct-run proof
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R20
     - A fixed driver puts another slew on each pin than the written value's. With inv_1 and inv_4
       behind a 0.07 ns ramp the edges at the pins ran from 12 to 274 ps, and 51 of 88 extracted
       results missed, while the written state's slew curve read at each driver's edge agreed with
       C_eq within about 1%.
     - high
     - The proof puts the written slew on the pin: a weak kit inverter (the first of inv_1, inv_2
       and inv_4 whose bare-pin edge is under 0.15 ns) and one four times stronger, each with a
       wire capacitor C_w found by seven real copies and interpolation, so that the real pin's
       20% to 80% edge is 0.15 ns within 1%. The proof gates the library, and the fixed drivers
       stay as reference data.
     - tests/test_direct_rules.py and tests/test_direct_searches.py (every rule on both sides of
       its limit, the searches with a stand-in for ngspice), tests/test_direct_reference.py (an
       ideal step through 10 kOhm into 5 to 10 fF gives 0.693 RC and an edge of RC ln 4, and a
       10 fF capacitor driven by inv_1 gives C_eq of 10.000 fF), and make test, which proves every
       written pin of the CI sample in both columns. In the full make lib of 2026-12-21 all 176
       cases of the six cells met the limit in both columns (C_w from 1.08 to 138.8 fF, edges from
       149.97 to 150.10 ps); the worst were mux4_2 S0 rise with inv_1, +1.51% (extracted), and
       ebufn_4 Z rise with inv_4, +0.46% (plain). With the fixed drivers 48 of 88 extracted and
       38 of 88 plain cases miss (worst ebufn_4 Z fall with inv_4, +43.3% and +30.0%), and the slew
       curve read at the pin's own edge comes within 2.3% (extracted) and 1.7% (plain) of C_eq at
       the median (reports/pincap_tt.md).
   * - R21
     - A relative confirmation limit can't be met where the delay is near zero, and slowing the
       driver's input ramp to reach 0.15 ns gives delays near zero or negative.
     - high
     - The driver's input ramp stays at 0.07 ns and C_w sets the edge, so delays stay positive. The
       confirmation limit is absolute: a tenth of the bracket's slope times the error limit, at
       least 0.01 ps. A bracket whose delays span under 1 ps can't resolve the limit, so it is run
       wider like one that misses C_eq, at most twice, and the case fails if the widest still
       spans under 1 ps.
     - tests/test_direct_rules.py and tests/test_direct_searches.py: the confirmation limit just
       inside and just past, where the slope term wins and where the floor wins; a bracket of 0.999
       and 1.001 ps. reports/pincap_tt.md gives each case's delay (116.0 to 155.6 ps in the full
       make lib), slope (0.80 to 7.52 ps/fF) and confirmation. The strong inv_4 on the 2 fF pins of
       a2bb2oi_1 (C_w about 131 fF) spans 0.97 ps over the first bracket, so 9 extracted and 14
       plain cases ran a wider one.
   * - R22
     - The proof and Release 3 would overrun CI's two-core budget at a 0.1 ps step and 4.5 ns
       windows.
     - high
     - A budget of 4 minutes of CI on two cores for the proof of the sample, windows that end 0.6 ns
       after the driver's ramp (run again doubled if a pin has not settled), a 1 ps step in the
       searches, the proof in make's run list, and no proof of a cell that make test leaves out
       by its kit median.
     - A clean make of the sample's proof on two cores from an empty cache took 164 s of wall time
       and 286 ngspice CPU s (clkinv_8 and a2bb2oi_1 extracted, clkinv_8 plain; the other three
       cells are left out by their kit medians). The closing note of the issue gives CI's wall time.
       With the mapping cells in the sample (R19) the proof took 294 s of wall time and 496.5 ngspice
       CPU s in the clean-clone CI of commit 193a76f on two cores, past the 4 minutes, and
       signoff/pending holds plan:budget:ci-proof. The Release 3 line is not built yet
       (plan:R3:quiet-paths).

Review of the extraction and mapping change
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R16
     - Leaving the whole extracted ebufn_4 out because signoff's arcs check attaches the whole table
       index to Z would keep Z's driver-off capacitance out of Liberty for good.
     - high
     - Only Z's timing groups are left out of the written file: signoff/left-out names
       ``sky130_fd_sc_hd__ebufn_4/Z``, merge writes the group without them, the readback expects
       them absent, and the reason stands on signoff/pending as a project row beginning with
       ``tool:``. build/lib/COLUMN/tt/cells keeps the whole group.
     - tests/test_left_out_groups.py: the written group keeps its pins, ``three_state`` and Z's
       capacitance and drops Z's groups, OpenSTA reads it without a warning, and the readback fails
       when a listed group is written or an unlisted one is missing. tests/test_kit_three_state_load.py
       reads the kit's ebufn_1 to ebufn_8 and finds every index_2 point of Z's tables equal to the
       internal_power point plus Z's capacitance to the kit's printed digits. tests/test_gates.py
       holds the project row. In the full make lib of 2026-12-20 the extracted ebufn_4 missed its kit
       medians (pin capacitance 16.1%, tables 17.2%, signoff/pending), so it was left out whole and
       the written file shows no run of this rule on the kit's layout; the CI sample does not build
       ebufn_4.
   * - R17
     - With the repaired capacitance every extracted pin falls, and a probe put buf_1 at 13.6%
       (extracted) and 31.9% (plain) against medians of 10% and 25%. A mapping buffer fixed in
       advance would have been left out, and the libraries would hold two classes, which ABC
       refuses.
     - high
     - make candidates measures the pin capacitance of buf_1, buf_2, buf_4, buf_8, clkbuf_4,
       clkbuf_8, nand2_1, nor2_1 and and2_1 in both columns, and each column takes the passing
       buffer and two-input gate with the least predicted arc CPU (make's run list). The chosen
       cells are built whole like the six cells. A column in which no buffer passes keeps the Yosys
       row with that measurement.
     - The make candidates of 2026-12-21 (reports/candidates_tt.md) gave these medians, extracted
       then plain: buf_1 13.6% and 32.0%, buf_2 9.1% and 33.3%, buf_4 11.8% and 25.9%, buf_8 12.9%
       and 23.7%, clkbuf_4 10.1% and 29.3%, clkbuf_8 8.5% and 24.0%, nand2_1 7.9% and 22.5%, nor2_1
       10.7% and 25.2%, and2_1 7.1% and 36.7%. It chose buf_2 and nand2_1 (extracted) and clkbuf_8
       and nand2_1 (plain). In make lib CELLS='buf_2 clkbuf_8 nand2_1' of the same day every arc
       of the three closed the check between points, their table medians were 8.6%, 4.8% and 9.9%
       (extracted) and 8.5%, 19.1% and 8.0% (plain), and the direct-run proof met the limit on all
       32 cases. buf_2 misses the plain pin-capacitance median, so the plain library leaves it out
       (signoff/pending). tests/test_candidates.py holds the choice (cheapest passing, unequal
       values in both orders, the limit and just past it, a missing or garbled proof), and requires
       the report's chosen cells to be the Makefile's and the sample's, with the medians of CI's
       own kit proof. tests/test_mapping.py maps a 4-bit adder with a comparator with both of CI's
       libraries. Each gives "67 576.803 cells" (26 clkinv_8 and 41 nand2_1), and all 512 input
       vectors match the design in Icarus Verilog. A library cut to one or two classes is refused
       with ABC's count, one of three classes maps, and the mapped netlist with one nand2_1 turned
       into a nor2_1 fails the vector comparison.
   * - R18
     - Where the slowest side state changes across the grid, a transition table taken from the
       slowest delay's state jumps (fa_2 B and CIN to SUM could not close the check between points),
       and one of the largest transitions would miss signoff's arcs check.
     - medium
     - Each sense of an arc is one group when one state is slowest at all five ranking points for
       both edges; otherwise every sensitising state of the sense runs over the whole grid and is
       written as a group with ``when`` and ``sdf_cond``. A group whose state is slowest at no grid
       point is left out, because signoff's reference check sets every group against the kit's one
       table. The kit proof compares the pointwise largest value of our groups of one sense. make's
       run list prices a group for every sensitising state.
     - tests/test_arc_groups.py: states whose delays cross inside the grid give a group each, in both
       orders, one state slowest everywhere gives one group, a non-unate arc splits by sense, every
       ``when`` agrees with the cell's function over every input vector, OpenSTA reads the groups
       without a warning, and the readback compares each group with its own state's tables.
       tests/test_timing_kitproof.py: the pointwise maximum with unequal values in both orders.
       A library of the plain fa_2 alone (14 groups, 10 with ``when``) passed signoff's arcs check
       (112 of 112 items) and its reference check at 18.9% over 2,772 entries, every group set
       against the kit's table; our kit proof of the same tables gives 17.8%. In the full make lib of
       2026-12-20 every arc of fa_2 closed that build's check at grid-cell centres in both columns, mux4_2 extracted
       wrote 26 groups and left 17 out as slowest at no grid point, and signoff's arcs check passed
       413 of 413 items on that extracted library (clkinv_8, a2bb2oi_1, mux4_2, fa_2, sdfrtp_1) and
       its reference check passed. make's run list priced the plain mux4_2 arcs at 2,523 CPU seconds
       against 8,895 measured, so its prices run about three times low.
   * - R19
     - A sample of clkinv_8, buf_1 and nand2_1 would leave out a2bb2oi_1, Release 3's weak driver,
       and ebufn_4, the only three-state cell, so neither the timed-path gate nor Z's capacitance
       and load rule would run on a landing.
     - medium
     - The sample keeps clkinv_8, a2bb2oi_1 and ebufn_4 and adds the mapping cells whole, measured
       on two cores.
     - .ci/sample lists clkinv_8, a2bb2oi_1, ebufn_4, buf_2, clkbuf_8 and nand2_1. A clean clone of
       commit 193a76f ran .ci/run held to two cores (taskset -c 0,1, an empty HOME) in 1,350 s:
       about 930 s for netlists, make lib with the direct-run proof, LVS and the readback, 169 s
       for pytest (1,285 passed, 2 strict xfails) and 248 s for the two columns' signoff runs side
       by side, whose fault copies took 240 s. Both runs ended SIGNOFF OPEN with only liberty
       present rows open. The sample's proof took 294 s of it (R22).
   * - Taps
     - The kit's technology file lists tap types on the same lines as diffusion (``contact
       ndc,nsc 185000``, ``contact pdc,psc 585000`` and the two diffusion ``resist`` lines), so
       zeroing those lines would zero the tap contacts too.
     - low
     - The generator of the technology copy splits such lines, gives the diffusion part zero and keeps
       the tap's value.
     - tests/test_magictech.py: every resistance of the copy equals the kit's per variants block and
       type except those of the diffusion and diffusion-contact types, which are zero, the taps keep
       their values, make rebuilds the copy and the netlists when the kit's file changes, and the
       resistance from a2bb2oi_1's VPWR pin to the source of its B1 PMOS falls from 636.6 to 25.0 ohm
       (the 585 ohm contact and 26.6 ohm of p-diffusion). The changed types are ``*ndiff``,
       ``*pdiff``, ``*mvndiff``, ``*mvpdiff``, ndc, pdc, ndic, ndilvtc, nndic, pdic, pdilvtc,
       pdihvtc, mvndc, mvpdc, mvndic and mvpdic.
