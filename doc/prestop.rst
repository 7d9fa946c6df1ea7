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
the node to VGND with EQIN as its top device, a keeper and a static output
inverter. The keeper is a weak inverter from the output back to the node,
with both devices 1.0 um long. There is no foot device and no pfet below
EQIN, so with PRE and EQIN low no data vector joins VPWR to VGND. While PRE
is low every node is precharged and every output is low. While PRE is high
an output rises once its network conducts, and it stays high until PRE falls.
The first unit of a chain has EQIN tied to PRE, and each later unit takes the
EQOUT of the unit above.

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
     - EQIN & (A1 & B1_N | A0 & B0_N & (A1 & B1 | B1_N & A1_N))
   * - ``prelix__prestop2_lt_1``
     - LT
     - EQIN & (B1 & A1_N | B0 & A0_N & (B1 & A1 | A1_N & B1_N))
   * - ``prelix__cmp2_eq_1``
     - EQOUT
     - EQIN & (A1 & B1 | A1_N & B1_N) & (A0 & B0 | A0_N & B0_N)

The order below EQIN is chosen to join the fewest device terminals to the
node in any vector that leaves it high: 8 in GT and LT and 11 in EQOUT,
against 13 in the order in which the functions are usually written. LT is
GT with A and B exchanged.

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

A1, A0, B1 and B0 must be stable from before PRE rises until PRE falls.
The complements are made inside the unit, so a data edge during evaluation
is not monotonic at the cells' pins, and a discharged node cannot recharge
(section 7).

The behavioural models in ``verilog/`` are written from the networks by
``python -m prelix.views.domino``. Each cell's model sets its output while
PRE and its network are true and clears it while PRE is low, for any input
values, and the unit's model does the same with A > B, A < B and A = B.

3. Devices
==========

The widths come from ``cells/sizes.toml`` and are listed in the following
table, in um. Every stack device is one finger.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Device
     - GT, LT
     - EQOUT
     - Model
   * - Precharge pfet
     - 4 x 0.55 / 0.15
     - 4 x 0.55 / 0.15
     - pfet_01v8_hvt
   * - Network nfets (9 a cell)
     - 0.42 / 0.15
     - 0.42 / 0.15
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
     - 4 x 0.55 / 0.15
     - 5 x 0.55 / 0.15
     - pfet_01v8_hvt

One 0.42 um finger a stack device is the widest that keeps the keeper floor
above 0.75 VDD. In exploratory runs of the delay and keeper benches at ss on
2026-12-20 (their scripts were not kept), two fingers a device gave 294 to
365 ps for the PRE-rising arc with three to six precharge fingers, but a
floor of 0.41 to 0.58 VDD, because the node's own capacitance does not grow
with the diffusion it shares (design review, finding B1). The precharge pfet of four fingers wins against an enabled
network when EQIN falls late in the chain (finding R4). EQOUT drives the
next unit's EQIN, and its larger output inverter also lifts its node's
floor, which is the lowest of the three.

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
     - Each cell alone. Every vector that leaves the node high (10 for GT and LT, 12 for EQOUT), each after the discharges that ground every net it joins to the node in any series order (one for GT and LT, two for EQOUT). Lowest node, highest output and restore to 0.95 VDD. Then every vector that discharges the node, against a full keeper (to 0.9 VDD at the output), with PRE falling 1 ns before EQIN (output fall).
   * - ``logic``
     - ``benches/logic.sp``
     - The unit over the 16 data vectors with EQIN high and low, data moving only while PRE is low, sampled at the end of each phase against the unit's Verilog model in Icarus Verilog.
   * - ``leakage``
     - ``benches/leakage.sp``
     - PRE and EQIN low, the 16 data vectors, supply current at the operating point against the same unit with its networks removed.

A keeper run fails when a net joined to the node is above 0.1 VDD as EQIN
rises, because the vector would then share less charge than it should. The
data of the vector under test is applied during the last discharge, once the
node is low: set during precharge, its edges coupled the floating nets up by
0.13 VDD at tt.

5. Figures
==========

The figures below were measured on the schematics (the three cells and the
unit netlist, with the ``signoff extract`` netlist of ``prelix__inv_1``) by
``signoff run`` in the run of ``.ci/run`` on a clean clone at commit
04a7744 (2026-12-20), which gave the same figures as an earlier
``signoff sim signoff/prelix.toml delay keeper logic leakage`` at the widths
of commit 7be37f4. The per-arc and per-cell figures come from the run logs
of the same benches. The bounds in the first rows
are the specification's, and the last three rows are the project's own.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 18 14

   * - Figure
     - tt
     - ss
     - Bound (tt, ss)
     - Met
   * - Worst delay, PRE or EQIN to any output (ps)
     - 298
     - 548
     - 250, 400
     - no
   * - PRE rising, EQIN tied (ps)
     - 298
     - 548
     -
     -
   * - EQIN rising (ps)
     - 281
     - 515
     -
     -
   * - PRE falling, chain EQIN (ps)
     - 189
     - 282
     -
     -
   * - Keeper floor (VDD)
     - 0.799
     - 0.833
     - at least 0.75
     - yes
   * - Highest output in sharing (VDD)
     - 0.0021
     - 0.0019
     - at most 0.1
     - yes
   * - Restore to 0.95 VDD (ns)
     - 0.58
     - 0.86
     - at most 10
     - yes
   * - Contention, EQIN to 0.9 VDD (ps)
     - 367
     - 655
     - 500, 800
     - yes
   * - Precharge after discharge (ps)
     - 203
     - 302
     - 250, 400
     - yes
   * - Leakage against networks cut (ratio)
     - 1.09
     - 1.08
     - at most 100
     - yes
   * - Logic errors
     - 0
     - 0
     - 0
     - yes

The worst delay is the EQOUT cell's PRE-rising arc through its five-high
stack (548 ps at ss). The GT and LT arcs through their five-high paths take
490 to 498 ps at ss, and through the three-high side branch 326 to 342 ps. The
floor is lowest in the EQOUT cell (vector A = 11, B = 10). With the GT
cell's keeper removed (the ``keeper_deleted`` fault of ``signoff run``) its
floor falls to 0.59 VDD at tt.

6. Sign-off
===========

The three cells have no layout yet, so ``signoff run`` judges every row of
the unit on the schematics in an item ``ROW/schematic``, and lists each row
itself, and the drawn and timing checks of the three cells, in
``signoff/pending``. Because the ``delay`` bench now also holds these cells,
its rows of the other cells are open for the same reason. The delay rows of
the unit miss their bound on the schematics and are listed with their
figures. The ``keeper_deleted`` fault (``tests/faults/keeper_deleted.patch``)
generates the GT cell without its keeper, and ``signoff run`` must find the
keeper floor row failing.

7. Special Cases
================

With EQIN high and PRE low the precharge pfets fight an enabled network, as
they do in every unit of a chain until the unit above has precharged. The
output still falls within the bound (the chain arc of section 5), and the
``logic`` bench reads every output low at the end of such a precharge.

Data that changes during evaluation is not allowed. With A = 01 and B = 01
and A1 rising 3 ns after PRE, GT rises while EQOUT stays high, and both hold
until PRE falls: ``tests/test_late_data.py`` shows this at tt and ss. The
hold arc of the data pins against PRE falling, which will forbid it in
timing, waits for the unit's Liberty view.
