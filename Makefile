# Schmitt-trigger cells for SKY130
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CELLS := $(patsubst cells/%/cell.toml,%,$(wildcard cells/*/cell.toml))
TOOLS := magic netgen klayout ngspice signoff
CONFIG := signoff/stcells.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
KIT_CELLS := sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1

.PHONY: all setup tools test cells schematics lef lib liberty verilog views checks extract second-methods kit-figures signoff studies clean

all: setup cells schematics lef checks extract lib verilog second-methods kit-figures signoff

# SET-UP
setup: tools $(VENV)/installed

tools:
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || { echo "missing tool: $$tool (it must be on PATH)"; exit 1; }; done
	@test -d "$(PDK_ROOT)/sky130A" || { echo "missing process kit: PDK_ROOT must hold sky130A"; exit 1; }

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e .
	touch $@

test: setup
	$(PY) -m pytest -q tests

# VIEWS
cells: setup
	@mkdir -p build/gds
	@for cell in $(CELLS); do echo "layout $$cell"; $(PY) cells/$$cell/layout.py build/gds/$$cell.gds || exit 1; done

schematics: setup
	$(PY) -m stcells.schematic --out build/cdl

lef: cells
	$(PY) -m stcells.lef --gds build/gds --out build/lef

# One ngspice session a cell and corner, JOBS at once (default: the cores)
lib: extract
	$(PY) -m stcells.characterise $(if $(JOBS),--jobs $(JOBS))

liberty: lib

# Reads build/lib, which make lib writes: the 1.8 V models take tt_025C_1v80's delays and CELL_0v50.v tt_025C_0v50's
verilog: setup
	$(PY) -m stcells.verilog --out build/verilog --view "" build/lib/stcells__tt_025C_1v80.lib \
	  --view _0v50 build/lib/stcells__tt_025C_0v50.lib

# Copies the rebuilt views over the committed ones, which signoff holds equal
views: schematics verilog lef
	@for cell in $(CELLS); do \
	  cp build/cdl/$$cell.cdl build/verilog/$$cell.v build/verilog/$${cell}_0v50.v build/lef/$$cell.lef cells/$$cell/; done
	@mkdir -p lib && cp build/lib/*.lib lib/

# What signoff does not judge here: flipped double rows, and the tap cell's ties to its wells
checks: cells
	$(PY) -m stcells.checks.flipped_rows --gds build/gds
	$(PY) -m stcells.checks.tap_ties build/gds/st_tapvpwrvgnd_1.gds

extract: cells
	signoff extract $(CONFIG)

# BENCHES OUTSIDE SIGNOFF
# The DC figures of st_inv_1 at tt, 0.5 V against a ramp ten times slower, a DC sweep, the hand value
# and a loop of two cells under stepped noise; its Liberty leakage and energy against runs of their own;
# ls_lh_1's bench delays against one edge each
second-methods: extract
	$(PY) -m stcells.dc_runs methods
	$(PY) -m stcells.liberty_methods
	$(PY) -m stcells.shifter_methods

# The nearest kit cells measured by our decks, for the README's comparison
kit-figures: extract
	signoff extract $(CONFIG) $(KIT_CELLS)
	$(PY) -m stcells.dc_runs kit

# SIGN-OFF
# Every configuration in signoff/ is run, so none can drop out of the sign-off unseen
signoff: setup
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; grep -vE '^\s*(#|$$)' signoff/pending; exit $$status

# STUDIES
# Not part of all: each table in doc/ is committed with the run that made it. JOBS sets the ngspice sessions at once.
studies: setup
	$(PY) -m stcells.studies.channel_length $(if $(JOBS),--jobs $(JOBS))
	$(PY) -m stcells.sizing $(if $(JOBS),--jobs $(JOBS))

clean:
	rm -rf build
