.. ----------------------------------------------------------------------------
.. design_review.rst     Findings of the plan reviews and their cover
.. ----------------------------------------------------------------------------

=========================
Prelix Design Review
=========================

1. Design
=========

Before any design work began, the plan was worked through case by case for
failures in ordinary operation, in limits and mode changes, and in budgets.
Each finding is tracked here with the test or sign-off check that covers it.
Only the row template, the site LEF, the netlist generators, the stick step,
the sizing loop, the cells ``prelix__inv_1``, ``prelix__inv_2``,
``prelix__nand2_1``, ``prelix__nor2_1``, ``prelix__nor3_1``,
``prelix__buf_2``, ``prelix__conb_1``, ``prelix__tap_1`` and
``prelix__fill_1``, and the pre-stop cells and unit on their schematics with
EQIN at the foot of every stack and their benches are built, so a finding whose part does not exist yet names
its row in ``signoff/pending``.

2. First Review
===============

The fifteen findings of the first review, with the fix now in the plan and
the cover of each, are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 28 7 28 23

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1. The kit's cells miss the kit's Liberty bounds
     - In ngspice at 50 ps slew and 10 fF the kit's inv_1 rises in 107.3 ps at tt and 141.8 ps at ss against Liberty bounds of 91.8 and 130.6 ps, and nor2_1 and inv_2 miss theirs too.
     - High
     - The bound of a cell with a kit twin is the twin's delay from the same bench and run on the twin's ``signoff extract`` netlist. The specification row is the ratio, at most 1.00 (Prelix Architecture, section 9).
     - Not built yet, pending row ``prelix:spec:inv_1_delay``
   * - O2. Input latches race the start of evaluation
     - With ``dlxtn_1`` closing on GCLK rising and PRE = GCLK, data that just meets the latch setup reaches Q about 500 ps after PRE rises at ss. Unit 1 evaluates old data, LT1 and then GT1 discharge, and both outputs end at 1.
     - High
     - A and B get non-sequential setup and hold arcs against PRE (hold amended by case 2), the logic check moves data only while PRE is low, and OpenSTA times the routed block through these arcs (Prelix Architecture, sections 5.1 and 7).
     - Not built yet, pending rows ``plan:arcs:prestop2_1_data`` and ``plan:block:timing``
   * - O3. The charge-sharing vector depends on the drawn stack order
     - With only !B0 off, a stick order that puts !B0 next to the dynamic node leaves the node at 0.998 VDD without a keeper, so a deleted keeper passes every keeper row.
     - Medium
     - The keeper bench reads the drawn order of the longest stack from the extracted netlist and builds its vector from it, and L3 then moved EQIN to the top of the stack (Prelix Architecture, sections 5.1 and 5.3).
     - The ``keeper`` bench runs every vector that leaves each node high, after a false set-up vector chosen on the series order that the generator writes (``prelix.domino.keeper_plan``). The stick step draws that order, because it cannot reorder series devices without changing the nets, and LVS holds the layout to it. With EQIN at the foot, an order whose joined nets no false vector grounds is refused by the plan (``tests/test_domino.py::test_order_with_nets_no_false_vector_grounds_is_refused``). It runs on the schematics now and on the extracted cells once they are drawn (rows ``prestop2_1_keeper_*`` in ``signoff/pending``).
   * - O4. A gate pitch of 0.46 um costs a site on fingered cells
     - licon.11 for standard-cell gates is 0.05 um, and the kit's nand2_1 places contacted gates 0.42 um apart. A two-finger inverter needs 1.44 um (four sites) at 0.46 um and 1.36 um (three sites) at 0.42 um.
     - Medium
     - Gates are placed at the minimum contacted pitch of 0.42 um, and pins reach the site grid in li1 (Prelix Architecture, section 2).
     - ``tests/test_template.py::test_pitches_from_rules``, ``::test_two_finger_inverter_fits_three_sites``, ``tests/test_draw.py::test_pins_reach_grid_and_two_tracks``. ``signoff run`` (CI step 5): check lef, size of ``prelix__inv_1``
       (1.38 by 2.04 um).
   * - O5. The 2.5 ns evaluation budget does not close at ss
     - Four units at 400 ps, then nor2 and nand2 for GT_OR_EQ and nor2 and inv for DONE, take 2528 ps at ss, more than the 2.5 ns phase at 200 MHz, and the block has no output latches.
     - Low
     - The 200 MHz target is dropped. The block targets 100 MHz at ss and is timed with OpenSTA on the routed layout (Prelix Architecture, section 7).
     - Not built yet, pending row ``plan:block:timing``
   * - L1. A keeper at L = 0.15 um blocks precharge and evaluation
     - After an evaluation the weakest minimum-length keeper (0.42/0.15 hvt pfet of 30.6 uA at ss, 0.42/0.15 nfet of 199 uA) held the EQ node at 0.08 VDD through a 3.4 ns precharge at tt and ss. With one 0.42 um finger per stack device the
       node stalled at 0.71 VDD against the keeper pfet at ss.
     - High
     - Keeper devices are long-channel (L up to 1.0 um) in a column of their own, and keeper length is a loop variable. The bench adds a precharge-after-discharge vector, and the contention row has its own time, twice the bound to 0.9 VDD
       (Prelix Architecture, sections 2, 5.1 and 5.3).
     - Length range by ``KEEPER_LENGTH_MAX`` in ``prelix/template.py`` and ``tests/test_rules.py::test_keeper_length_limit``. The ``keeper`` bench's contention and precharge-after-discharge rows (``prestop2_1_contention_*``, ``prestop2_1_precharge_*``) are met on the schematics with a 0.42/1.0 um keeper: 367 and 655 ps, 203 and 302 ps at tt and ss.
   * - L2. nfet_01v8 below 0.42 um cannot be simulated and fails LVS
     - Every nfet_01v8 bin at L = 0.15 um starts at W = 0.42 um, and ngspice stops with "could not find a valid modelname" at 0.36, 0.40 and 0.419 um. Magic extracts a narrower nfet as special_nfet_01v8, which netgen keeps as its own class.
     - High
     - nfets from 0.36 to 0.415 um are named special_nfet_01v8 in the schematic, nfet_01v8 starts at 0.42 um, and a narrower nfet_01v8 is refused before simulation (Prelix Architecture, section 2).
     - ``tests/test_rules.py`` (``test_nfet_name_by_width``, ``test_nfet_01v8_below_bin_refused``), ``tests/test_netlist.py::test_narrow_nfet_01v8_refused`` and ``::test_generator_names_narrow_nfet_special``
   * - L3. With EQIN at the foot the sharing vector shares nothing
     - Data is set during precharge, so only EQIN rises in evaluation. With EQIN at the foot the node fell no lower than 0.999 VDD with the keeper and 0.998 VDD without it at ss. With EQIN at the top and the device nearest ground off it
       fell to 0.927 VDD (ss) and 0.915 VDD (tt) with the keeper and to 0.448 VDD without.
     - High
     - EQIN is the top device of every stack. The vector sets data during precharge with the lowest data device off, the bench runs at tt and ss, and a deleted keeper fails the 0.75 VDD floor (Prelix Architecture, sections 5.1 and 5.3).
     - Superseded. With EQIN at the top, one finger a stack device kept the floor (0.80 VDD at tt, 0.83 at ss) and missed the delay bound, so the plan moved EQIN back to the foot and catches the deleted keeper with a noise row (section 9, E1 and E2).
   * - L4. One gate-contact row cannot contact neighbouring gates at 0.42 or 0.36 um
     - A poly contact head is 0.27 um wide, so heads at 0.46 um pitch are 0.19 um apart, under poly.2 (0.21 um), and licon.14 to both diffusion bands leaves room for one row. Every series stack with different inputs fails.
     - High
     - Head centres are at least 0.48 um apart and 0.42 um from a neighbouring plain poly line. The stick step places the heads and jogs poly in the gap, and the fingers of one device share one head (Prelix Architecture, section 2).
     - ``tests/test_heads.py`` (``test_four_groups_at_042_conflict``, ``test_fingers_share_one_head``, ``test_extra_space_fixes_conflict``) and ``tests/test_template.py::test_pitches_from_rules``
   * - L5. Data pins of the units are unconstrained
     - Data meeting the setup of dlxtn_1 (360.9 ps at ss) moves Q about 504 ps after PRE rises, and sign-off times only storage and clock-gate pins, so OpenSTA never sees the path. The equal-case chain at its bounds plus nor3 and nand2
       takes 2334 ps.
     - Medium
     - The units' Liberty gives A and B non-sequential setup against PRE rising (hold as amended by case 2). The block's SDC makes inputs arrive a D to Q delay plus that setup before GCLK rises, and the block is timed at 100 MHz at ss
       without output latches (Prelix Architecture, sections 5.1, 7 and 9).
     - Not built yet, pending rows ``plan:arcs:prestop2_1_data`` and ``plan:block:timing``
   * - B1. The pre-stop unit cannot meet both its delay bound and a 0.8 VDD floor
     - Pre-layout benches of the five-high GT stack gave 256 ps (tt) and 440 ps (ss) with 0.42 um devices and no keeper, and 208 and 338 ps with 0.84 um devices and a 0.42/1.0 um keeper. The sharing vector at ss then left the node at 0.74
       VDD (0.42 um) and 0.47 VDD (0.84 um). These figures predate L3.
     - High
     - The floor is 0.75 VDD with a restore to 0.95 VDD within 10 ns, and the loop takes the keeper bench as a constraint beside the delay. Where no sizing meets both, the node below EQIN gets a precharge pfet, now with a PRE foot (case 1)
       (Prelix Architecture, sections 4, 5.1 and 5.3).
     - Confirmed on the schematics with EQIN at the top: one 0.42 um finger a stack device met the floor (0.80 VDD at tt, 0.83 at ss) and missed the delay (298 ps at tt, 548 at ss), and two fingers met the delay near 300 ps at ss but left the floor near 0.5 VDD. With EQIN at the foot (section 9) the floor no longer limits the stack width, and the widths are a trade of delay against area (Prelix Pre-Stop Comparator datasheet, section 3).
   * - B2. CI does not close in 60 minutes on 2 cores
     - Loading the models costs 9.4 s per ngspice session. 5 by 5 constraint tables at two corners are 5,600 to 8,800 transients (23 to 36 minutes), delay tables about 3,500 (5 to 12 minutes), and two loop runs on inv_1 at least 6 minutes,
       before extraction, routing and sign-off.
     - High
     - One ngspice session for each cell and corner holds every point and bisection step, constraint tables are 3 by 3 as in the kit, CI runs the loop on inv_1 from the committed widths with a count of 8, and the README keeps the measured
       step times (Prelix Architecture, sections 4 and 8).
     - By the CI step times in ``README.md``, section 9, which ``prelix/step.py`` records in ``build/steps.txt``. CI runs the loop on inv_1 from the committed widths with a count of 8 (``make size-check``). Constraint tables are not built yet.
   * - B3. Twenty iterations cannot size a comparator unit
     - A unit has about 50 widths, 14 after tying, and a linear delay model needs 15 candidates to fit.
     - Medium
     - The budget is counted in candidates from the free variables (2n + 2, plus one finger sweep of 2n), widths are tied by symmetry, and the loop records whether it converged or stopped on the count (Prelix Architecture, section 4).
     - By ``prelix/size.py`` (``make size``). The inverter and gate families have two free widths and buf_2 four, each a total width of tied fingers. Every run records whether it converged, stopped on the count or ran out of untried candidates, tested in ``tests/test_size.py``. The comparator units are not sized yet.
   * - B4. The 200 MHz argument does not close
     - Four units at 400 ps, the stop-judge at 313 ps and a latch setup of 423 ps leave 164 ps of the 2.5 ns phase. One clock gate on about 60 fF of GCLK loses 126 ps of high phase, and the slow PRE edge adds 107 ps to each unit.
     - Medium
     - As O5, the block targets 100 MHz at ss and is timed on the routed block with real GCLK and EQIN loads (Prelix Architecture, section 7).
     - Not built yet, pending row ``plan:block:timing``
   * - B5. inv_1 needs two pfet fingers, which do not fit three sites at 0.46 um
     - The drive of the kit's inv_1 implies W_p of about 1.0 um, two fingers of 0.55 um. At a 0.46 um gate pitch they need 1.40 um (four sites, 3.75 um2, the kit's own area), and inv_2 needs six sites.
     - Medium
     - As O4, the 0.42 um contacted pitch fits inv_1 in three sites (2.82 um2) and inv_2 in five (4.69 um2) (Prelix Architecture, section 2).
     - ``tests/test_template.py::test_two_finger_inverter_fits_three_sites`` and ``::test_pitches_from_rules``. ``signoff run`` (CI step 5): check lef, size of ``prelix__inv_1`` (1.38 by 2.04 um).

