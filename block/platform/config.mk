# ------------------------------------------------------------------------------
# config.mk     OpenROAD-flow-scripts platform of the Prelix library
# ------------------------------------------------------------------------------

export PROCESS = 130

# ------------------------------------------------------------------------------
# Technology and cell views
# ------------------------------------------------------------------------------

# Kit files are read where they lie; cell views are the ones just built.
ifeq ($(PRELIX_ROOT),)
$(error PRELIX_ROOT is not set: run the flow through the block's config.mk)
endif
ifeq ($(PRELIX_CELLS),)
$(error PRELIX_CELLS is not set: the Makefile passes its row cells)
endif
export PRELIX_BUILD ?= $(PRELIX_ROOT)/build

export TECH_LEF        = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
export SC_LEF          = $(PRELIX_BUILD)/lef/prelix_core.lef
export ADDITIONAL_LEFS = $(foreach cell,$(PRELIX_CELLS),$(PRELIX_BUILD)/lef/$(cell).lef)
export LIB_FILES       = $(PRELIX_BUILD)/lib/prelix__tt_025C_1v80.lib $(ADDITIONAL_LIBS)
export GDS_FILES       = $(foreach cell,$(PRELIX_CELLS),$(PRELIX_BUILD)/gds/$(cell).gds) $(ADDITIONAL_GDS)

# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------

export TIEHI_CELL_AND_PORT    = prelix__conb_1 HI
export TIELO_CELL_AND_PORT    = prelix__conb_1 LO
export MIN_BUF_CELL_AND_PORTS = prelix__buf_2 A X
export ABC_DRIVER_CELL        = prelix__buf_2
export ABC_LOAD_IN_FF         = 5
export ADDER_MAP_FILE        ?=
export DONT_USE_CELLS        ?=
export MATCH_CELL_FOOTPRINT   = 1

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

export PLACE_SITE    = prelix_core
export IO_PLACER_H  ?= met3
export IO_PLACER_V  ?= met2
export PDN_TCL      ?= $(PLATFORM_DIR)/pdn.tcl
export TAP_CELL_NAME = prelix__tap_1
export TAPCELL_TCL  ?= $(PLATFORM_DIR)/tapcell.tcl

# ------------------------------------------------------------------------------
# Place and route
# ------------------------------------------------------------------------------

export PLACE_DENSITY         ?= 0.60
export MIN_ROUTING_LAYER     ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
export MAX_ROUTING_LAYER     ?= met5
export FASTROUTE_TCL         ?= $(PLATFORM_DIR)/fastroute.tcl
export FILL_CELLS            ?= prelix__fill_1

# ------------------------------------------------------------------------------
# Streaming
# ------------------------------------------------------------------------------

export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/prelix.lyt

# ------------------------------------------------------------------------------
# Power analysis
# ------------------------------------------------------------------------------

export PWR_NETS_VOLTAGES ?= VPWR 1.8
export GND_NETS_VOLTAGES ?= VGND 0.0
export IR_DROP_LAYER     ?= met1
