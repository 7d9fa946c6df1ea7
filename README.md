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
pytest) for the flow and `.venv-hdl21` (Hdl21 with sky130-hdl21) for the
netlist generators. Other targets are `make cells` (schematics, GDS, LEF and
PNG pictures into `build/`), `make views` (copies rebuilt schematics and LEF
over the committed ones) and `make signoff`.

## 2. Tools

The flow needs the following tools on PATH and the sky130A kit under
`$PDK_ROOT`. `python -m prelix.tools` reports any that is missing.

| Tool      | Use                                                                 |
|-----------|---------------------------------------------------------------------|
| `signoff` | The project's sign-off: DRC, abutment, LVS, extraction, LEF, logic, Liberty and specification checks |
| Magic, Netgen | Called by `signoff` for extraction, DRC and LVS                 |
| KLayout   | DRC deck (through `signoff`) and the cell pictures                  |
| ngspice   | Simulation                                                          |

Only a last line of `SIGNOFF PASS` from `signoff run signoff/prelix.toml`
means the library is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`, which `make test` prints. That list
also holds every cell, specification row and fault of the plan that is not
built yet, so it is empty only when the library is complete.

## 3. Layout of the repository

| Path               | Contents                                                     |
|--------------------|--------------------------------------------------------------|
| `prelix/template.py` | Row template, the only place holding layer numbers and template coordinates |
| `prelix/netlist/`  | Hdl21 cell generators, writing `build/cells/NAME.spice`      |
| `prelix/stick/`   | Stick step in stages: read, group, order, place, route, write; `build.py` drives them |
| `prelix/views/`    | LEF writer                                                   |
| `cells/`           | Committed schematics (generated) and `sizes.toml`, the chosen widths |
| `lef/`, `verilog/` | Committed views                                              |
| `signoff/`         | `prelix.toml`, the locked `prelix.limits.toml`, `cases.toml` (test cases), `pending` |
| `tests/`           | pytest suites, `tests/cases/` (own inputs)                   |
| `doc/`             | Template datasheet, design review table                      |

The committed schematics and LEF files are generated; `signoff run` compares
them with the ones rebuilt in `build/` (the `rebuilt` check).

## 4. Cells

The cells built so far are listed below with their sizes from the LEF written
by `make cells`. Every one passes drc, abutment, lvs, pex, lef, original and
logic in `signoff run`.

| Cell              | Function             | Size (um)   | Devices                                        |
|-------------------|----------------------|-------------|------------------------------------------------|
| `prelix__inv_1`   | Y = !A               | 1.38 x 2.04 | 2 x nfet_01v8 0.42, 2 x pfet_01v8_hvt 0.55     |
| `prelix__nand2_1` | Y = !(A & B)         | 1.38 x 2.04 | 2 x nfet_01v8 0.42, 2 x pfet_01v8_hvt 0.55     |
| `prelix__nor2_1`  | Y = !(A \| B)        | 1.38 x 2.04 | 2 x nfet_01v8 0.42, 2 x pfet_01v8_hvt 0.55     |
| `prelix__nor3_1`  | Y = !(A \| B \| C)   | 2.30 x 2.04 | 3 x nfet_01v8 0.42, 3 x pfet_01v8_hvt 0.55     |
| `prelix__buf_2`   | X = A                | 2.76 x 2.04 | 4 x nfet_01v8 0.42, 4 x pfet_01v8_hvt 0.55     |
| `prelix__tap_1`   | Well ties            | 0.92 x 2.04 | none                                           |
| `prelix__fill_1`  | Filler               | 0.46 x 2.04 | none                                           |

The tap cell is two sites wide, not one, and nor3_1 five sites, not four,
for the reasons given in the template datasheet (Prelix Row Template,
sections 4 and 5). `make cases` draws the stick step's test case of one
domino node (`tests/cases/domino_node.spice`) and runs drc and lvs on it with
`signoff/cases.toml`.

## 5. CI step times

CI runs `.ci/run`, which installs the two environments and calls `make test`.
Each step of `make test` writes its time to `build/steps.txt`. The times
below were measured by one run of `.ci/run` on a clean clone, with an empty
HOME, on the 8-core development machine (2026-12-20); a 2-core machine will
take longer on the environments and the sign-off. The layout and cases steps
are the stick step, whose router runs on one core.

| Step                         | Time   |
|------------------------------|--------|
| Python environments (pip)    | 59 s   |
| pytest (225 tests)           | 25.1 s |
| schematics (Hdl21)           | 1.9 s  |
| layout (GDS and LEF)         | 34.1 s |
| png (KLayout)                | 22.5 s |
| cases (domino node drawn)    | 80.8 s |
| signoff run on the case      | 9.6 s  |
| signoff run                  | 11.8 s |
| Whole `.ci/run`              | 245 s  |