3. Cases Filed After the First Review
=====================================

The cases filed after the first review are listed in the following table.
Cases 1 to 4 came from a second reading of the plan and specification
without simulation, and case 5 from the setup bench's figures.

.. list-table::
   :header-rows: 1
   :widths: 5 27 8 42 18

   * - Case
     - Failing case
     - Status
     - Rule now in force
     - Covered by
   * - 1
     - The precharge pfet below EQIN, the remedy of finding B1, shorts VPWR to VGND in every precharge. With PRE low and A=10, B=00 current flows through the new pfet, A1 and !B1 to VGND, and one of the GT, LT and EQ networks conducts for
       any input (Prelix Architecture, section 5.1).
     - Covered
     - Where the pfet below EQIN is used, a PRE foot nfet sits between the data networks and VGND. A bench with PRE low applies all 16 data vectors with EQIN low and high, and the settled supply current (last ns of each step, or an .op per
       vector) must stay below 100 times that with the networks cut, per vector and corner. The PRE-rise arc of unit 1 is characterised from the state the pfet leaves, and the idle energy run uses data that turns on a full path.
     - The cells have no pfet below EQIN. The ``leakage`` bench (operating point a vector, EQIN and PRE low) gives 1.09 of the cut unit at tt in ``signoff run``, row ``prestop2_1_leakage/schematic``. ``tests/test_leakage.py::test_precharge_pfet_below_eqin_is_caught`` plants such a pfet (ratio 1.6e6 at tt).
   * - 2
     - The plan holds data stable until PRE falls, but the Liberty view checks hold against PRE rising (Prelix Architecture, section 5.1). With a 5 ns evaluation phase and A=01, B=01, A1 rising at 3 ns discharges GT while EQOUT is high.
     - Partly covered
     - Setup is against PRE rising and hold against PRE falling (``non_seq_hold_falling``), clamped at zero or more and characterised with EQIN falling at its bound after PRE. The test moves data at PRE fall plus the hold, which must pass,
       and earlier, which must fail. The block's SDC adds a -min input delay against GCLK falling.
     - The hazard is shown on the schematics by ``tests/test_late_data.py`` (GT rises while EQOUT is high, at tt and ss). The hold arc waits for the unit's Liberty view, pending row ``plan:case:hold_against_pre_falling``.
   * - 3
     - DONE can be high while the outputs it marks are not. DONE made from the final outputs falls a gate after LT when GCLK falls, and DONE made in parallel can rise before a heavily loaded LT (Prelix Architecture, section 7).
     - Not built yet
     - DONE is made from the final GT_OR_EQ and LT, gated by GCLK, with GT_OR_EQ = GT1 + GT2 + GT3 + GT4 + EQOUT4 (for example a nand2 of a nor3 and a nor2). A simulation of the routed block over 9 vectors (first unequal bit at each
       position, plus equal) at tt and ss must show DONE rising after and falling before the valid output. The datasheet states a minimum GCLK low time, because DONE falling no longer shows that the outputs have returned to zero.
     - ``plan:case:done_marks_valid``
   * - 4
     - GT has two five-high stacks, through A1 B1 and !A1 !B1. A=11, B=11 connects five internal nodes against four for A=01, B=01, and a 0.75 VDD floor becomes about 0.71 VDD, so a bench of one stack can miss the worst (Prelix
       Architecture, section 5.3).
     - Covered
     - Before each data vector the stack is discharged by a GT-true vector chosen for it (A=11, B=10 before A=11, B=11), and every connected node must be below 0.1 VDD when EQIN rises. The bench applies every vector that should leave the
       node high and reports the worst floor, output and restore. The sharing vector is defined over the lowest data device and must leave the node high. On a node with the pfet below EQIN the deleted keeper must still fail, by a method
       still open (fault 2).
     - The ``keeper`` bench (``prelix/keeper.py``) runs every vector that leaves each node high after discharges chosen to ground its nets in every series order, and fails a run where such a net is above 0.1 VDD. Floor 0.80 VDD at tt and 0.83 at ss in ``signoff run``, row ``prestop2_1_keeper_floor/schematic``. ``tests/test_keeper.py`` counts the vectors (10, 10, 12). No pfet is placed below EQIN, so fault 2 does not arise.
   * - 5
     - The keeper bench's complements are ideal. In the unit at 50 ps setup, A = 01, B = 00 after A = 11, B = 01 takes EQOUT's node to 0.749 VDD at ss.
     - Not met
     - Floor stated with setup.
     - Row ``prestop2_1_setup``.

