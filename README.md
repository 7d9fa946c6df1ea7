# Prelix

Prelix is a standard-cell library for the SKY130 process (sky130A) and the
Python flow that sizes and draws its cells. It is built around the pre-stop
asynchronous comparator for LDPC check-node datapaths. Every cell starts as a
netlist generator, is drawn by an own stick-diagram step on a dense 2.04 um
row template, and is judged by the sign-off command.

## 1. Set-up

Two commands do the whole set-up on a fresh machine, from the repository root:

| Command     | What it does                                                        |
|-------------|---------------------------------------------------------------------|
| `make`      | Builds every cell view from source and signs off the library        |
| `make test` | Runs the tests and the sign-off that CI runs (`.ci/run` calls it)   |

Both create two Python environments first: `.venv` (numpy, gdstk,
matplotlib, pytest) for the flow and `.venv-hdl21` (Hdl21 with sky130-hdl21)
for the netlist generators. Other targets are `make cells` (schematics, GDS,
LEF and PNG pictures into `build/`), `make lib` (characterisation, Liberty
and Verilog), `make benches` (the driven bench of section 5 and the pre-stop
unit's benches of section 7), `make models` (the pre-stop models), `make size`,
`make grid`, `make agree` and `make energy-check` (the sizing loop, its
whole-space mode and its checks, section 6), `make drive` (drive per um of
the loop's finger widths, Prelix Row Template, section 4), `make views`
(copies the rebuilt schematics, LEF, Liberty, Verilog and generated benches
over the committed ones), `make block` (the routed block of section 8),
`make signoff`, `make compare` (area, delay and energy against the kit's
cells) and `make estimate` (the least placed width of the pre-stop cells).

## 2. Tools

The flow needs the following tools on PATH and the sky130A kit under
`$PDK_ROOT`. `python -m prelix.tools` reports any that is missing.

| Tool      | Use                                                                 |
|-----------|---------------------------------------------------------------------|
| `signoff` | The project's sign-off: DRC, abutment, LVS, extraction, LEF, logic, Liberty and specification checks |
| Magic, Netgen | Called by `signoff` for extraction, DRC and LVS                 |
| KLayout   | DRC deck (through `signoff`) and the cell pictures                  |
| ngspice   | Characterisation and benches                                        |
| OpenSTA (`sta`), Yosys, Icarus Verilog | Read the Liberty and Verilog views in the tests |
| OpenROAD with OpenROAD-flow-scripts | Places and routes the block; the flow is found at `$FLOW_HOME` (default `/opt/orfs/flow`) |

Only a last line of `SIGNOFF PASS` from `signoff run signoff/prelix.toml`
means the library is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`, which `make test` prints. That list
also holds every cell, specification row and fault of the plan that is not
built yet, so it is empty only when the library is complete.

## 3. Layout of the repository

| Path               | Contents                                                     |
|--------------------|--------------------------------------------------------------|
| `prelix/template.py` | Row template, the only place holding layer numbers and template coordinates |
| `prelix/logic.py`  | Pins and Boolean function of every cell                      |
| `prelix/netlist/`  | Hdl21 cell generators, writing `build/cells/NAME.spice`      |
| `prelix/domino.py` | Networks of the dynamic cells: parsing, devices, switch-level vectors |
| `prelix/prestop.py` | Pre-stop unit netlist (SPICE and Verilog) and its delay bench part |
| `prelix/keeper.py`, `prelix/setup.py`, `prelix/unitlogic.py`, `prelix/leakage.py` | Writers and measures of the keeper, setup, logic and leakage benches |
| `prelix/stick/`   | Stick step in stages: read, group, order, place, route, write; `build.py` drives them |
| `prelix/char/`     | Characteriser: one ngspice session a cell and corner, on the `signoff extract` netlist |
| `prelix/views/`    | LEF, Liberty and Verilog writers; `domino.py` writes the pre-stop models |
| `prelix/compare.py` | Comparison with the kit's cells and its cross-checks        |
| `prelix/unitarea.py`, `prelix/prestop_static.v` | Pre-stop unit area against its static mapping |
| `prelix/driven.py` | Writer of the driven bench and its capacitor fixture         |
| `prelix/drive.py`, `benches/drive.sp` | Drive bench: saturation current per um of the loop's finger widths against the kit's inv_1 devices, with its gate-sweep check; writes `build/drive/drive.json` for the loop |
| `prelix/size.py`   | Sizing loop: candidates, delay model, chosen widths, over-bound list |
| `prelix/agree.py`  | Agreement check of the loop's chosen candidate               |
| `prelix/block.py`  | Block input, platform and function checks                    |
| `block/`           | Block netlist, constraints and flow settings; `block/platform/` is the flow platform |
| `benches/`         | Benches `delay`, `driven` (generated), `tie`, `internal` (internal energy), and the pre-stop unit's `prestop2_1_delay.sp`, `keeper`, `setup`, `logic` and `leakage` (generated) |
| `cells/`           | Committed schematics (generated) and `sizes.toml`, the chosen widths |
| `lef/`, `lib/`, `verilog/` | Committed views (generated)                          |
| `signoff/`         | `prelix.toml`, the locked `prelix.limits.toml`, `cases.toml` (test cases), `checks.toml` (second simulations), `pending` |
| `tests/`           | pytest suites, `tests/cases/` (own inputs), `tests/faults/` (deliberate test bugs) |
| `doc/`             | Template datasheet, design review table, kit comparison      |

The committed schematics, LEF, Liberty and Verilog files are generated;
`signoff run` compares them with the ones rebuilt in `build/` (the `rebuilt`
check).

## 4. Cells

The cells built so far are listed below with their sizes from the LEF written
by `make cells`. Every one passes drc, abutment, lvs, pex, lef, original,
logic, liberty and arcs in `signoff run`. The three dynamic cells of the
pre-stop unit (section 7) exist only as schematics yet and are not listed.

| Cell              | Function             | Size (um)   | Devices                                        |
|-------------------|----------------------|-------------|------------------------------------------------|
| `prelix__inv_1`   | Y = !A               | 1.38 x 2.04 | 2 x nfet_01v8 0.42, 2 x pfet_01v8_hvt 0.55     |
| `prelix__inv_2`   | Y = !A               | 2.30 x 2.04 | 3 x nfet_01v8 0.42, 4 x pfet_01v8_hvt 0.55     |
| `prelix__buf_2`   | X = A                | 3.22 x 2.04 | 2 x special_nfet_01v8 0.36 and 2 x pfet_01v8_hvt 0.49 (first stage), 2 x special_nfet_01v8 0.36 and 4 x pfet_01v8_hvt 0.51 (second) |
| `prelix__conb_1`  | HI = 1, LO = 0       | 1.84 x 2.04 | 2 x nfet_01v8 0.42, 3 x pfet_01v8_hvt 0.55     |
| `prelix__nand2_1` | Y = !(A & B)         | 3.68 x 2.04 | 6 x special_nfet_01v8 0.36, 6 x pfet_01v8_hvt 0.42 (three a device) |
| `prelix__nor2_1`  | Y = !(A \| B)        | 3.68 x 2.04 | 6 x special_nfet_01v8 0.36, 6 x pfet_01v8_hvt 0.42 (three a device) |
| `prelix__nor3_1`  | Y = !(A \| B \| C)   | 2.30 x 2.04 | 3 x special_nfet_01v8 0.36, 3 x pfet_01v8_hvt 0.55 |
| `prelix__tap_1`   | Well ties            | 0.92 x 2.04 | none                                           |
| `prelix__fill_1`  | Filler               | 0.46 x 2.04 | none                                           |

The tap cell is two sites wide, not one, and nor3_1 five sites, not four,
for the reasons given in the template datasheet (Prelix Row Template,
sections 5 and 6). In conb_1 a diode-connected nfet holds the gate of the
two HI pfets at VGND and a diode-connected pfet holds the gate of the LO nfet
at VPWR, so the cell has one operating point and no gate on a rail.
`make cases` draws the stick step's test case of one domino node
(`tests/cases/domino_node.spice`) and runs drc and lvs on it with
`signoff/cases.toml`. The sign-off's drc passed the case drawn at commit
9cd8563 with a diffusion width step 0.195 um from the wider gate (`make
cases`, 2026-12-24), which the kit's KLayout deck (`sky130A.lydrc` with its
front-end rules switched on) reports under poly.7 (0.25 um), so
`tests/test_draw.py` also checks on the drawn case that diffusion runs
0.25 um past each side of every gate.

## 5. Timing views and the kit comparison

`make lib` characterises every cell with signal pins at tt (1.80 V, 25 C) and
ss (1.60 V, 100 C) on the netlist that `signoff extract` writes, one ngspice
session a cell and corner and one worker a core. The tables are 5 by 5 (input
slews 0.01 to 1.5 ns from 20% to 80%, loads 0.5 to 50 fF) with delays at 50%,
and the records give pin capacitance, internal energy a table point and
leakage of every input state. `lib/prelix__tt_025C_1v80.lib` and
`lib/prelix__ss_100C_1v60.lib` are written from the records, and each
Verilog model takes its `specify` delays from the tt Liberty at 50 ps and
10 fF. `python -m prelix.char.crosscheck` compares one table point of inv_1
with a separate deck.

The specification bounds three delay figures of each cell with a kit twin,
each at most 1.00 at tt and ss. Every one is a ratio to the twin measured by
the same bench in the same run, from 50% to 50% with 10 fF on the output.
They are given in the following table.

| Figure                | Bench    | Conditions                                                   |
|-----------------------|----------|--------------------------------------------------------------|
| `delay.CELL_ratio`    | `delay`  | Input ramp of 50 ps (20% to 80%); worst arc over worst arc    |
| `delay.CELL_arc_ratio`| `delay`  | The same point; worst of the ratios of like arcs (same pin, same output edge) |
| `driven.CELL_ratio`   | `driven` | Each pin driven by sky130_fd_sc_hd__inv_1 from the ramp, at fanout four of the pin (`fo4`) and with 10 fF more on the driver (`load`); worst per-arc ratio over both points |

The driven bench (`benches/driven.sp`) is written by `python -m prelix.driven`
(`make benches`) from the cells' functions, and the sign-off's `rebuilt`
check compares it with the one just written. Side inputs sit at their
non-controlling level. A zero-volt source between the driver and the pin at
the fo4 point gives the input charge on both edges, and the input
capacitance is their mean over VDD. The same fixture loaded by a plain 5 fF
capacitor (`tests/cases/driven_cap.sp`) reads 5.00 fF at tt and ss.

`make compare` runs the benches `delay`, `driven`, `internal` and `tie` at
both corners, prints area, the three delay figures, each pin's input
capacitance and energy per cycle of every cell against its twin, with the
list of figures over their bound, and writes `doc/compare.rst`. Energy per
cycle is the internal energy of a rising and a falling output added, plus
VDD times the charge that input A draws on its rising edge. The energy of
one edge is not compared, because the falling internal energy of an
inverter is negative for both cells. The delay ratios of the last run,
`make compare` at commit d373755 on 2026-12-20 with the widths of section 6,
are given in the following table with the area ratio.

| Cell    | Area | Worst arc tt | Worst arc ss | Per arc tt | Per arc ss | Driven tt | Driven ss |
|---------|------|--------------|--------------|------------|------------|-----------|-----------|
| inv_1   | 0.75 | 0.93         | 0.99         | 0.93       | 0.99       | 1.06      | 1.08      |
| inv_2   | 1.50 | 0.91         | 0.95         | 0.91       | 0.95       | 1.28      | 1.31      |
| buf_2   | 1.31 | 0.84         | 0.94         | 0.84       | 0.94       | 0.99      | 1.05      |
| nand2_1 | 2.00 | 0.90         | 0.97         | 0.90       | 0.97       | 1.11      | 1.22      |
| nor2_1  | 2.00 | 0.83         | 0.91         | 0.93       | 0.99       | 1.19      | 1.22      |
| nor3_1  | 0.94 | 1.58         | 1.64         | 1.63       | 1.69       | 1.50      | 1.55      |

The input capacitance and energy per cycle of the same run at tt are given
in the following table, with the twin's figure after the slash.

| Cell    | Input capacitance (fF)                         | Energy per cycle (fJ) |
|---------|------------------------------------------------|-----------------------|
| inv_1   | A 3.02 / 2.42                                  | 15.85 / 14.31         |
| inv_2   | A 7.34 / 4.70                                  | 39.41 / 24.68         |
| buf_2   | A 2.85 / 1.92                                  | 36.41 / 35.87         |
| nand2_1 | A 4.05 / 2.48, B 3.96 / 2.40                   | 26.96 / 16.05         |
| nor2_1  | A 3.40 / 2.45, B 3.60 / 2.50                   | 27.14 / 18.96         |
| nor3_1  | A 1.52 / 2.60, B 1.57 / 2.72, C 1.55 / 2.51    | 15.72 / 25.77         |

Every cell misses its driven row at ss, and every cell but buf_2 at tt.
inv_1, inv_2, buf_2, nand2_1 and nor2_1 meet both ramp rows at tt and ss,
because the loop holds every row that some candidate met. The driven rows
of those five are out of reach over the loop's candidates (section 6): the
chosen widths put 1.25 to 1.65 times the twin's input capacitance on the
driver, and the loop's finger widths deliver 0.86 to 0.92 of the kit's
current per um at ss (Prelix Row Template, section 4). inv_2 keeps five
fingers a device, because only its larger sizes meet the per-arc row on its
falling output, and nand2_1 and nor2_1 take twice their twins' area to meet
the ramp rows at ss. nor3_1's single fingers are too slow for every row.
Every missed row is in `signoff/pending` with its figures at both corners.

`make compare-check` cross-checks these figures. The per-arc figures the
benches print are reduced again from their arcs, the capacitor fixture must
read within 2% of 5 fF, inv_1's input capacitance from the driven bench must
lie within 5% of its Liberty pin capacitance (3.02 against 3.02 fF at tt),
and inv_1's energy per cycle, for both cells, must lie within 5% of a second
deck that integrates the supply charge over one whole cycle
(`tests/cases/energy_check_inv_1.sp`, 15.85 against 15.85 fJ at tt).

conb_1 holds HI at 0.977 VDD (tt) and 0.964 VDD (ss) and LO at 0.013 and
0.025 VDD under the tie bench's 10 uA loads.

`make compare` also compares the pre-stop unit's area with its function
mapped onto the kit's static cells (Prelix Architecture, section 9). GT, LT
and EQOUT as functions of A1, A0, B1, B0 and EQIN (`prelix/prestop_static.v`)
are mapped by Yosys with `synth` and `abc -liberty` on the kit's tt Liberty,
and the area is read from `stat -liberty` (`prelix/unitarea.py`). The unit's
area is the sum of the LEF areas of its three dynamic cells and four inv_1.
While a cell has no LEF in `build/lef`, the unit's area is not given and the
missing cells are named instead. The run of
`python -m prelix.compare --out doc/compare.rst` on 2026-12-20 mapped the
function onto 10 cells of 51.299 um2 with Yosys 0.69+post.

## 6. Sizing loop

`make size` runs the sizing loop (`python -m prelix.size`) on every cell with
a kit twin, and `make size CELL=NAME COUNT=N` on one cell with a fixed count.
For each candidate the loop writes the sizes entry, generates the schematic
with Hdl21, draws it with the stick step, extracts it with `signoff extract`
on a configuration of the candidate's own run folder
(`build/runs/CELL/N/`), and simulates it at tt and ss in one ngspice session
a corner. Each session holds every fixture of the three delay rows of
section 5: the 50 ps ramp on each pin, and each pin driven by the kit's inv_1
at the fo4 and load points. The twin is measured once a run by the same deck
in `build/runs/CELL/kit/`. Delays are read from the waveforms at 50%, and
the loop reduces them to the three ratios at each corner.

The free variables are the tied devices listed in the following table. Each
is a finger count from one to six and a finger width from four stated widths
a band (nfet 0.36, 0.38, 0.40 and 0.42 um, pfet 0.42, 0.46, 0.50 and
0.55 um), so each variable has 24 choices and a two-variable cell 576 sizes.
nfet fingers under 0.42 um are special_nfet_01v8. A committed width off the
stated set starts the loop at the nearest stated width.

| Family    | Free variables                                      | Sizes   | Default count |
|-----------|-----------------------------------------------------|---------|---------------|
| inverter  | nfet and pfet                                       | 576     | 32            |
| nand, nor | nfet of each stack device, pfet of each             | 576     | 32            |
| buffer    | nfet and pfet of each stage                         | 331 776 | 40            |

The default count is the greater of 10 a variable and the least count with
which the loop, replayed on the committed whole-space tables of inv_1 and
nand2_1 from each start of `tests/test_replay.py`, reaches each table's best
candidate. That count is 32, set by the inv_1 table from n 6x0.36 p 1x0.42,
and 31 misses. The first candidates are the start, the largest size, each
variable's total width 1.5 times and 0.7 times larger in turn, and every
total 1.5 times larger, snapped to the least size of at least that total.
These run in parallel, one worker a run folder. Each later candidate is
ranked by a least-squares model of the log of every figure over its bound,
at every corner, in the log total widths: linear from n + 2 measured
candidates, and with every square and product once there are two more
candidates than terms. The model ranks sizes by the rule of the choice
below: least gate width among those modelled to meet every bound, else the
least modelled worst figure among those modelled to meet every bound that
some candidate met, else the least modelled excess over those bounds. Two
candidates in three are the first so ranked among the untried neighbours of
the best candidate so far (one finger fewer or more, the next stated width
down or up, or the next total width down or up, which may change both), or
of the next best where those are all tried. The third is the first so
ranked among every untried size of the space. Without a model the next
candidate is the first untried neighbour.

A candidate meets a bound when its figure is at most 0.995 of it, so that
the difference between the loop's deck and the sign-off benches cannot push
a chosen cell over. When some candidate meets every bound, the loop chooses
the least LEF area among them, with ties broken by total gate width. When
none does, every bound that some candidate met is binding. Of the candidates
that meet every binding bound, the loop keeps those within 1% of the least
worst figure and chooses the least area among them, then the least gate
width, so that a cell does not grow by a finger for a figure its reach
cannot use. A binding bound that the chosen candidate misses (when no
candidate meets all of them) is reported as traded, with the candidate that
met it. The bounds themselves never change. The run converged when the
chosen candidate meets every bound and every size one finger fewer or one
stated width narrower on one variable was tried and does not. Otherwise it
stops on the count, or when no untried size is left.

For every row and corner the loop records the least figure over all
candidates and the candidate that reached it, in `build/runs/CELL/size.json`
and in its printed reach lines. A bound that no candidate met is out of
reach when the largest size was measured, and otherwise not reached within
the count. The loop prints the candidates on the Pareto front of area
against worst figure, and the chosen candidate's area beside its twin's and
its energy per cycle beside its twin's at tt and ss (`prelix/energy.py`,
the internal energy of both output edges and the driver's share of the
input charge, as `make compare` computes it). `build/size/CELL.png` plots
area against worst figure with the front, and the worst figure against
candidate number.

Each candidate prints a progress line with its widths, area, worst ramp
delay at tt and ss and its worst figure over the bound. A candidate whose
drawing, extraction or measurement fails is marked failed with the error and
is never chosen. The loop writes the chosen widths into `cells/sizes.toml`
and `build/over_bound.txt` with every figure of a chosen candidate over its
bound. Each line gives the state of that bound at each corner over its bound
(traded, out of reach or not reached, with the least figure and its
candidate), and a driven row over its bound at ss cites the drive per um of
the loop's widths against the kit's devices from `make drive` (Prelix Row
Template, section 4). `make` prints that file, and `python -m prelix.size
--check-pending` fails when one of its figures has no row in
`signoff/pending`.

`python -m prelix.size --grid CELL` (`make grid CELL=NAME`) measures every
size of a cell's space through the loop's own evaluation, with the loop's
workers, and writes a table of sizes, areas and the five figures at each
corner, a size that fails to draw being a row with its error. The tables of
inv_1 and nand2_1 are committed as `tests/cases/grid_inv_1.tsv` and
`tests/cases/grid_nand2_1.tsv`, each naming the commit that made it, and
`tests/test_replay.py` replays the loop on them with every evaluation looked
up, a size missing from a table failing the test.

`python -m prelix.agree` (`make agree`) is the loop's independent check. It
draws the chosen candidate again in `build/agree/CELL/`, lets `signoff sim`
extract it and run two decks of its own: one measures the ramp arcs of the
cell and its twin with `meas` statements, and the other is the driven bench
of section 5 written for that cell alone. It reduces the printed arcs to the
same five figures at each corner (worst delay of the cell and of the twin,
and the three ratios) and fails when one differs from the loop's by more
than 5%, or by more than 2 ps for a delay, or when the area differs. CI runs
the loop on inv_1 from the committed widths with a count of 8, then this
check (`make size-check`). The fault `loop_keeps_minimum` of
`signoff/prelix.toml` patches the loop's reduction to keep the least delay,
runs the loop on inv_1 with one candidate, and must make the check fail.
`python -m prelix.energy --check` (`make energy-check`, after
`make compare-check`) runs the loop's energy deck on the committed inv_1 and
its twin and fails when either differs by more than 5% from the energy per
cycle of the `internal` and `driven` benches of `make compare-check`.

The replays of `tests/test_replay.py` reach each table's best candidate
from every start, after the candidate counts in the following table. The
best of the inv_1 table is n 2x0.42 p 2x0.55 (worst figure 1.084, 2.8152
um2) and that of nand2_1 is n 3x0.36 p 3x0.46 (1.216, 7.5072 um2). In both
the driven row is out of reach and binds nothing, and the ramp rows, met by
some sizes, bind the choice.

| Start             | inv_1 | nand2_1 |
|-------------------|-------|---------|
| n 1x0.36 p 1x0.42 | 24    | 14      |
| n 6x0.42 p 6x0.55 | 27    | 13      |
| n 2x0.42 p 2x0.55 | 1     | 13      |
| n 3x0.36 p 3x0.42 | 15    | 10      |
| n 1x0.42 p 2x0.46 | 23    | 13      |
| n 3x0.40 p 4x0.50 | 18    | 10      |
| n 6x0.36 p 1x0.42 | 32    | 21      |
| n 1x0.36 p 6x0.55 | 26    | 21      |
| n 4x0.38 p 3x0.46 | 21    | 4       |

The loop's last run on every cell with a twin (`make size` at commit
b5660db on 2026-12-20, seven workers, from the widths of the commit before)
gave the results in the following table. Area is the LEF area of the chosen
candidate, energy is its energy per cycle at tt and ss, each with the
twin's after the slash, and the fingers are given as count x width in um.
Every run stopped on the count.

| Cell    | Chosen fingers                             | Area (um2)      | Energy tt, ss (fJ)          | Candidates |
|---------|--------------------------------------------|-----------------|-----------------------------|------------|
| inv_1   | n 2x0.42, p 2x0.55                         | 2.8152 / 3.7536 | 15.86 / 14.31, 12.69 / 11.57 | 32        |
| inv_2   | n 5x0.42, p 5x0.55                         | 5.6304 / 3.7536 | 39.41 / 24.68, 31.75 / 19.91 | 32        |
| buf_2   | n1 2x0.36, p1 2x0.50, n2 2x0.36, p2 4x0.50 | 6.5688 / 5.0048 | 36.41 / 35.87, 28.71 / 28.69 | 40        |
| nand2_1 | n 3x0.36, p 3x0.46                         | 7.5072 / 3.7536 | 26.97 / 16.05, 21.40 / 12.96 | 32        |
| nor2_1  | n 2x0.42, p 3x0.46                         | 7.5072 / 3.7536 | 27.14 / 18.96, 21.53 / 15.28 | 32        |
| nor3_1  | n 1x0.36, p 1x0.55                         | 4.6920 / 5.0048 | 15.72 / 25.78, 12.44 / 20.83 | 32        |

The three figures of each chosen candidate at tt and ss, with the least
figure of each row over the loop's candidates and the state of its bound,
are given in the following table.

| Cell    | Ramp tt, ss | Per arc tt, ss | Driven tt, ss | Least driven tt, ss | Driven row |
|---------|-------------|----------------|---------------|---------------------|------------|
| inv_1   | 0.93, 0.99  | 0.93, 0.99     | 1.06, 1.08    | 1.01, 1.08          | out of reach |
| inv_2   | 0.91, 0.95  | 0.91, 0.95     | 1.28, 1.31    | 1.05, 1.09          | out of reach |
| buf_2   | 0.84, 0.94  | 0.84, 0.94     | 0.99, 1.05    | 0.98, 1.05          | met at tt, out of reach at ss |
| nand2_1 | 0.90, 0.97  | 0.90, 0.97     | 1.11, 1.22    | 1.06, 1.11          | out of reach |
| nor2_1  | 0.83, 0.91  | 0.93, 0.995    | 1.19, 1.22    | 1.07, 1.10          | out of reach |
| nor3_1  | 1.58, 1.64  | 1.63, 1.69     | 1.50, 1.55    | 1.50, 1.55          | not reached |

The least of each ramp row lies well under its bound in every cell but
nor3_1 (0.53 to 0.64, at the largest size), so the ramp rows bind the
choice. No run traded a row. In inv_2 the per-arc row
is met only from five fingers a device, which holds its driven figure at
1.31 against the least 1.09. nor3_1's three rows are not reached, because
every size with two or more pfet fingers failed to route in the stick step,
the largest size among them, and its least figures are those of its start.

## 7. Pre-stop unit

The pre-stop comparator unit `prelix__prestop2_1` is built on its schematics:
three footless domino cells (`prelix__prestop2_gt_1`, `prelix__prestop2_lt_1`
and `prelix__cmp2_eq_1`) generated from network expressions in
`cells/sizes.toml`, and the unit as a SPICE subcircuit and structural Verilog
of those cells and four `prelix__inv_1` (`cells/prelix__prestop2_1.*`). EQIN
is the foot of every stack, so the nets that a data vector joins to the node
charge with it during precharge and charge sharing no longer limits the stack
width. The cells are not drawn yet. Their behavioural models are in
`verilog/`. Five benches run in `signoff run`: the unit's delay arcs inside
the `delay` bench, `keeper` (floor after a false set-up vector, output,
restore, noise pulse, contention and precharge after a discharge), `setup`
(data setup time against PRE rising), `logic` (32 vectors against the
unit's model) and `leakage` (PRE and EQIN low). The sign-off judges the
unit's rows on the schematics in the items `ROW/schematic`. The schematics
carry an estimate of every finger's junctions, and with it the delay is
237 ps at tt and 435 ps at ss against 250 and 400 ps, so the ss row is
missed before layout. The stated data setup time is 50 ps, and EQOUT needs
100 ps. Every other row is met at tt and ss, the keeper floor only with
100 ps of setup. The figures, with the run that made them, are in the
Prelix Pre-Stop Comparator datasheet
(`doc/prestop.rst`). The fault `keeper_deleted` generates the GT cell
without its keeper, and `signoff run` finds the noise row failing, because
the node that the pulse takes low never comes back. The fault `ab_swapped`
makes the unit's netlist generator swap A1 with B1 and A0 with B0, and
`signoff run` finds the unit's logic row failing. `make estimate` prints
each cell's least placed width from the stick step's columns. The cells are
not drawn yet, because the stick step's router closes no placement of them
(section 6 of the datasheet), and the unit's area is compared with its
static mapping in `doc/compare.rst`.

## 8. Routed block

The block `prelix_block` is a 4-bit magnitude comparator written as a
structural netlist of the row cells (`block/prelix_block.v`). Each bit pair
is compared by two inverters and three nor2 gates, the greater-than term is
merged from the most significant bit down with nor2, nor3 and nand2 gates,
and the outputs are driven by buf_2 and inv_2. conb_1 drives a fixed
identity code. The ports are given in the following table.

| Port     | Direction | Function                 |
|----------|-----------|--------------------------|
| a[3:0]   | input     | First operand            |
| b[3:0]   | input     | Second operand           |
| gt       | output    | a > b (buf_2)            |
| eq       | output    | a == b (buf_2)           |
| lt       | output    | a < b (buf_2)            |
| ge       | output    | a >= b (inv_2)           |
| id[1:0]  | output    | 2'b10 (conb_1)           |

`make block` checks that every cell of the netlist has its LEF, Liberty and
GDS in `build/`, checks the platform against the row template, simulates the
netlist with Icarus Verilog over all 256 operand pairs against the cell
models, and then runs OpenROAD-flow-scripts from synthesis to GDS into
`build/block/` on all cores. The netlist is used as written, because the flow
marks every instance do-not-touch after joining its supplies and neither
buffers the ports nor repairs the design. The flow's detailed router runs
with seed 1. `build/block/6_final.png` is a KLayout picture of the streamed
GDS. A missing view stops `make block` before the flow starts, with a line
such as `block: no LEF build/lef/prelix__inv_2.lef for cell prelix__inv_2`.

The platform folder `block/platform/` holds the settings listed in the
following table. The kit's technology LEF
(`sky130_fd_sc_hd__nom.tlef`) is read from `$PDK_ROOT`, and the cell LEF,
Liberty and GDS are the ones just built in `build/`.

| File              | Contents                                                       |
|-------------------|----------------------------------------------------------------|
| `config.mk`       | Site `prelix_core`, tap, fill and tie cells, routing met1 to met5 |
| `make_tracks.tcl` | li1 to met2 on the site grid (met1 0.34 um pitch at 0.17 um, met2 0.46 um at 0.23 um), met3 to met5 at the kit's pitches |
| `tapcell.tcl`     | `prelix__tap_1` at most 14 um apart                            |
| `connect.tcl`, `pdn.tcl` | VPWR and VPB, VGND and VNB joined; met1 rails of 0.48 um, met4 straps of 1.6 um every 6.9 um |
| `fastroute.tcl`, `setRC.tcl` | Global routing layers; wire RC from the technology LEF |
| `prelix.lyt`      | KLayout technology and DEF layer map for streaming            |

Taps go 14 um apart rather than 15 um, because Magic measures the latch-up
distance (LU.2, LU.3) from the tap contact. tapcell places no tap at all in a
core narrower than that distance, so `tapcell.tcl` stops the flow when no
`prelix__tap_1` was placed. This is why the block keeps a core utilisation
of 40%, which gives a core 52 sites wide with the sized cells. The met4
strap pitch of 6.9 um leaves room for straps in a core of that width. The
figures of the routed block from `make block` at commit 8265797 on
2026-12-20 are given in the following table.

| Figure                         | Value                                     |
|--------------------------------|-------------------------------------------|
| Logic instances                | 40 (12 inv_1, 1 inv_2, 4 nand2_1, 18 nor2_1, 1 nor3_1, 3 buf_2, 1 conb_1) |
| Tap and fill instances         | 6 tap_1, 313 fill_1                       |
| Core area                      | 23.92 x 22.44 um (52 sites by 11 rows), 536.8 um2 |
| Die area                       | 32.07 x 32.07 um, 1028.5 um2              |
| Utilisation                    | 43.2% logic, 45.3% with taps              |
| Detailed-route violations      | 0                                         |
| Cell pairs side by side        | 19 of 45                                  |

The logic area of 231.8 um2 is the sum of the LEF areas of section 4 (12
cells of 2.815 um2, 2 of 4.692 um2, 22 of 7.507 um2, 3 of 6.569 um2 and one
of 3.754 um2), and the flow reports 243 um2 with the taps. The pair count is
that of `python -m prelix.block pairs`, which `make block` runs on the
routed DEF. The placer leaves 26 pairs of row cells apart, so those
junctions are only tested by the sign-off's `abutment` check, which joins
every pair of row cells in every flip. The open target is listed in
`signoff/pending`.

In `signoff run` the `routed` check finds every row cell in the block as now
drawn, and Magic, KLayout and Netgen find the block's GDS clean in DRC and
LVS. The block's timing is not signed off here. The flow itself took 19.9 s
on two cores in the CI run of section 9.

## 9. CI step times

CI runs `.ci/run`, which installs the two environments and calls `make test`.
Each step of `make test` writes its time to `build/steps.txt`. The times
below were measured by one run of `.ci/run` on a clean clone, with an empty
HOME, held to two cores of the development machine by `taskset -c 0,1`
(2026-12-20, commit 172db84). The same kind of run at commit 04a7744 took
1455 s, with the layout, characterisation and block steps four to five times
longer than here. The layout and cases steps are the stick step, whose
router runs on one core. The characterisation steps run one ngspice worker a
core, and the block flow runs OpenROAD on both cores.

| Step                                   | Time   |
|----------------------------------------|--------|
| Python environments (pip), make        | 30 s   |
| pytest (1493 tests, 6 expected failures) | 137.8 s |
| schematics (Hdl21), unit netlist       | 0.4 s  |
| layout (GDS and LEF)                   | 12.3 s |
| png (KLayout)                          | 11.9 s |
| benches (driven, keeper, setup, logic and leakage benches written) | 0.3 s |
| estimate (width of the pre-stop cells) | 9.0 s  |
| cases (domino node drawn)              | 6.1 s  |
| signoff run on the case                | 2.7 s  |
| extract (`signoff extract`)            | 1.2 s  |
| char-tt, char-ss (characterisation)    | 12.4 s, 14.0 s |
| char-check (second deck)               | 1.2 s  |
| liberty, verilog, models               | 0.2 s  |
| block-inputs, block-platform, block-function | 0.1 s |
| block-flow (OpenROAD-flow-scripts, synthesis to GDS) | 21.2 s |
| block-pairs, block-png                 | 1.7 s  |
| drive, size, agree, over-bound-pending (`make size-check`, whose `make size` runs `make drive` first) | 25.9 s |
| signoff run                            | 377.7 s |
| compare (delay, driven, internal, tie benches, static mapping) | 118.2 s |
| compare-check (second simulations)     | 150.2 s |
| energy-check (the loop's energy deck)  | 3.3 s  |
| Whole `.ci/run`                        | 936 s  |

The driven bench and the delay bench each run at both corners in signoff
run, compare and compare-check. The delay bench holds 52 fixtures of the
pre-stop unit besides those of the row cells. Inside `signoff run` the spec
check took 339 s, of which the setup bench's 30 units are the longest run,
and the three faults 38 s (`loop_keeps_minimum` reruns the loop with one
candidate and the agreement check; `keeper_deleted` regenerates the
schematics and runs the keeper bench; `ab_swapped` regenerates the unit
netlist and runs the logic bench).
