.. ----------------------------------------------------------------------------
.. prestop.rst     Pre-stop comparator unit datasheet
.. ----------------------------------------------------------------------------

=============================
Prelix Pre-Stop Comparator
=============================

1. Design
=========

The pre-stop unit ``prelix__prestop2_1`` compares two 2-bit operands A and B
and stops the chain below it as soon as a bit differs, after the modified
truth table of A New Design Methodology of Low Power Asynchronous Comparator
(section 3.3, table 3). Each of its outputs GT, LT and EQOUT has a dynamic
node in a cell of its own, so the unit is a netlist of three footless domino
cells and four ``prelix__inv_1`` that make the complements of A1, A0, B1 and
B0. The unit is written as a SPICE subcircuit (``cells/prelix__prestop2_1.spice``)
and as structural Verilog (``cells/prelix__prestop2_1.v``) by
``python -m prelix.prestop``.

Each cell holds a precharge pfet from VPWR to its node, an nfet network from
the node to VGND with EQIN as its foot device, a keeper and a static output
inverter. The keeper is a weak inverter from the output back to the node,
with both devices 1.0 um long. There is no other foot and no pfet on an
internal net, so with PRE and EQIN low no data vector joins VPWR to VGND.
While PRE is low every node is precharged and every output is low. While PRE
is high an output rises once its network conducts, and it stays high until
PRE falls. The first unit of a chain has EQIN tied to PRE, and each later
unit takes the EQOUT of the unit above.

Data is set during precharge, and every net that a data vector joins to the
node is charged with it, to about VDD less one threshold, before PRE rises.
When EQIN rises and the function is false, the node shares charge only with
nets near its own level, so charge sharing does not limit the stack width,
which becomes a plain trade of delay against area. The price is a data setup
time against PRE rising (section 5).

The cells are listed in the following table. A network is written with & in
series and | in parallel, read from the node down to VGND.

.. list-table::
   :header-rows: 1
   :widths: 24 10 66

   * - Cell
     - Output
     - Network
   * - ``prelix__prestop2_gt_1``
     - GT
     - (A1 & B1_N | A0 & B0_N & (A1 & B1 | B1_N & A1_N)) & EQIN
   * - ``prelix__prestop2_lt_1``
     - LT
     - (B1 & A1_N | B0 & A0_N & (B1 & A1 | A1_N & B1_N)) & EQIN
   * - ``prelix__cmp2_eq_1``
     - EQOUT
     - (A1 & B1 | A1_N & B1_N) & (A0 & B0 | A0_N & B0_N) & EQIN

The generator refuses a network whose last series factor is not EQIN, or
that uses EQIN anywhere else. In the order above EQIN, the xnor pair of GT
and LT sits next to the foot, so one false vector grounds every net that a
vector under test joins to the node (section 4). With the pair next to the
node, A = 00 and B = 00 would join a net that only a true vector grounds.
LT is GT with A and B exchanged.

2. Pins and Function
====================

The unit's pins are listed in the following table. The supplies VPWR, VGND,
VPB and VNB are as in every row cell.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Function
   * - PRE
     - input
     - Precharge while low, evaluate while high
   * - EQIN
     - input
     - Enables evaluation; EQOUT of the unit above, or PRE in the first unit
   * - A1, A0
     - input
     - Operand A, A1 the upper bit
   * - B1, B0
     - input
     - Operand B, B1 the upper bit
   * - GT
     - output
     - A > B
   * - LT
     - output
     - A < B
   * - EQOUT
     - output
     - A = B, and EQIN of the next unit

The function during evaluation (PRE high) is given in the following table,
after table 3 of the same paper. During precharge all outputs are low.

.. list-table::
   :header-rows: 1
   :widths: 14 18 18 16 16 18

   * - EQIN
     - A
     - B
     - GT
     - LT
     - EQOUT
   * - 1
     - A = B
     - A = B
     - 0
     - 0
     - 1
   * - 1
     - A < B
     - A < B
     - 0
     - 1
     - 0
   * - 1
     - A > B
     - A > B
     - 1
     - 0
     - 0
   * - 0
     - any
     - any
     - 0
     - 0
     - 0

A1, A0, B1 and B0 must be stable from 100 ps before PRE rises until PRE
falls. The stated setup time of 50 ps is missed by EQOUT (section 5). The
complements are made inside the unit, so a data edge during evaluation is
not monotonic at the cells' pins, and a discharged node cannot recharge
(section 7).