4. Review of the Amendments
===========================

The cases were answered by amendments A to D, and a fresh reviewer then
worked concrete cases through the amended Prelix Architecture, sections 3, 5,
7 and 9. The amendments are the following:

* A adds a PRE foot nfet wherever the precharge pfet below EQIN is used, and a bench with PRE low.
* B keeps setup against PRE rising and moves hold to PRE falling, tested with late data.
* C makes DONE from the final GT_OR_EQ and LT gated by GCLK, ordered on the routed block.
* D has the keeper bench discharge the stack, then apply every vector that leaves the node high.

The figures are pre-layout ngspice runs of one data network (0.84 um nfets,
0.84 um hvt precharge pfet, 0.42/1.0 um keeper, 0.84/1.68 um output inverter,
0.42 um pfet below EQIN, 10 fF, 50 ps slew). The five-high footless network
measured 194 ps at tt and 304 ps at ss against the plan's 208 and 338 ps, so
delays were scaled by 1.07 (tt) and 1.11 (ss). The nine faults are listed in
the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 9 40 8 39

   * - No.
     - Amendment
     - Failing case
     - Severity
     - Resolution
   * - 1
     - A
     - Unit 1 has EQIN tied to PRE, and data turns the full GT path on during precharge, so the pfet charges the node below EQIN to VDD and the lower nodes to about 1.33 V (tt), which the stack must discharge when PRE rises. PRE rise takes
       194, 214 and 297 ps at tt (no foot, foot, foot and pfet), about 318 ps scaled against 250 ps, and 304, 340 and 499 ps at ss, about 555 ps scaled against 400 ps. At 3x width (2.52 um) it is 234 and 383 ps scaled.
     - High
     - The PRE-rise arc of unit 1 is characterised from the state the pfet leaves. The pfet was dropped: the floor is met by the node's own capacitance and keeper (Prelix Architecture, section 5.1), and the cells have no pfet below EQIN and no foot.
   * - 2
     - A with D
     - Every node that can reach the dynamic node was tied to the pfet's node during precharge, so sharing is only subthreshold. With the keeper the floor is 1.00 VDD and the output 0.001 VDD, without it 1.07 VDD and 0.000 VDD, at tt and
       ss, so a deleted keeper passes every keeper row.
     - High
     - Does not arise, because no pfet is placed below EQIN. The ``keeper`` bench leaves the nets of each vector near 0 V when EQIN rises, and the ``keeper_deleted`` fault is caught at 0.59 VDD (``signoff run``).
   * - 3
     - A
     - The footed network leaks 21 pA against 5 pA with the networks cut at tt and 45 against 11 pA at ss (about 4x), and without the foot the crowbar draws 54 uA (tt) and 30 uA (ss). A bound of 5x or less fails good designs, and reading
       the switching current of the input inverters fails every design.
     - Medium
     - The bound is 100 times the reference, per vector and corner, on the settled current (case 1).
   * - 4
     - A
     - One network in every unit has its data path true even with EQIN low, so the pfet charges and the foot discharges its internal nodes each cycle, about 12 fJ per stopped unit and 47 fJ per compare (one fired output costs about 46 fJ,
       and the chain fires about 1.33 per compare). A rough ratio of 0.33 becomes about 0.59 against the 0.65 stretch target.
     - Low to medium
     - The idle single-unit energy run uses data that turns on a full path (case 1). Bench pending row ``plan:bench:energy_per_compare``.
   * - 5
     - A with Prelix Architecture, section 5.3
     - "Every device on except the one nearest VGND" now selects the foot. With the order EQIN, A0, !B0, A1, B1 (B1 lowest) the rule gives A=11, B=10, GT is true and the node discharges.
     - Low
     - The vector is defined over the lowest data device and must leave the node high (case 4).
   * - 6
     - D
     - With one discharge, A=11, B=11 (linking X1, n1, m1, n4 and n5) comes last in binary order, after keeper restores in earlier vectors recharged n4 and others through EQIN, and no single evaluation discharges both xnor midpoints m1 and
       m2.
     - Medium
     - A discharge by a GT-true vector precedes each vector, and every connected node must be below 0.1 VDD when EQIN rises (case 4).
   * - 7
     - B
     - With A=10, B=00 GT fires, and B changing to 11 50 ps before PRE falls opens LT while GT and DONE are high. Data that changes late in evaluation probes only a negative hold. In footless units 2 to 4 EQIN falls up to 250 ps (tt) or 400
       ps (ss) after PRE, and a data change in that window can push EQOUT high down the chain.
     - Medium
     - Hold is characterised with EQIN falling at its bound after PRE, clamped at zero or more, and tested at PRE fall plus the hold (must pass) and earlier (must fail). The SDC gets a -min input delay against GCLK falling (case 2).
   * - 8
     - C
     - STA pairs the earliest DONE (decided in unit 1) with the latest GT_OR_EQ (the EQOUT4 ripple), so it cannot check the DONE ordering.
     - Medium
     - The order is checked by a simulation of the routed block over 9 vectors at tt and ss, and a minimum GCLK low time is stated, which matters for sel2_1 (case 3).
   * - 9
     - C
     - GT_OR_EQ is not defined. With A = B only EQOUT4 rises, so without EQOUT4 DONE never rises, and as the inverse of LT it makes DONE equal GCLK.
     - Low
     - GT_OR_EQ is defined as GT1 + GT2 + GT3 + GT4 + EQOUT4 (case 3).

