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

Both create two Python environments first: `.venv` (numpy, scipy, gdstk,
matplotlib, pytest) for the flow and `.venv-hdl21` (Hdl21 with sky130-hdl21)
for the netlist generators. Other targets are `make cells` (schematics, GDS,
LEF and PNG pictures into `build/`), `make lib` (characterisation, Liberty
and Verilog), `make benches` (the driven bench of section 5), `make size`
and `make agree` (the sizing loop and its check, section 6), `make views`
(copies the rebuilt schematics, LEF, Liberty, Verilog and driven bench over
the committed ones), `make block` (the routed block of section 7),
`make signoff` and `make compare` (area, delay and energy against the kit's
cells).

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
| `prelix/stick/`   | Stick step in stages: read, group, order, place, route, write; `build.py` drives them |
| `prelix/char/`     | Characteriser: one ngspice session a cell and corner, on the `signoff extract` netlist |
| `prelix/views/`    | LEF, Liberty and Verilog writers                             |
| `prelix/compare.py` | Comparison with the kit's cells and its cross-checks        |
| `prelix/driven.py` | Writer of the driven bench and its capacitor fixture         |
| `prelix/size.py`   | Sizing loop: candidates, delay model, chosen widths, over-bound list |
| `prelix/agree.py`  | Agreement check of the loop's chosen candidate               |
| `prelix/block.py`  | Block input, platform and function checks                    |
| `block/`           | Block netlist, constraints and flow settings; `block/platform/` is the flow platform |
| `benches/`         | Benches `delay`, `driven` (generated), `tie` and `internal` (internal energy) |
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
logic, liberty and arcs in `signoff run`.

| Cell              | Function             | Size (um)   | Devices                                        |
|-------------------|----------------------|-------------|------------------------------------------------|
| `prelix__inv_1`   | Y = !A               | 1.38 x 2.04 | 2 x nfet_01v8 0.42, 2 x pfet_01v8_hvt 0.55     |
| `prelix__inv_2`   | Y = !A               | 2.30 x 2.04 | 2 x nfet_01v8 0.42, 4 x pfet_01v8_hvt 0.55     |
| `prelix__buf_2`   | X = A                | 2.30 x 2.04 | 4 x nfet_01v8 0.42, 4 x pfet_01v8_hvt 0.55 (two a stage) |
| `prelix__conb_1`  | HI = 1, LO = 0       | 1.84 x 2.04 | 2 x nfet_01v8 0.42, 3 x pfet_01v8_hvt 0.55     |
| `prelix__nand2_1` | Y = !(A & B)         | 1.38 x 2.04 | 2 x nfet_01v8 0.42, 2 x pfet_01v8_hvt 0.55     |
| `prelix__nor2_1`  | Y = !(A \| B)        | 1.38 x 2.04 | 2 x nfet_01v8 0.42, 2 x pfet_01v8_hvt 0.55     |
| `prelix__nor3_1`  | Y = !(A \| B \| C)   | 2.30 x 2.04 | 3 x nfet_01v8 0.42, 3 x pfet_01v8_hvt 0.55     |
| `prelix__tap_1`   | Well ties            | 0.92 x 2.04 | none                                           |
| `prelix__fill_1`  | Filler               | 0.46 x 2.04 | none                                           |

The tap cell is two sites wide, not one, and nor3_1 five sites, not four,
for the reasons given in the template datasheet (Prelix Row Template,
sections 4 and 5). In conb_1 a diode-connected nfet holds the gate of the
two HI pfets at VGND and a diode-connected pfet holds the gate of the LO nfet
at VPWR, so the cell has one operating point and no gate on a rail.
`make cases` draws the stick step's test case of one domino node
(`tests/cases/domino_node.spice`) and runs drc and lvs on it with
`signoff/cases.toml`.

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
`make compare` in the CI run of section 8 (commit 45d7ae1), are given in the
following table.

| Cell    | Area | Worst arc tt | Worst arc ss | Per arc tt | Per arc ss | Driven tt | Driven ss |
|---------|------|--------------|--------------|------------|------------|-----------|-----------|
| inv_1   | 0.75 | 0.93         | 0.99         | 0.93       | 0.99       | 1.06      | 1.08      |
| inv_2   | 1.25 | 0.94         | 0.98         | 1.31       | 1.45       | 1.10      | 1.14      |
| buf_2   | 0.94 | 0.83         | 0.86         | 1.03       | 1.03       | 1.17      | 1.17      |
| nand2_1 | 0.75 | 1.53         | 1.66         | 1.55       | 1.69       | 1.32      | 1.36      |
| nor2_1  | 0.75 | 1.61         | 1.70         | 1.65       | 1.74       | 1.47      | 1.52      |
| nor3_1  | 0.94 | 1.60         | 1.67         | 1.65       | 1.72       | 1.53      | 1.58      |

The input capacitance and energy per cycle of the same run at tt are given
in the following table, with the twin's figure after the slash.

