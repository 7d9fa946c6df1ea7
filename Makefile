# ------------------------------------------------------------------------------
# Makefile     Build, characterise and sign off the Prelix library
# ------------------------------------------------------------------------------

PYTHON_BASE ?= $(firstword $(wildcard /usr/bin/python3.11) $(shell command -v python3.11 python3))
VENV        := .venv
VENV_HDL21  := .venv-hdl21
PYTHON      := $(VENV)/bin/python
HDL21       := $(VENV_HDL21)/bin/python
CONFIG      := signoff/prelix.toml
FLOW_HOME   ?= /opt/orfs/flow
CELLS       := prelix__inv_1 prelix__inv_2 prelix__nand2_1 prelix__nor2_1 prelix__nor3_1 prelix__buf_2 prelix__conb_1 \
               prelix__tap_1 prelix__fill_1
CHAR_CELLS  := $(filter-out prelix__tap_1 prelix__fill_1,$(CELLS))
DYNAMIC     := prelix__prestop2_gt_1 prelix__prestop2_lt_1 prelix__cmp2_eq_1
CASES       := domino_node
JOBS        ?= $(shell nproc)
STEP        := $(PYTHON) -m prelix.step

export PYTHONPATH := $(CURDIR)

.PHONY: all venv schematics cells benches cases estimate lib models block views test pytest signoff compare \
        compare-check energy-check drive grid size size-check agree over-bound pending clean

all: lib benches block signoff over-bound pending

# ------------------------------------------------------------------------------
# Environments
# ------------------------------------------------------------------------------

venv: $(VENV)/.done $(VENV_HDL21)/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check \
	    numpy==2.4.6 gdstk==1.0.2 pytest==9.2.0 matplotlib==3.10.8
	touch $@

$(VENV_HDL21)/.done:
	$(PYTHON_BASE) -m venv $(VENV_HDL21)
	$(VENV_HDL21)/bin/pip install --quiet --disable-pip-version-check hdl21==7.0.0 sky130-hdl21==7.0.0
	touch $@

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

schematics: venv
	$(STEP) schematics -- $(HDL21) -m prelix.netlist --out build/cells $(CELLS) $(DYNAMIC)
	$(STEP) unit -- $(PYTHON) -m prelix.prestop --schematics build/cells

cells: schematics
	$(STEP) layout -- $(PYTHON) -m prelix.stick.build --site --schematics build/cells --out build $(CELLS)
	$(STEP) png -- $(PYTHON) -m prelix.stick.picture --out build/png $(CELLS)

# driven bench and its capacitor fixture, in the cells' port order; the
# pre-stop unit's benches
benches: schematics
	$(STEP) benches -- $(PYTHON) -m prelix.driven --schematics build/cells \
	    --bench build/benches/driven.sp --capacitor build/benches/driven_cap.sp
	$(STEP) keeper-bench -- $(PYTHON) -m prelix.keeper --schematics build/cells --deck build/benches/keeper.sp
	$(STEP) logic-bench -- $(PYTHON) -m prelix.unitlogic --deck build/benches/logic.sp
	$(STEP) leakage-bench -- $(PYTHON) -m prelix.leakage --schematics build/cells --deck build/benches/leakage.sp
	$(STEP) setup-bench -- $(PYTHON) -m prelix.setup --schematics build/cells --deck build/benches/setup.sp

# stick-step test cases, drawn from their own schematics
cases: cells
	$(STEP) cases -- $(PYTHON) -m prelix.stick.build --schematic tests/cases/domino_node.spice \
	    --out build/cases $(CASES)
	$(STEP) signoff-cases -- signoff run signoff/cases.toml --only drc,lvs

# least placed width of the dynamic cells, before routing
estimate: schematics
	$(STEP) estimate -- $(PYTHON) -m prelix.stick.estimate --schematics build/cells $(DYNAMIC)

# ------------------------------------------------------------------------------
# Characterisation and timing views
# ------------------------------------------------------------------------------

# records from the netlists of signoff extract, then Liberty and Verilog
lib: cells
	$(STEP) extract -- signoff extract $(CONFIG) $(CHAR_CELLS)
	$(STEP) char-tt -- $(PYTHON) -m prelix.char --corner tt --netlists build/extracted \
	    --out build/char --jobs $(JOBS) $(CHAR_CELLS)
	$(STEP) char-ss -- $(PYTHON) -m prelix.char --corner ss --netlists build/extracted \
	    --out build/char --jobs $(JOBS) $(CHAR_CELLS)
	$(STEP) char-check -- $(PYTHON) -m prelix.char.crosscheck
	$(STEP) liberty -- $(PYTHON) -m prelix.views.liberty --char build/char --lef build/lef \
	    --out build/lib
	$(STEP) verilog -- $(PYTHON) -m prelix.views.verilog --lib build/lib/prelix__tt_025C_1v80.lib \
	    --out build/verilog
	$(MAKE) --no-print-directory models

# behavioural models of the dynamic cells and the pre-stop unit
models: venv
	$(STEP) models -- $(PYTHON) -m prelix.views.domino --out build/verilog