The following cases held, with delays scaled as above:

* The truth table under A holds over all 16 vectors with EQIN low and high.
* Under A the EQIN arc of units 2 to 4 grows by 8% (tt) and 9% (ss) to 225 and 369 ps, within bound.
* The 16 vectors of the bench of A turn on every network, and the crowbar is about 1e6 times leakage.
* ``non_seq_hold_falling`` (B) is a standard Liberty timing type with a non-clock related pin.
* OpenSTA maps it to a non-sequential hold check, which runs only when a clock reaches PRE and is
  skipped silently on a bare cell.
* Under C, GT_OR_EQ, LT and DONE stay low in precharge, with no glitch at GCLK rise.
* Under C, DONE falls after an inv and a nor2 when GCLK falls, before the outputs, at both corners.
* With equal operands the worst path under C at ss is about 2.7 ns (2.9 ns with fault 1), within 5 ns.
* The ten GT-high vectors of D cover every drawn order.
* Without the pfet below EQIN, a deleted keeper under D gives a 0.35 VDD floor and a 0.99 VDD
  output, and is caught.

5. Review of the Tap and Implant Change
=======================================

While the first cells were drawn, two changes were made to the row template
of Prelix Architecture, section 2. Every cell's implants now reach 0.19 um
past both rails, as the kit's cells do, so rows share one implant band at each
rail (E1). The tap cell is two sites wide instead of one (E2), because a
one-site p+ tap holds at most 0.19 by 0.31 um (0.0589 um2) while its psdm
stays 0.38 um (psdm.1) from every neighbouring psdm, below the 0.07011 um2 of
psd.10b. A fresh reviewer worked concrete placements through the changed
template: the tap beside an inverter, a filler and another tap in both
orientations, taps in the rows above and below at offsets of zero to three
sites, a tap at a row end, and OpenROAD's tap placement. The faults found are
listed in the following table, each with its resolution.

.. list-table::
   :header-rows: 1
   :widths: 4 6 44 8 38

   * - No.
     - Change
     - Failing case
     - Severity
     - Resolution
   * - 1
     - E2
     - The p+ tap (y 0.315 to 0.625) and the n+ tap top (1.725) sat 0.125 um from the opposite implant, under the 0.13 um of nsd.7 and psd.7. Neither deck checks this rule.
     - Medium
     - The p+ tap is now y 0.32 to 0.615 and the n+ tap 1.255 to 1.72, and ``tests/test_draw.py::test_tap_areas_and_implant_spacing`` checks both gaps.
   * - 2
     - E1
     - The P diffusion of every cell (y 1.255) sat 0.125 um from nsdm ending at 1.13, under nsd.7.
     - Medium
     - The implant edge is now y 1.125, with the margin rows ``implant edge to P diffusion`` and ``implant edge to N diffusion`` (the tighter of psdm.5a or nsdm.5a and nsd.7 or psd.7) in ``tests/test_template.py``. The gate licon is then exactly 0.11 um from psdm (licon.9), and the tap's psdm island ends at 0.745.
   * - 3
     - E1
     - hvtp from y 1.13 enclosed every pfet by 0.125 um, under the 0.18 um of hvtp.3, which neither deck checks.
     - High
     - hvtp now starts at the nwell edge, y 1.02 (0.235 um around every pfet), with margin rows in ``tests/test_template.py``.
   * - 4
     - E2
     - Magic measures LU.2 and LU.3 (15 um) from the tap contact. With ``tapcell -distance 15`` the first tap of a row lands at x = 14.72, its contact at 15.18, and diffusion at 0.135 is 15.045 um away, which Magic flagged.
     - Medium
     - The block's platform must place taps with ``tapcell -distance 14`` (worst case 14.125 um), as stated in the template datasheet, section 5. Not built yet, pending row ``prelix:routed``.
   * - 5
     - E2
     - A tap costs 1.877 um2 against the kit's 1.251 um2 (1.50 times), so taps take 3.4 % of a 43.7 by 42.84 um core of about 300 cells against 1.7 % for the kit's.
     - Low
     - Accepted. The ratio goes into the comparison with the kit, pending row ``plan:compare``. The plan's section 2 now has the two-site tap.
   * - 6
     - E2
     - The plan still calls the tap one site wide and measures the 15 um from any cell rather than from a tap contact.
     - Low
     - The template datasheet, sections 2 and 5, states the two-site tap and the 14 um placement.