| Cell    | Input capacitance (fF)                         | Energy per cycle (fJ) |
|---------|------------------------------------------------|-----------------------|
| inv_1   | A 3.02 / 2.42                                  | 15.85 / 14.31         |
| inv_2   | A 4.53 / 4.70                                  | 23.82 / 24.68         |
| buf_2   | A 3.11 / 1.92                                  | 32.21 / 35.87         |
| nand2_1 | A 1.63 / 2.48, B 1.60 / 2.40                   | 10.38 / 16.05         |
| nor2_1  | A 1.59 / 2.45, B 1.66 / 2.50                   | 12.08 / 18.96         |
| nor3_1  | A 1.60 / 2.60, B 1.65 / 2.72, C 1.63 / 2.51    | 16.41 / 25.77         |

inv_2 passes the worst-arc row and misses the per-arc row, because its
falling output is 1.31 (tt) and 1.45 (ss) times its twin's while the twin's
worst arc is its rise. inv_1 and buf_2 pass both rows at the ramp and miss
the driven row, because they put 1.25 and 1.62 times their twins' input
capacitance on the driver. Every missed row is in `signoff/pending` with its
figures at both corners, and the cells stay as drawn until the sizing loop,
which takes all three rows as its constraints, sizes them.

`make compare-check` cross-checks these figures. The per-arc figures the
benches print are reduced again from their arcs, the capacitor fixture must
read within 2% of 5 fF, inv_1's input capacitance from the driven bench must
lie within 5% of its Liberty pin capacitance (3.02 against 3.02 fF at tt),
and inv_1's energy per cycle, for both cells, must lie within 5% of a second
deck that integrates the supply charge over one whole cycle
(`tests/cases/energy_check_inv_1.sp`, 15.85 against 15.85 fJ at tt).

nand2_1, nor2_1 and nor3_1 have one finger a device and miss all three rows
by 32% to 74%.

conb_1 holds HI at 0.977 VDD (tt) and 0.964 VDD (ss) and LO at 0.013 and
0.025 VDD under the tie bench's 10 uA loads.

## 7. Routed block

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
of 40%, which gives a core 37 sites wide. The met4 strap pitch of 6.9 um
leaves room for straps in a core of that width. The figures of the routed block
from `make block` on 2026-12-20 are given in the following table.

| Figure                         | Value                                     |
|--------------------------------|-------------------------------------------|
| Logic instances                | 40 (12 inv_1, 1 inv_2, 4 nand2_1, 18 nor2_1, 1 nor3_1, 3 buf_2, 1 conb_1) |
| Tap and fill instances         | 5 tap_1, 155 fill_1                       |
| Core area                      | 17.02 x 16.32 um (37 sites by 8 rows), 277.8 um2 |
| Die area                       | 25.53 x 25.53 um, 651.8 um2               |
| Utilisation                    | 44.3% logic, 47.6% with taps              |
| Detailed-route violations      | 0                                         |
| Cell pairs side by side        | 17 of 45                                  |

The core area is 37 x 0.46 um by 8 x 2.04 um, and the logic area of 122.9
um2 is the sum of the LEF areas above (34 cells of 2.815 um2, 5 of 4.692 um2
and one of 3.754 um2), both as the flow reports them. The pair count is that
of `python -m prelix.block pairs`, which `make block` runs on the routed DEF.
A separate script written for this comparison over the same DEF found the
same 17 pairs. The placer leaves 28 pairs of row cells apart, among them
conb_1 with every cell but fill_1, so those junctions are only tested by the
sign-off's `abutment` check, which joins every pair of row cells in every
flip. The open target is listed in `signoff/pending`.

In `signoff run` the `routed` check finds every row cell in the block as now
drawn, and Magic, KLayout and Netgen find the block's GDS clean in DRC and
LVS. The block's timing is not signed off here. The flow itself took 59.2 s
on two cores in the CI run of section 8.

## 8. CI step times

CI runs `.ci/run`, which installs the two environments and calls `make test`.
Each step of `make test` writes its time to `build/steps.txt`. The times
below were measured by one run of `.ci/run` on a clean clone, with an empty
HOME, held to two cores of the development machine by `taskset -c 0,1`
(2026-12-20, commit 45d7ae1). The layout and cases steps are the stick step,
whose router runs on one core; the characterisation steps run one ngspice
worker a core, and the block flow runs OpenROAD on both cores.

| Step                                   | Time   |
|----------------------------------------|--------|
| Python environments (pip), make        | 68 s   |
| pytest (753 tests)                     | 59.5 s |
| schematics (Hdl21)                     | 2.2 s  |
| layout (GDS and LEF)                   | 26.8 s |
| png (KLayout)                          | 38.5 s |
| benches (driven bench written)         | 0.3 s  |
| cases (domino node drawn)              | 106.4 s |
| signoff run on the case                | 8.5 s  |
| extract (`signoff extract`)            | 4.3 s  |
| char-tt, char-ss (characterisation)    | 28.2 s, 33.6 s |
| char-check (second deck)               | 2.9 s  |
| liberty, verilog                       | 0.4 s  |
| block-inputs, block-platform, block-function | 0.4 s |
| block-flow (OpenROAD-flow-scripts, synthesis to GDS) | 59.2 s |
| block-pairs, block-png                 | 4.7 s  |
| signoff run                            | 111.2 s |
| compare (delay, driven, internal, tie benches) | 128.4 s |
| compare-check (second simulations)     | 161.6 s |
| Whole `.ci/run`                        | 845 s  |

The driven bench takes 96 to 118 s a corner on one thread in this run, and
it runs at both corners in each of signoff run, compare and compare-check.