The behavioural models in ``verilog/`` are written from the networks by
``python -m prelix.views.domino``. Each cell's model sets its output while
PRE and its network are true and clears it while PRE is low, for any input
values, and the unit's model does the same with A > B, A < B and A = B.

3. Devices
==========

The widths come from ``cells/sizes.toml`` and are listed in the following
table, in um, as fingers times width over length.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Device
     - GT, LT
     - EQOUT
     - Model
   * - Precharge pfet
     - 7 x 0.55 / 0.15
     - 6 x 0.55 / 0.15
     - pfet_01v8_hvt
   * - Data nfets (8 a cell)
     - 2 x 0.42 / 0.15
     - 2 x 0.42 / 0.15
     - nfet_01v8
   * - EQIN foot nfet
     - 6 x 0.42 / 0.15
     - 4 x 0.42 / 0.15
     - nfet_01v8
   * - Keeper pfet
     - 0.42 / 1.0
     - 0.42 / 1.0
     - pfet_01v8_hvt
   * - Keeper nfet
     - 0.42 / 1.0
     - 0.42 / 1.0
     - nfet_01v8
   * - Output nfet
     - 1 x 0.42 / 0.15
     - 2 x 0.42 / 0.15
     - nfet_01v8
   * - Output pfet
     - 6 x 0.55 / 0.15
     - 6 x 0.55 / 0.15
     - pfet_01v8_hvt

Every finger of the three cells carries an estimate of its junctions (ad,
as, pd and ps): each terminal is half of the 0.27 um contacted region that
it shares with the next finger, 0.135 um long, with the perimeter of its two
sides and the finger width, as Magic extracts an inner region of a strip
(0.0567 um2 and 0.69 um for a 0.42 um finger). Strip ends are longer, so the
estimate is low for a layout of many strips. Without it the kit's models
give the schematics no junction capacitance at all.

The widths were chosen, before the junction estimate, from a sweep of 30
candidates on the schematics (2026-12-20), run with a copy of the delay bench that holds only the unit's
fixtures and with a contention and precharge deck of its own. Its scripts
are not in the repository, and the chosen widths were measured again by the
benches of section 4 (section 5). Some of its candidates are listed in the
following table, as data, foot, precharge, output n and output p fingers,
with the N and P finger count of each cell and the worst delay, contention
and precharge after discharge at tt and ss, in ps.

.. list-table::
   :header-rows: 1
   :widths: 22 22 12 16 14 14

   * - GT, LT
     - EQOUT
     - N / P
     - Delay
     - Contention
     - Precharge
   * - 1/1/4/1/4
     - 1/1/4/2/5
     - 11 / 9
     - 342 / none
     - 411 / 730
     - 215 / 313
   * - 2/2/6/1/6
     - 2/2/6/1/6
     - 20 / 13
     - 239 / 430
     - 292 / 505
     - 230 / 332
   * - 2/4/7/1/5
     - 2/4/7/1/5
     - 22 / 13
     - 223 / 398
     - 282 / 482
     - 214 / 311
   * - 2/6/7/1/6
     - 2/4/6/2/6
     - 24 / 14
     - 215 / 388
     - 265 / 459
     - 224 / 326
   * - 3/8/8/2/6
     - 3/8/8/2/6
     - 35 / 15
     - 190 / 339
     - 241 / 411
     - 187 / 251

The first row is the one-finger stack that kept the floor while EQIN was on
top. With EQIN at the foot it is too slow for a chain of four units to
ripple at ss, so the delay bench's chain arcs find no edge. The fourth row
is the one chosen. Without junctions it met every bound with 12 ps to spare
at ss (section 5 gives its figures with them), and only
the last row, with three fingers a data device, reaches 350 ps at ss, at
eleven more N fingers a cell. The worst arc is PRE rising through a
five-high path (LT at A = 10, B = 11, and EQOUT at A = 00, B = 00). A wider
foot helps up to about six fingers (four, six and eight gave 390, 383 and
386 ps at ss), while more precharge or output pfet fingers only load the
node. Two output nfets in EQOUT pull its output down while EQIN is still
high in the chain, at 10 to 20 ps of its rising arc.