The following cases held:

* With the E1 implants one site allows at most a 0.0589 um2 p+ tap, so E2's premise holds.
* Beside an inverter in either orientation the taps are 0.27 um from the neighbours' diffusion (difftap.3).
* Beside a filler or another tap the psdm islands are 0.46 um apart, or merge.
* Taps in the row above or below are 0.38 um apart at offsets of zero to two sites and 0.597 um at three.
* hvtp keeps widths of 0.46 um or more with taps above or below at every offset.
* A tap alone at a row end keeps nsdm and psdm strips 0.38 um wide with areas of 0.35 um2.
* nsdm and psdm abut but never overlap.
* The tap meets psd.5b and nsd.5b (0.125), difftap.10 (0.235), difftap.11 (0.395), licon.7, licon.5a and li.5.
* With ``tapcell -distance 14`` the worst latch-up distance is 14.125 um, and a two-site tap that would
  overhang a row end is skipped with the reach still 13.665 um.
* Cell LEF views declare SYMMETRY X Y. With SYMMETRY Y alone the flow placed no taps in mirrored rows.

6. Review of the Stick Step and the Amended Units
=================================================

After the first cells were drawn, one fresh reviewer worked concrete cases
through the plan's stick step (Prelix Architecture, section 2.1) and the
answers to the four cases, as the Design Review of the Prelix Architecture
records in its section 4. Its six findings, with the fix in the plan and the
cover of each, are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 30 7 25 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1. The router's legality by construction does not hold
     - The gate-contact row lies 0.08 um from track 2 and two mcons on neighbouring tracks at one x are 0.17 um apart, under ct.2, so nets on neighbouring vertices short or break spacing while the router reports success.
     - High
     - Every vertex carries a conflict set, use is charged over the set, and a route is accepted only with no overused vertex (section 2.1).
     - ``tests/test_route.py`` (a vertex just past and just inside the conflict distance on li1, met1 and mcon, two nets on one set never both accepted), ``tests/test_write.py`` (the own spacing check of the drawn wiring), and ``signoff run`` checks drc and abutment on every drawn cell in CI.
   * - R2. The pin-access rule leaves no room for the block router's via
     - In nor3_1 an access via on pin A beside an mcon of Y lands its met1 pad 0.11 um from Y's pad, and a met1 pin of one pad has 0.067 um2 against m1.6.
     - Medium
     - Pins cover two tracks on a grid line, and other nets keep mcon and met1 off those tracks and the next ones within 0.46 um (section 2.1).
     - ``tests/test_route.py::test_mcon_just_inside_pin_keepout_conflicts`` and ``::test_mcon_just_outside_pin_keepout_is_free``, ``tests/test_draw.py::test_pins_reach_grid_and_two_tracks``. Pins are li1 only, so no met1 pin is drawn. The routed block is not built yet, pending row ``prelix:routed``.
   * - R3. A comparator unit cannot be routed as one cell
     - Seven nets cross the middle network of a unit against four met1 tracks and two free li1 rows.
     - Medium
     - Each dynamic node is a cell of its own with dual-rail data pins (sections 2.1, 3 and 5).
     - Not built yet, pending row ``plan:cell:prelix__prestop2_1``. The stick step draws one domino node of the same shape (``make cases``, drc and lvs in CI).
   * - R4. The unit draws current from VPWR to VGND while PRE is low
     - At ss with EQIN high and PRE low the node sat at 0.51 V with 63 uA flowing.
     - Medium
     - The leakage bench runs with EQIN low, and the precharge arcs and energy runs use EQIN as the chain drives it (section 5.1).
     - The ``leakage`` bench and row ``prestop2_1_leakage`` (EQIN low). The precharge arc of the ``delay`` bench and the precharge-after-discharge rows of the ``keeper`` bench run with EQIN falling late (unit 4 of a chain, and 1 ns after PRE). Energy runs: pending row ``plan:bench:energy_per_compare``.
   * - R5. One discharge cannot ground both branches of the EQOUT xnor
     - Every vector that makes EQOUT true has A1 = B1 and leaves one branch floating.
     - Low
     - EQOUT gets two discharges before each vector (section 5.3).
     - ``prelix.domino.keeper_plan`` finds two discharges for each EQOUT vector over every series order, and one for GT and LT. ``tests/test_keeper.py::test_eqout_gets_two_discharges``.
   * - R6. The router was scheduled a release late
     - buf_2 of release 1 has two channel-connected groups joined by an internal net.
     - Low
     - The stick step belongs to release 1 (section 10).
     - Built. ``prelix__buf_2`` is drawn by the router and passes lvs and drc in ``signoff run`` in CI.

7. Review of the Stick Step as Built
====================================

The stick step departs from the plan's section 2.1 in a few ways, which are
described in the template datasheet, section 6. The router chooses the heads
from candidates, a column never carries two gate nets, the whole cell is
ordered at once, poly joins only neighbouring lines of one gate net, and pins
are li1 only. One fresh reviewer got the issue's requirements and the changed
plan and worked concrete cells through them on the code as it stood. Its
findings and their resolution are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 34 7 45

   * - Finding
     - Failing case
     - Severity
     - Resolution
   * - S1. nor3_1 cannot be drawn in four sites
     - At 1.84 um the output must cross the gate-contact row in li1 at least 0.34 um from every head. The only place left is x = 0.60 to 0.61 um, between the heads of A and B. That takes grid line 0.69 from every pin, and the straps and the output contacts leave one pin each on lines 0.23, 1.15 and 1.61, three places for four pins. None of the 14 placements at 1.84 um routed, even with the pin keepout set to zero.
     - High
     - Open. nor3_1 is drawn in five sites (2.30 um) and stays listed as ``plan:nor3_1_four_sites``. Four sites need a template or pin-rule change, which is the plan's to make.
   * - S2. The attempt count does not reach the domino case
     - The first 40 placements of the domino node fail (24 at 5.06 um, then 16 split orderings at 5.52 um). It routed first at attempt 50, with the whole ordering and one extra site.
     - Medium
     - The placer now takes 64 attempts, and at one width the best ordering with a spare site goes before a worse ordering with none. ``make cases`` draws the node in CI and prints the attempt it took.
   * - S3. The pin keepout blocks every track around a pin on tracks 2 and 3
     - In buf_2 at 2.30 um the pin of A at x = 0.69 keeps tracks 1 to 4 free of other nets' met1 for 0.23 < x < 1.15, where the net ``an`` must cross. With a keepout on the access track and its neighbours for mcon, and on the access track alone for met1, the cell routed in 4 passes with a via1 pad 0.14 um from ``an`` (m1.2).
     - Medium
     - Open. The cells keep the plan's rule (finding R2). buf_2 now has two fingers a stage, which its delay bound needs, and that netlist routes in five sites (2.30 um) under the rule. The three-finger netlist still needs six, and a narrower keepout is an amendment of R2 for the plan's owner.
   * - S4. No router line stands 0.34 um from a head
     - In nor3_1 at 1.84 um the crossing at x = 0.60 falls between lines at 0.54 and 0.68, each too close to a head.
     - Low
     - Lines now stand 0.34 um each side of every head candidate (``prelix/stick/route.py``).
   * - S5. The head jog of 0.30 um is really 0.21 um
     - Candidates between 0.21 and 0.42 um from their own line were dropped to avoid a poly.2 notch, so the window ends were never used.
     - Low
     - A head less than poly.2 from its nearest line is now joined to it at the full head height, so every candidate in the window is legal. ``signoff run`` checks drc on every drawn cell in CI.

