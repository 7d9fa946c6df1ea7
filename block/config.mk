# ------------------------------------------------------------------------------
# config.mk     Release-1 block: a 4-bit magnitude comparator
# ------------------------------------------------------------------------------

ifeq ($(origin PRELIX_ROOT),undefined)
PRELIX_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
endif
export PRELIX_ROOT

export DESIGN_NAME     = prelix_block
export DESIGN_NICKNAME = prelix_block
export PLATFORM        = prelix
export PLATFORM_DIR    = $(PRELIX_ROOT)/block/platform

# Structural netlist, used as written
export SYNTH_NETLIST_FILES = $(PRELIX_ROOT)/block/prelix_block.v
export SDC_FILE            = $(PRELIX_ROOT)/block/prelix_block.sdc
export PRE_FLOORPLAN_TCL   = $(PRELIX_ROOT)/block/keep.tcl

# Floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 4
export PLACE_DENSITY    = 0.60

# The netlist is kept as written: no port buffers, tie splitting or repair.
export DONT_BUFFER_PORTS      = 1
export SKIP_REPAIR_TIE_FANOUT = 1
export REMOVE_ABC_BUFFERS     = 0
export GPL_TIMING_DRIVEN      = 0
export SKIP_CTS_REPAIR_TIMING = 1