A second study ran with the junction estimate (2026-12-20), on 39
candidates in which the three cells change alike and EQOUT keeps two output
nfets. Each ran the unit's delay fixtures of the ``delay`` bench alone
(``benches/prestop2_1_delay.sp`` after a 4.5 ns transient) through
``signoff sim --schematic`` at both corners in a copy of the project, and
the two best were run through every bench of section 4. Its scripts are not
in the repository. Some of its candidates are listed in the following table,
as data, foot, precharge and output p fingers, with the worst delay in ps.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Fingers
     - Delay, tt / ss
     - Other rows
   * - 2/6/7/6 (section 3 widths)
     - 237 / 435
     - setup 100 ps, every other row met (section 5)
   * - 2/6/5/6
     - 288 / 414
     - not run
   * - 2/8/7/6
     - 231 / 424
     - not run
   * - 3/6/8/5
     - 232 / 390
     - keeper floor 0.733 VDD at ss, precharge 260 ps at tt, setup 150 ps
   * - 3/6/8/6
     - 238 / 383
     - keeper floor 0.742 VDD at ss, precharge 266 ps at tt, setup 150 ps
   * - 3/10/8/6
     - 256 / 369
     - not run

No candidate with two fingers a data device meets 400 ps at ss, the best
being 414 ps. Three fingers meet the delay bound at both corners, but the
larger junctions of the internal nets take the keeper floor below 0.75 VDD
at ss and the setup time to 150 ps, and the larger node misses the
precharge bound at tt. No candidate meets every row, so the widths of
section 3 are kept, missing two rows where the three-finger candidates miss
three and cost eight more N columns a cell.

Every finger is a gate column, and only the N and P fingers of the output
inverter and of the keeper share columns, so GT and LT hold 36 columns and
EQOUT 34, against 12 at one finger a device (section 6).

4. Testbenches
==============

Every bench runs in ``signoff run`` and takes the cells by name, so the same
deck runs on the schematics now and on the extracted cells once they are
drawn. The benches are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 30 52

   * - Bench
     - Deck
     - What it measures
   * - ``delay``
     - ``benches/prestop2_1_delay.sp``, included by ``benches/delay.sp``
     - For each of the 16 data vectors, the cell whose output rises: PRE rising with EQIN tied to it, EQIN rising 0.5 ns after PRE, and PRE falling with EQIN falling as a chain of four units drives it (unit 4, the latest EQIN). 50 ps input slew, 10 fF on every output, 50% to 50%. Worst over all.
   * - ``keeper``
     - ``benches/keeper.sp``
     - Each cell alone. Every vector that leaves the node high (10 for GT and LT, 12 for EQOUT), each after a false set-up vector that grounds through the foot every net it joins to the node, with EQIN high into the precharge. The vector under test arrives at the stated setup time before PRE rises. Lowest node over evaluation, highest output from the vector's arrival, and restore to 0.95 VDD. Then every vector that discharges the node, against a full keeper (to 0.9 VDD at the output), with PRE falling 1 ns before EQIN (output fall). Last, the noise pulse.
   * - ``setup``
     - ``benches/setup.sp``
     - For each cell and each setup time of 0, 25, 50, 100, 150 and 200 ps, a whole unit through that cell's set-up and test vectors, its own inverters making the complements and EQIN rising with PRE. A time passes when every output is right and the node holds 0.75 VDD in every test cycle. The figure is the least time that passes with every longer time passing.
   * - ``logic``
     - ``benches/logic.sp``
     - The unit over the 16 data vectors with EQIN high and low, data moving only while PRE is low, sampled at the end of each phase against the unit's Verilog model in Icarus Verilog.
   * - ``leakage``
     - ``benches/leakage.sp``
     - PRE and EQIN low, the 16 data vectors, supply current at the operating point against the same unit with its networks removed.

A keeper run fails when a net that the vector under test joins to the node
is above 0.1 VDD as the vector arrives, because it would then share less
charge than it should. A vector that makes the function true cannot set up
that case, because it joins every net it discharges to the node, which
recharges them in the next precharge (design review, finding E1). The
set-up vector of every GT and LT test is A = 00, B = 00. No one false vector
grounds both branches of EQOUT's upper xnor pair, so EQOUT takes one of
four (A = 10, B = 00, A = 00, B = 10, A = 11, B = 01 and A = 01, B = 11),
each grounding the branch that its test vector joins.