The following cases held:

* No column can carry two gate nets, because the 0.45 um between the bands is under the 0.51 um that two bars need.
* An N-only poly end at y = 1.095 is 0.16 um from P diffusion (poly.4), and a contact in the middle of a 0.57 um diffusion span is 0.20 um from both gates (licon.11).
* The contact rows keep li.3 to the head li1, track 3 and the li1 rail, and licon.5c in a 0.36 um nfet and a 0.42 um pfet.
* The pin keepout, measured between centres, leaves 0.155 um of met1 to the block router's via1 pad, also from an abutting cell.
* Via pads on tracks 1 and 4 stand 0.155 um from the met1 rails.
* The conflict sets hold by hand on li1, met1 and mcon, wires included.
* No bridge fill leaves an li1 or met1 neck under li.1 or m1.1 in the six drawn cells.
* No drawn cell has a gate net on columns that are not neighbours, so poly routing would gain nothing in them.

8. Review of the Delay Bound Against the Kit's Cells
====================================================

After release 1 was characterised, the plan's delay bound gained a per-arc
ratio and a bench with a driven input (Prelix Architecture, section 9). One
fresh reviewer worked concrete cases through that change with the project's
and the kit's extracted netlists, as the Design Review of the Prelix
Architecture records in its section 5. Its four findings, with the fix in
the plan and the cover of each, are listed in the following table. The
figures in the last column are from ``signoff run`` and
``python -m prelix.compare`` on 2026-12-20 at commit 3ff445b.

.. list-table::
   :header-rows: 1
   :widths: 14 30 7 24 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1. A ratio of worst arcs pairs unlike arcs
     - inv_2 passes the worst-arc row at 0.94 (tt) while its falling output is 1.31 times its twin's, because the twin's worst arc is its rise.
     - High
     - Every delay figure against a twin is the worst of per-arc ratios (``delay.CELL_arc_ratio`` and ``driven.CELL_ratio``).
     - Built. The ``delay`` bench prints ``CELL_arc_ratio``, ``prelix.compare --check`` reduces it again from the arcs, and ``tests/test_compare.py`` holds the inv_2 case from a run's log. inv_2 measures 1.31 (tt) and 1.45 (ss), pending row ``prelix:spec:inv_2_arc_delay``.
   * - D2. One driver, one fanout and a fast edge
     - The driven bench's input edges were no slower than the ramp, and buf_2 moved from 1.084 to 0.994 between the two driven points.
     - High
     - Two driven points, fanout four of the same pin and a driver loaded by 10 fF more, with the worst per-arc ratio over both.
     - Built. ``benches/driven.sp``, written by ``prelix.driven`` and entered as a ``[[bench]]``. Every cell with a twin misses ``driven.CELL_ratio`` (1.06 to 1.58), pending rows ``prelix:spec:CELL_driven_delay``.
   * - D3. The input capacitance compared mixes sources
     - The kit's Liberty gives 2.30 fF for inv_1 where the same bench measures 2.42 fF.
     - Low
     - Both cells' input charge is measured in the ``driven`` bench of the same run, and the driver energy of energy per cycle comes from it.
     - Built. ``prelix.compare`` prints input capacitance and energy per cycle from the driven bench. The kit's inv_1 reads 2.42 fF. The capacitor fixture reads 5.00 fF (limit 2%), inv_1 agrees with its own Liberty within 0.2% (limit 5%), and energy per cycle agrees with a whole-cycle deck within 0.1% (limit 5%).
   * - D4. The loop's constraints leave out rows that its cells must meet
     - A clock gate's latch lies on no delay arc, so the loop would shrink it freely.
     - Low
     - A sequential cell's glitch row and setup, hold and clock-gating arcs are constraints of the loop.
     - Not built yet, pending rows ``plan:loop`` and ``plan:cell:prelix__dlclkp_1``

9. Review of EQIN at the Foot and the Loop's Reach
==================================================

After the loop met no cell's bounds and the pre-stop cells missed their delay
bound on the schematics, the plan moved EQIN to the foot of every comparison
stack, gave the keeper bench a setup-time worst case and a noise row, and
gave the loop a search over finger count and width, a reach report and a
choice rule for bounds out of reach (Prelix Architecture, sections 2, 4,
5.1 to 5.3 and 9). One fresh reviewer worked concrete cases through those
changes with pre-layout decks, as the Design Review of the Prelix
Architecture records in its section 6. Its four findings, with the fix in
the plan and the cover of each, are listed in the following table. E1 and
E2 concern the pre-stop cells, and E3 and E4 the sizing loop. All four are
built.

