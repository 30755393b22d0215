# Schmitt-trigger cells for SKY130
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CELLS := $(patsubst cells/%/cell.toml,%,$(wildcard cells/*/cell.toml))
TOOLS := magic netgen klayout ngspice yosys openroad signoff
CONFIG := signoff/stcells.toml
KIT_CONFIG := signoff/kit.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
KIT_CELLS := sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1

.PHONY: all setup tools test cells schematics lef lib liberty verilog views checks extract kit-extract kit-lib second-methods kit-figures peer analysis block readout signoff studies noise-margin clean

all: setup cells schematics lef checks extract lib verilog kit-lib second-methods kit-figures block signoff

# SET-UP
setup: tools $(VENV)/installed

tools:
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || { echo "missing tool: $$tool (it must be on PATH)"; exit 1; }; done
	@test -d "$(PDK_ROOT)/sky130A" || { echo "missing process kit: PDK_ROOT must hold sky130A"; exit 1; }

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e .
	touch $@

# Some tests run our extracted cells and the kit's
test: setup extract kit-extract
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

# The nearest kit cells on their own layouts, extracted as kit.toml's parasitics say and characterised by the same
# code at the four corners into build/kit_lib, which is never committed as the kit's Liberty
kit-extract: setup
	signoff extract $(KIT_CONFIG)

kit-lib: kit-extract
	$(PY) -m stcells.characterise $(KIT_CELLS) --library kit_hd --out build/kit_lib --work build/characterise_kit \
	  $(if $(JOBS),--jobs $(JOBS))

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
# and a loop of two cells under stepped noise, its ring and read-out starts against plain transients;
# its Liberty leakage and energy against runs of their own; ls_lh_1's bench delays against one edge each;
# the push of n1's edges on r3 with A on r3 and with the buffered tap
second-methods: extract
	$(PY) -m stcells.dc_runs methods
	$(PY) -m stcells.liberty_methods
	$(PY) -m stcells.shifter_methods
	$(PY) -m stcells.tap_kick

# The nearest kit cells measured by our decks, every ring also with nothing on r3, and their tables at one point
# beside ours, for the README's comparison. Reads build/lib and build/kit_lib, which make lib and make kit-lib write.
kit-figures: extract kit-extract
	$(PY) -m stcells.dc_runs kit
	$(PY) -m stcells.liberty --lib build/lib --kit-lib build/kit_lib

# CharLib beside our characteriser on the kit's inv_1 at tt_025C_1v80, for the README. CharLib 1.0.0 pins numpy
# and liberty-parser below the versions the package uses, so it gets an environment of its own.
PEER_VENV := build/peer/venv

$(PEER_VENV)/bin/python:
	$(PYTHON) -m venv $(PEER_VENV)
	$(PEER_VENV)/bin/pip install --quiet --disable-pip-version-check charlib==1.0.0 PySpice==1.5

peer: kit-extract $(PEER_VENV)/bin/python
	$(PY) -m stcells.peer --python $(PEER_VENV)/bin/python

# The weak-inversion model at n = 1 and at the slope factors fitted here, beside the extracted st_inv_1's and kit
# inv_1's lowest supplies with hysteresis and at unity gain. CI writes it to build/ with ANALYSIS_OUT.
ANALYSIS_OUT ?= doc/analysis.md

analysis: extract kit-extract
	$(PY) -m stcells.analysis --out $(ANALYSIS_OUT) $(if $(JOBS),--jobs $(JOBS))

# TEST BLOCK
# The rings' Verilog is written again from the cell list. The flow runs in build/block, so every output, the
# Yosys cache and the files that its tools leave in their working folder stay there.
FLOW_HOME ?= /opt/orfs/flow
BLOCK_WORK := $(CURDIR)/build/block
BLOCK_RESULTS := $(BLOCK_WORK)/results/sky130hd/block/base

block: cells
	@test -f $(FLOW_HOME)/Makefile || { echo "missing flow: FLOW_HOME must hold OpenROAD-flow-scripts' flow folder"; exit 1; }
	$(PY) block/generate.py
	@mkdir -p $(BLOCK_WORK)/tmp
	cd $(BLOCK_WORK) && TMPDIR=$(BLOCK_WORK)/tmp $(MAKE) -f $(FLOW_HOME)/Makefile FLOW_HOME=$(FLOW_HOME) \
	  DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(BLOCK_WORK) finish
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds $(BLOCK_RESULTS)/6_final.def \
	  $(BLOCK_RESULTS)/6_final.v $(BLOCK_WORK)/
	$(PY) -m stcells.checks.block_rails $(BLOCK_WORK)/6_final.def
	$(PY) -m stcells.checks.ports $(BLOCK_WORK)/6_final.v
	$(PY) -m stcells.block_area $(BLOCK_WORK)/6_final.def $(BLOCK_WORK)/reports/sky130hd/block/base/synth_stat.txt
	$(PY) block/render.py $(BLOCK_WORK)/6_final.gds $(BLOCK_WORK)/block.png

# Each ring enabled in turn on the routed block, extracted with its wiring, and div_out against the ring; not part
# of all, since a run takes tens of minutes and its misses stand in signoff/pending
readout: block extract
	$(PY) -m stcells.readout $(if $(JOBS),--jobs $(JOBS))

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
	$(MAKE) noise-margin

# On the cells as the sizing left them, extracted again, and the kit's
noise-margin: extract kit-extract
	$(PY) -m stcells.studies.noise_margin $(if $(JOBS),--jobs $(JOBS))

clean:
	rm -rf build