With EQIN at the foot a deleted keeper still passes the floor row, and
leakage alone takes an unkept node below 0.75 VDD only after about 90 us
(finding E2). The noise row therefore evaluates, in each cell, the vector
and the one data pin whose pulse alone opens the longest path to VGND: GT at
A = 00, B = 00 with A0, LT at the same vector with B0, and EQOUT at A = 00,
B = 01 with A0. The pulse rises to 0.65 VDD in 20 ps, stays there for
100 ps and falls in 20 ps, 1 ns after EQIN rises. It must take the node
below 0.95 VDD, or the run fails, and the node must be back at 0.95 VDD
within 10 ns. Without a keeper it never comes back.

5. Figures
==========

The figures below were measured on the schematics (the three cells with the
junction estimate of section 3, the unit netlist, and the schematic of
``prelix__inv_1``) by ``signoff sim signoff/prelix.toml delay keeper setup
leakage logic --schematic`` at both corners, with the schematics of commit
7060534 (2026-12-20). The per-arc figures come from the run logs of the same
benches. The bounds of the first rows are the specification's, and the rows
from leakage down are the project's own.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 18 14

   * - Figure
     - tt
     - ss
     - Bound (tt, ss)
     - Met
   * - Worst delay, PRE or EQIN to any output (ps)
     - 237
     - 435
     - 250, 400
     - tt only
   * - PRE rising, EQIN tied (ps)
     - 237
     - 435
     -
     -
   * - EQIN rising (ps)
     - 227
     - 418
     -
     -
   * - PRE falling, chain EQIN (ps)
     - 224
     - 332
     -
     -
   * - Keeper floor (VDD)
     - 0.870
     - 0.827
     - at least 0.75
     - with 100 ps setup; at 50 ps no (0.723, 0.749)
   * - Highest output in sharing (VDD)
     - 0.0069
     - 0.0098
     - at most 0.1
     - yes
   * - Restore to 0.95 VDD (ns)
     - 0.58
     - 1.16
     - at most 10
     - yes
   * - Contention, EQIN to 0.9 VDD (ps)
     - 290
     - 509
     - 500, 800
     - yes
   * - Leakage against networks cut (ratio)
     - 2.00
     - 2.23
     - at most 100
     - yes
   * - Logic errors
     - 0
     - 0
     - 0
     - yes
   * - Precharge after discharge (ps)
     - 235
     - 348
     - 250, 400
     - yes
   * - Noise, lowest node (VDD)
     - 0.642
     - 0.841
     - below 0.95
     - yes
   * - Noise, restore to 0.95 VDD (ns)
     - 0.94
     - 0.81
     - at most 10
     - yes
   * - Data setup time to PRE rising (ps)
     - 100
     - 100
     - at most 50
     - no

The junction estimate costs 22 ps at tt and 47 ps at ss on the worst arc.
Without it, the same benches gave 215 ps and 388 ps (commit e98fa4d), so the
widths of section 3, chosen without junctions, miss the ss bound before any
wiring is added. Each further fF on the GT cell's node adds 28.7 ps at ss
(Prelix Design Review, section 10).

The stated data setup time is 50 ps, and the keeper bench applies every
vector under test that long before PRE rises. The setup bench finds GT and
LT right with every node above 0.75 VDD down to 25 ps at tt and 0 ps at ss,
but EQOUT needs 100 ps at both corners. At 50 ps its node falls to
0.723 VDD at tt and 0.749 VDD at ss in the test of A = 01, B = 00, because
the nets that vector joins to the node, now with their junctions, are not
charged by the time PRE rises. The keeper bench's floor (0.827 VDD at ss,
EQOUT at A = 10, B = 11) stays above 0.75 VDD because that bench drives
each cell with ideal complements, which switch with the true inputs.
With the GT cell's keeper removed (the ``keeper_deleted`` fault of
``signoff run``) the noise pulse takes its node low and it does not come
back.

6. Sign-off and Layout
======================

The three cells have no layout, so ``signoff run`` judges every row of the
unit on the schematics in an item ``ROW/schematic``, and lists each row
itself, and the drawn and timing checks of the three cells, in
``signoff/pending``. Because the ``delay`` bench also holds these cells, its
rows of the other cells are open for the same reason. Two faults of
``signoff run`` plant bugs in the unit. ``keeper_deleted``
(``tests/faults/keeper_deleted.patch``) generates the GT cell without its
keeper, and the noise row must fail. ``ab_swapped``
(``tests/faults/ab_swapped.patch``) makes the unit's netlist generator swap
A1 with B1 and A0 with B0 at its inverters and cells, so GT and LT trade
places, and the unit's logic row must fail. The run of
``signoff run signoff/prelix.toml --only faults`` on 2026-12-20 caught both
on the schematic items, ``ab_swapped`` with 24 logic errors at tt.