.. list-table::
   :header-rows: 1
   :widths: 14 30 7 24 25

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1. The keeper bench's discharge cannot leave nets low with EQIN at the foot
     - A vector that makes GT true (A = 11, B = 00) and is held through the next precharge joins every net it discharged to the node, so the nets were at 0.47 to 0.58 VDD when the vector under test arrived, against the bench's 0.1 VDD check.
     - High
     - Before each vector under test the bench applies a false vector that grounds through the foot the nets the vector under test joins, with EQIN high into the precharge, and checks only the joined nets.
     - Built. ``domino.keeper_plan`` chooses the false set-up vector, and ``tests/test_domino.py::test_gt_set_up_vectors_against_a_hand_enumeration`` holds the choice for GT against a hand enumeration (A = 00, B = 00 for every vector). ``::test_true_vector_leaves_the_joined_nets_charged`` shows the failing case. The ``keeper`` bench checks every joined net below 0.1 VDD when the vector arrives, and the run at the figures of the Prelix Pre-Stop Comparator datasheet (section 5) passes that check in all 32 test cycles.
   * - E2. A deleted keeper passes the floor row and a long-evaluation row
     - Without the keeper the floor in the sequence of E1 was 0.924 VDD, and leakage took the node below 0.75 VDD only after about 90 us at ss.
     - Medium
     - A noise row: a stated pulse on a data input takes the node below 0.95 VDD during evaluation, and the node must be back at 0.95 VDD within 10 ns. The keeper fault names that row.
     - Built. The ``keeper`` bench pulses the data pin that alone opens the longest path (0.65 VDD, 100 ps flat, 20 ps edges), row ``prestop2_1_noise_restore``. The ``keeper_deleted`` fault of ``signoff run`` fails that row, because the node never comes back, ``tests/test_keeper_fault.py`` applies the patch to a copy and finds the row failing at tt and ss, and ``tests/test_keeper.py::test_node_that_never_comes_back_after_the_pulse_gives_no_value`` holds the measure.
   * - E3. The choice rule for out-of-reach bounds keeps a candidate that fails a row the loop met
     - Over the inv_1 grid, n 2 x 0.36 p 2 x 0.50 was within 1% of the least worst figure with less gate width and was kept, although its tt delay ratio was 1.046 and another size met that row.
     - High
     - Every row that some candidate met is a hard constraint, and a row lost in the choice is reported as traded.
     - Built. ``size.choose`` applies the rule. ``tests/test_size_choice.py::test_candidate_within_one_percent_failing_a_met_row_is_not_kept`` is the failing case of the finding in both orders (a candidate 0.09% over the least worst figure with less area, whose tt delay ratio is 1.046 where the other met it at 0.993, is not kept), ``::test_rows_met_apart_are_traded_with_their_candidate`` holds the traded report, and ``::test_within_one_percent_the_least_area_wins`` and ``::test_just_past_one_percent_the_lesser_figure_wins`` hold the 1% edge in both orders.
   * - E4. The replay grids covered 4% of the space the loop searches
     - With widths on the 0.01 um grid and one to six fingers, inv_1 has 3528 sizes against a replay grid of 144, and the loop's first step had no entry.
     - Medium
     - The loop searches four stated widths a band, and tables of the whole space of inv_1 and nand2_1 are committed.
     - Built. ``size.space`` holds 576 sizes for a two-variable cell (``tests/test_size.py::test_space_of_two_variables_has_576_sizes``), the loop's steps stay in that space (``::test_neighbours_stay_inside_the_space``), and ``tests/test_replay.py`` replays the loop on the committed tables of inv_1 and nand2_1, where a size missing from a table fails the replay (``::test_size_missing_from_the_table_fails_the_replay``).

10. Review of Double-Height Pre-Stop Cells
==========================================

The stick step routes no placement of the pre-stop cells on the single-row
template (Prelix Pre-Stop Comparator, section 6), so a change of plan was
drawn up and reviewed before any design work. In it the three cells are two
rows high (4.08 um, VPWR shared in the middle), the data network is written
as two legs of one finger a device, one leg in each N band, and the two
fingers of each data device share one poly line across both P bands. The
precharge and output pfets are stacked in both P bands the same way, and the
only nets that cross the middle rail are on poly (the gate nets, x through
the output inverter's gate and GT through the keeper's gate). One fresh
reviewer got the requirements of the pre-stop layout and the changed plan,
worked concrete cases through it with OpenROAD on placed abstracts,
ngspice on the schematics and the kit's rules, and reported the findings
in the following table. The plan is not adopted. H1 to H3 stand against it
as written, and H4 applies to any layout of the current widths.

.. list-table::
   :header-rows: 1
   :widths: 14 34 7 25 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - State
   * - H1. Double-height cells land on rails of the wrong polarity
     - Six 8.28 by 4.08 um abstracts of site prelix_core, placed with the block's tap and power scripts in OpenROAD, five of them with their bottom edge on a VPWR rail, which shorts VPWR to VGND. ``check_placement`` reported nothing.
     - High
     - A second site of 0.46 by 4.08 um for these cells, passed to the floorplan as an additional site (ADDITIONAL_SITES in the flow), with which all six landed on VGND-bottom row pairs; an own check that every such cell has VGND at its bottom.
     - Open
   * - H2. The area of the pre-stop layout issue is not met
     - 18 sites at double height, about 34 um2 a cell and about 100 um2 for the unit, against 13 sites a cell and 48 um2 for the unit (51.3 um2 for the static mapping).
     - High
     - Carry the area items as unmet rows with their reason (done: ``plan:prestop_13_sites`` and ``plan:prestop_unit_48um2``).
     - Listed in ``signoff/pending``
   * - H3. The width estimate is below the rules
     - From the template's pitches, GT's 19 columns need 9.18 um (20 sites), and 9.42 um (21 sites) once every data line crosses both gate-contact rows, because a head then needs 0.42 um to both neighbours and the 0.36 um shared pitch is lost.
     - High
     - Estimate with the head rule of both rows, or jog poly where a shared pitch is kept.
     - Open
   * - H4. No capacitance budget on the dynamic node at ss
     - On the GT schematic at ss, 2 fF more on x adds 57.3 ps (28.7 ps a fF; 14.7 ps a fF at tt). The schematics leave 12 ps at ss, about 0.4 fF for all wiring of x, while a 2 um li1 run alone is about 0.19 fF by Magic's coefficients.
     - Medium
     - Size the unit against a stated wiring budget on x before drawing, and place the leg tops next to the precharge columns.
     - Open
   * - H5. The keeper bench would check one leg only
     - ``keeper.internal_nodes`` takes n1 to n6 from the one network text, so with two legs the check of joined nets below 0.1 VDD covers leg 1 or finds no vector.
     - Medium
     - The generator names each leg's nets, and the internal nodes and joined nets list both legs.
     - Open
   * - H6. The abutment check never flips a double-height cell
     - For a 4.08 um cell the check's row count is even, so every row is laid upright, while OpenROAD placed three of six such cells flipped.
     - Low
     - The routed block must place each double-height cell flipped at least once.
     - Open
   * - H7. Routing closure is not shown
     - Over the 24 Euler orderings of one leg with the P columns on either side, the best has 5 nets crossing its worst cut, against about 4 horizontal resources inside a pin window over both halves; most have 6 to 8.
     - Medium
     - A router run on the stacked placement before the plan is adopted.
     - Open

