BLOCK_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(BLOCK_DIR)/..)
STCELLS := $(patsubst $(PROJECT_ROOT)/cells/%/cell.toml,%,$(wildcard $(PROJECT_ROOT)/cells/*/cell.toml))

export DESIGN_NAME = rings
export DESIGN_NICKNAME = block
export PLATFORM = sky130hd

export VERILOG_FILES = $(BLOCK_DIR)/rings.v
export SDC_FILE = $(BLOCK_DIR)/constraint.sdc

# OUR CELLS
# The site LEF goes first, since every cell LEF names st_dbl
export ADDITIONAL_SITES = st_dbl
export ADDITIONAL_LEFS = $(PROJECT_ROOT)/lef/st_dbl_site.lef $(foreach cell,$(STCELLS),$(PROJECT_ROOT)/cells/$(cell)/$(cell).lef)
export ADDITIONAL_LIBS = $(PROJECT_ROOT)/lib/stcells__tt_025C_1v80.lib
export ADDITIONAL_GDS = $(foreach cell,$(STCELLS),$(PROJECT_ROOT)/build/gds/$(cell).gds)
export DONT_USE_CELLS = $(STCELLS)

# FLOORPLAN
# ADDITIONAL_SITES is read only with explicit areas or a utilisation. VDDL_AREA is the region of the rings'
# domain: two double rows on the core's bottom edge, because the detailed placer's region check fails a
# double-height cell anywhere else.
export DIE_AREA = 0 0 40.48 38.08
export CORE_AREA = 5.52 5.44 34.96 32.64
export VDDL_AREA = 5.52 5.44 34.96 16.32
export VDDL_GAP = 1.84
export PLACE_DENSITY = 0.70

export POST_FLOORPLAN_TCL = $(BLOCK_DIR)/hooks/voltage_domain.tcl
export PRE_TAPCELL_TCL = $(BLOCK_DIR)/hooks/hide_region_rows.tcl
export POST_TAPCELL_TCL = $(BLOCK_DIR)/hooks/region_taps.tcl
export PDN_TCL = $(BLOCK_DIR)/hooks/pdn.tcl
export PRE_PDN_TCL = $(BLOCK_DIR)/hooks/hide_double_rows.tcl
export POST_PDN_TCL = $(BLOCK_DIR)/hooks/post_pdn.tcl
export PRE_FINAL_REPORT_TCL = $(BLOCK_DIR)/hooks/region_fillers.tcl

# The final report's IR analysis names every supply
export PWR_NETS_VOLTAGES = VDDH 1.8 VDDL 0.5
export GND_NETS_VOLTAGES = VGND 0.0

# REPAIR
# en and div_out meet our cells and the output buffer directly, and no ring net gets a kit buffer
export DONT_BUFFER_PORTS = 1
export PRE_FLOORPLAN_TCL = $(BLOCK_DIR)/hooks/keep_rings.tcl
