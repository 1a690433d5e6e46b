# OpenROAD-flow-scripts platform for the olhv 3.3 V row cells on IHP SG13G2.
# The kit's files are read where they lie; our views come from the project.
export PROCESS = ihp-sg13g2
export OLHV_ROOT ?= $(abspath $(PLATFORM_DIR)/../..)
export OLHV_KIT = $(PDK_ROOT)/ihp-sg13g2

ifeq ($(wildcard $(OLHV_KIT)/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef),)
  $(error the kit ihp-sg13g2 is not under PDK_ROOT ($(PDK_ROOT)))
endif

# TAP pitch from the template and the TAP's LEF, unless make block passes it;
# tapcell.tcl stops if it is still empty when the taps are placed
ifeq ($(origin OLHV_TAP_PITCH),undefined)
  OLHV_TAP_PITCH := $(shell cd $(OLHV_ROOT) && .venv/bin/python -m olhvsynth.block.tap_pitch lef/TAP.lef 2>/dev/null)
endif
export OLHV_TAP_PITCH

# Views
export TECH_LEF = $(OLHV_KIT)/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
export SC_LEF = $(OLHV_ROOT)/lef/olhv_site.lef
export ADDITIONAL_LEFS = $(filter-out $(SC_LEF),$(wildcard $(OLHV_ROOT)/lef/*.lef))

export TYP_LIB_FILES = $(OLHV_ROOT)/lib/olhv_tt_3p3V_25C.lib
export SLOW_LIB_FILES = $(OLHV_ROOT)/lib/olhv_ss_3p0V_125C.lib
export FAST_LIB_FILES = $(OLHV_ROOT)/lib/olhv_ff_3p6V_m40C.lib
export LIB_FILES = $(TYP_LIB_FILES)
export GDS_FILES = $(wildcard $(OLHV_ROOT)/build/gds/*.gds)

# Physical-only cells; a design's own settings of the variables set with ?= or += below are kept
export TAP_CELL_NAME = TAP
export FILL_CELLS ?= FILL4 FILL1
export DONT_USE_CELLS += TAP FILL1 FILL4

# Buffer, clock tree and hold fixing
# BUF_X2 is the only buffer, so the resizer's hold buffers are BUF_X2 too, and the clock
# tree takes no INV_X1 pairs. The library has no tie cell yet, so there is no tie fanout to repair.
export MIN_BUF_CELL_AND_PORTS = BUF_X2 A Y
export CTS_BUF_LIST ?= BUF_X2
export CTS_LIB_NAME ?= olhv_tt_3p3V_25C
export SKIP_REPAIR_TIE_FANOUT = 1

# Floorplan
export PLACE_SITE = olhv_site
export MAKE_TRACKS ?= $(PLATFORM_DIR)/make_tracks.tcl
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export IO_PLACER_V ?= Metal2
export IO_PLACER_H ?= Metal3

# Place and route
export PLACE_DENSITY ?= 0.60
export MIN_ROUTING_LAYER ?= Metal2
export MAX_ROUTING_LAYER ?= Metal4
export ROUTING_LAYER_ADJUSTMENT ?= 0.05
export RCX_RULES = $(OLHV_KIT)/libs.tech/librelane/openrcx/IHP_rcx_patterns.rules

# Stream out
export KLAYOUT_TECH_FILE = $(OLHV_KIT)/libs.tech/klayout/tech/sg13g2.lyt
export GDS_LAYER_MAP = $(OLHV_KIT)/libs.tech/klayout/tech/sg13g2.map
export KLAYOUT_DRC_FILE =
export KLAYOUT_LVS_FILE =

export PWR_NETS_VOLTAGES = VDD 3.3
export GND_NETS_VOLTAGES = VSS 0.0
export IR_DROP_LAYER = Metal1