These cases held. Poly across both halves keeps every margin of the template
(end caps 0.105 um from the cell edges, the upper poly licon 0.24 um from
the P band and 0.19 um from the N band, npc.4, and the nwell 0.365 um from
both N bands), and no rule of the kit's KLayout deck forbids poly over field
crossing the nwell, hvtp or implant edges. Two legs in parallel keep the
function and the keeper's set-up vectors. With the committed schematics
split into legs (each data finger on its own leg's internal nets), the
delay bench gave 215.0 ps at tt and 388.4 ps at ss (``signoff sim
signoff/prelix.toml delay --schematic`` on 2026-12-20 in a copy of the
project), the same as the shared nets. The poly jumpers of x (about
1.0 kOhm) and GT (about 0.4 kOhm) add about 1 ps. A double-height cell
beside single-height ones gives legal rails and wells. The OpenROAD result
comes from one 66-instance test, and no multi-height detailed placement
documentation was found beyond issues and pull requests of OpenROAD.

11. Review of Static Bit Terms in the Pre-Stop Unit
===================================================

With the junction estimate the pre-stop unit misses its ss delay bound on the
schematics (Prelix Pre-Stop Comparator, section 5), and its cells do not
route, so a second change of plan was reviewed. In it the unit makes
G = A & !B, L = !A & B and X = A XNOR B of each bit from six
``prelix__nor2_1`` and its four ``prelix__inv_1`` during precharge, and its
dynamic cells evaluate GT = EQIN (G1 + X1 G0), LT = EQIN (L1 + X1 L0) and
EQOUT = EQIN X1 X0, three devices high with five or six signal pins a cell.
One fresh reviewer got the requirements and the changed plan, wrote the new
cells by hand with the junction estimate, and ran them in ngspice on the
sign-off's model header (its harness gave 236.6 and 434.4 ps on the
committed unit, against 237 and 435 ps in the datasheet). Its findings are
listed in the following table, with sizes written as data, foot,
precharge, output n and output p fingers. The plan is not adopted.

.. list-table::
   :header-rows: 1
   :widths: 14 34 7 25 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - State
   * - S1. The unit's area grows
     - Six nor2_1 and four inv_1 take 56.30 um2 by their LEF views, more than the 48 um2 target and the 51.3 um2 static mapping. At 1/3/5/1/5, the least size found to meet every delay and keeper row, GT and LT place in 20 sites and EQOUT in 18, so the unit is at least 110.7 um2, against at least 107.9 um2 for the committed unit from the same placer, which had no 0.475 um width-step pitch (Prelix Row Template, section 3). With that pitch the committed unit is at least 108.9 um2 (Prelix Pre-Stop Comparator, section 6).
     - High
     - Not adopted for the pre-stop layout.
     - Closed, not adopted
   * - S2. GT and LT still do not route
     - With six pins, GT at 1/1/1/1/1 (9 fingers) and at 1/3/5/1/5 (19 fingers) routes in none of the build's 68 attempts. EQOUT, with five pins, routes in 10 and 18 sites. GT routes with GT, PRE, EQIN, G1 and G0 as pins, but not with GT, PRE, EQIN and G1, so the pin count is not the only limit.
     - High
     - Draw the cells before a plan claims they route.
     - Open
   * - S3. The static path lengthens the data setup
     - Over all 240 data transitions of the unit at 1/3/5/1/5, 50 ps fails at tt (lowest node 0.526 VDD) and ss (0.465 VDD), 100 ps fails at ss (0.713 VDD), and 150 ps passes at both, against the project's 50 ps row. The worst case is EQOUT from A = 00, B = 00 to A = 01, B = 00, where X0 falls late through the inverter and two nor2 gates. The committed unit passes the same test at 100 ps.
     - High
     - Keep the row and list the miss, or change the requirement with a reason.
     - Open
   * - S4. The setup bench's vectors miss failures after a true vector
     - The keeper plan's vector pairs, mapped to the G, L and X terms, pass at ss and 50 ps where the full set of transitions takes a node to 0.465 VDD. The worst cases follow a vector that made the function true, which the false set-up vectors never create.
     - Medium
     - The setup bench sweeps every transition.
     - Open, also for the committed unit
   * - S5. Generators and benches refuse pins that are not dual-rail
     - ``domino.cell_pins``, ``keeper_plan``, ``noise_vector``, ``keeper.waves`` and ``prestop.cell_connections`` stop on G1, X1 and G0.
     - Medium
     - A mapping from the data to the terms, and the unit-level setup bench as the authority on setup.
     - Closed, not adopted
   * - S6. A two-high path fights the precharge harder
     - At 2/4/6/1/6, PRE rising is 145 and 252 ps (tt, ss), but the chain arc is 300 and 420 ps and precharge after a discharge 479 ps at ss.
     - Medium
     - State widths that meet the chain arc and the precharge row.
     - Closed, not adopted
   * - S7. The terms cost energy in every compare
     - At tt with PRE and EQIN low, 34.0 fJ a data change against 10.7 fJ for the committed unit, and every unit of the chain switches its terms in every compare because the block's latches reload each GCLK cycle.
     - Medium
     - Count data-change energy in the energy per compare of both chains.
     - Open for the energy bench
   * - S8. Longer glitch window in the chain
     - Unit 4's EQIN falls 298 ps after PRE at ss, against 206 ps, so glitches on the terms meet an enabled foot for longer during precharge. No output was wrong in any run.
     - Low
     - None needed beyond S7.
     - Closed, not adopted
   * - S9. The unit no longer follows the reference paper
     - The pre-stop layout issue defines the unit as three cells and four inv_1, and the plan describes dual-rail domino cells fed from the operands, after the reference paper.
     - Medium
     - A change of requirements, not of the plan alone.
     - Closed, not adopted

These cases held. All 32 vectors match the truth table, and every NOR
identity holds. The worst delay (PRE rising, EQIN rising and the chain arc)
was 193, 183 and 229 ps at tt and 342, 324 and 342 ps at ss at 1/3/5/1/5,
and 172, 163 and 199 ps at tt and 302, 287 and 299 ps at ss at 2/2/8/1/6.
At those sizes precharge after a discharge was 235 and 353 ps, and 207 and
312 ps, contention 253 and 429 ps, and 221 and 372 ps, and the keeper floor
at least 0.9997 VDD. The noise pulse on G0 took the GT node to 0.633 VDD at
tt and 0.872 VDD at ss, and it came back within about 0.7 ns, while without
the keeper it stayed at 0.559 and 0.927 VDD after 14 ns. Layout, extraction,
the logic and leakage benches, the A and B fault and the ARC unit were not
run under this plan.
