# ------------------------------------------------------------------------------
# Makefile     Build, characterise and sign off the Prelix library
# ------------------------------------------------------------------------------

PYTHON_BASE ?= $(firstword $(wildcard /usr/bin/python3.11) $(shell command -v python3.11 python3))
VENV        := .venv
VENV_HDL21  := .venv-hdl21
PYTHON      := $(VENV)/bin/python
HDL21       := $(VENV_HDL21)/bin/python
CONFIG      := signoff/prelix.toml
CELLS       := prelix__inv_1 prelix__inv_2 prelix__nand2_1 prelix__nor2_1 prelix__nor3_1 prelix__buf_2 prelix__conb_1 \
               prelix__tap_1 prelix__fill_1
CASES       := domino_node
STEP        := $(PYTHON) -m prelix.step

export PYTHONPATH := $(CURDIR)

.PHONY: all venv schematics cells cases png views test pytest signoff pending clean

all: cells signoff pending

# ------------------------------------------------------------------------------
# Environments
# ------------------------------------------------------------------------------

venv: $(VENV)/.done $(VENV_HDL21)/.done

$(VENV)/.done: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check \
	    numpy==2.4.6 scipy==1.17.1 gdstk==1.0.2 pytest==9.2.0
	touch $@

$(VENV_HDL21)/.done:
	$(PYTHON_BASE) -m venv $(VENV_HDL21)
	$(VENV_HDL21)/bin/pip install --quiet --disable-pip-version-check hdl21==7.0.0 sky130-hdl21==7.0.0
	touch $@

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

schematics: venv
	$(STEP) schematics -- $(HDL21) -m prelix.netlist --out build/cells $(CELLS)

cells: schematics
	$(STEP) layout -- $(PYTHON) -m prelix.stick.build --site --schematics build/cells --out build $(CELLS)
	$(STEP) png -- $(PYTHON) -m prelix.stick.picture --out build/png $(CELLS)

# stick-step test cases, drawn from their own schematics
cases: cells
	$(STEP) cases -- $(PYTHON) -m prelix.stick.build --schematic tests/cases/domino_node.spice \
	    --out build/cases $(CASES)
	$(STEP) signoff-cases -- signoff run signoff/cases.toml --only drc,lvs

# copy rebuilt views over the committed ones
views: cells
	cp build/cells/*.spice cells/
	cp build/lef/*.lef lef/

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

pytest: venv
	$(STEP) pytest -- $(PYTHON) -m pytest -q tests

signoff:
	$(STEP) signoff -- signoff run $(CONFIG)

pending:
	@echo "---- signoff/pending ----"
	@cat signoff/pending

test: pytest cells cases signoff pending

clean:
	rm -rf build