# ------------------------------------------------------------------------------
# Routed block
# ------------------------------------------------------------------------------

VIEWS       ?= build
BLOCK_DIR   := $(CURDIR)/build/block
BLOCK_FLOW  := $(MAKE) --no-print-directory -C $(FLOW_HOME) \
               DESIGN_CONFIG=$(CURDIR)/block/config.mk PRELIX_ROOT=$(CURDIR) \
               PRELIX_BUILD=$(abspath $(VIEWS)) PRELIX_CELLS="$(CELLS)" WORK_HOME=$(BLOCK_DIR) RESULTS_DIR=$(BLOCK_DIR) \
               LOG_DIR=$(BLOCK_DIR)/logs REPORTS_DIR=$(BLOCK_DIR)/reports \
               OBJECTS_DIR=$(BLOCK_DIR)/objects NUM_CORES=$(JOBS) OR_SEED=1

# OpenROAD-flow-scripts on the platform in block/platform, from the views in $(VIEWS)
block: venv
	$(STEP) block-inputs -- $(PYTHON) -m prelix.block inputs --netlist block/prelix_block.v \
	    --lef $(VIEWS)/lef --lib $(VIEWS)/lib/prelix__tt_025C_1v80.lib --gds $(VIEWS)/gds \
	    --cell prelix__tap_1 --cell prelix__fill_1
	$(STEP) block-platform -- $(PYTHON) -m prelix.block platform --platform block/platform --lef $(VIEWS)/lef
	$(STEP) block-function -- $(PYTHON) -m prelix.block function --netlist block/prelix_block.v \
	    --models $(VIEWS)/verilog
	rm -rf $(BLOCK_DIR)
	$(STEP) block-flow -- $(BLOCK_FLOW) finish
	$(STEP) block-pairs -- $(PYTHON) -m prelix.block pairs --def $(BLOCK_DIR)/6_final.def --lef $(VIEWS)/lef
	$(STEP) block-png -- $(PYTHON) -m prelix.stick.picture --gds $(BLOCK_DIR) --out $(BLOCK_DIR) 6_final

# copy rebuilt views over the committed ones
views: lib benches
	cp build/cells/*.spice build/cells/*.v cells/
	cp build/benches/driven.sp build/benches/prestop2_1_delay.sp build/benches/keeper.sp \
	    build/benches/logic.sp build/benches/leakage.sp build/benches/setup.sp benches/
	cp build/benches/driven_cap.sp tests/cases/
	cp build/lef/*.lef lef/
	mkdir -p lib
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/

# ------------------------------------------------------------------------------
# Sizing loop
# ------------------------------------------------------------------------------

# drive per um of the loop's finger widths against the kit, for its over-bound
# lines
drive: venv
	$(STEP) drive -- $(PYTHON) -m prelix.drive

CELL        ?=
COUNT       ?=
SIZE_WRITE  ?= cells/sizes.toml
SIZE_CELL   := prelix__inv_1

# least area under the delay bounds: make size [CELL=NAME] [COUNT=N]
size: venv drive
	$(STEP) size -- $(PYTHON) -m prelix.size $(CELL) $(if $(COUNT),--count $(COUNT)) \
	    --jobs $(JOBS) --write $(SIZE_WRITE)

# every size of one cell's space: make grid CELL=NAME
grid: venv
	$(STEP) grid -- $(PYTHON) -m prelix.size --grid $(CELL) --jobs $(JOBS)

# the loop's chosen candidate extracted and simulated again
agree: venv
	$(STEP) agree -- $(PYTHON) -m prelix.agree $(or $(CELL),$(SIZE_CELL)) --jobs $(JOBS)

# CI: the loop on inv_1 from the committed widths, then its agreement
size-check: venv
	$(MAKE) --no-print-directory size CELL=$(SIZE_CELL) COUNT=8 SIZE_WRITE=build/size/sizes.toml
	$(MAKE) --no-print-directory agree CELL=$(SIZE_CELL)
	$(STEP) over-bound-pending -- $(PYTHON) -m prelix.size --check-pending

over-bound:
	@echo "---- build/over_bound.txt ----"
	@cat build/over_bound.txt 2>/dev/null || echo "no sizing run yet"

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

pytest: venv
	$(STEP) pytest -- $(PYTHON) -m pytest -q tests

signoff:
	$(STEP) signoff -- signoff run $(CONFIG)

# area, delay and energy against the kit twins
compare:
	$(STEP) compare -- $(PYTHON) -m prelix.compare --out doc/compare.rst

# second simulations behind the compare figures; reads the sign-off report
compare-check:
	$(STEP) compare-check -- $(PYTHON) -m prelix.compare --check

# the loop's energy deck against the compare benches' logs
energy-check: venv
	$(STEP) energy-check -- $(PYTHON) -m prelix.energy --check

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

test: pytest cells benches estimate cases lib block size-check signoff compare compare-check energy-check over-bound pending

clean:
	rm -rf build