The stick step does not yet route these cells. GT with one finger a device
(14 fingers, nine signal pins) is placed in 16 sites, and no placement
routes in the build's 68 attempts. With only GT and PRE as pins the same
devices route in none of the 64 placements of 16 sites and in one of the 64
of 17 sites (``tests/test_draw_domino.py`` and a probe run on 2026-12-24,
not in the repository). Every pin keeps other nets' met1 off its own two
tracks and the tracks next to them within 0.46 um of its grid line, so nine
pins leave the nets of the data network about two li1 rows to cross the
cell, against four to five nets that must cross it. Runs of the same cell with the pin keepout narrowed to
0.23 um, kept to the pin's own tracks, or removed (2026-12-20, scripts not
in the repository) routed in none of the 68 attempts either, so the pin rule
is not the only limit. The router's gate-contact row and its four tracks
are shared by every net of the cell.

A plan with the three cells two rows high, the data network in two legs
stacked in the two N bands, was reviewed and not adopted (Prelix Design
Review, section 10). The review also measured what any layout at the
widths of section 3 must fit: each fF on the GT cell's dynamic node adds
28.7 ps at ss and 14.7 ps at tt. On schematics without junctions the 12 ps
then left at ss allowed about 0.4 fF of wiring on that node, and with the
junction estimate of section 3 the ss bound is already missed (section 5).
A second plan, with the per-bit terms G, L and X made by static nor2 gates
during precharge and three-high dynamic stacks, met the delay bounds in
the reviewer's simulations but grew the unit's area, lengthened the data
setup to 150 ps and still did not route GT, so it was not adopted either
(Prelix Design Review, section 11).

The widths put the cells well past the 13 sites that their layout is to
fit. ``make estimate`` runs the stick step's read, group, order and place
stages and prints the least placed width, which the router can only widen.
The exact order search is run on cells of up to 24 fingers, because it grew
past 7 GB on the 38 fingers of GT. A larger cell is placed with one finger a
device, and each further column adds the shared gate pitch of 0.36 um, which
is again a lower bound. The estimates at the widths of section 3, from
``make estimate`` on 2026-12-24, are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Cell
     - N columns
     - P columns
     - Width (um)
     - Sites
   * - ``prelix__prestop2_gt_1``
     - 24
     - 14
     - 16.00
     - at least 35
   * - ``prelix__prestop2_lt_1``
     - 24
     - 14
     - 16.46
     - at least 36
   * - ``prelix__cmp2_eq_1``
     - 23
     - 13
     - 14.92
     - at least 33

The unit's area is compared with its function mapped onto the kit's static
cells by ``make compare`` (``doc/compare.rst``, section 2). The figures are
listed in the following table. The unit's own area is a lower bound from the
estimates above and four ``prelix__inv_1`` of 2.8152 um2.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Figure
     - Area (um2)
     - Bound (um2)
   * - Static mapping of GT, LT and EQOUT (Yosys and ABC, tt Liberty)
     - 51.299
     -
   * - ``prelix__prestop2_1`` at the widths of section 3, estimated
     - at least 108.9
     - 48
   * - ``prelix__prestop2_1`` at one finger a device, estimated
     - at least 57.2
     - 48

Even one finger a device places GT, LT and EQOUT in 16, 17 and 16 sites,
past both the 13 sites and the unit's 48 um2, and the width study of
section 3 found such a stack too slow for the delay bound (342 ps at tt with
four precharge and four output fingers). The widths that meet the bound on
the schematics cost more than twice the static mapping's area. The one-finger estimates are from
``python -m prelix.stick.estimate`` on the committed schematics reduced to
their first fingers (2026-12-24).

7. Special Cases
================

With EQIN high and PRE low the precharge pfets fight an enabled network, as
they do in every unit of a chain until the unit above has precharged, and
the set-up vectors of the keeper bench hold EQIN high 1 ns into the
precharge for the same reason. The
output still falls within the bound (the chain arc of section 5), and the
``logic`` bench reads every output low at the end of such a precharge.

Data that changes during evaluation is not allowed. With A = 01 and B = 01
and A1 rising 3 ns after PRE, GT rises while EQOUT stays high, and both hold
until PRE falls: ``tests/test_late_data.py`` shows this at tt and ss. The
hold arc of the data pins against PRE falling, which will forbid it in
timing, waits for the unit's Liberty view.
