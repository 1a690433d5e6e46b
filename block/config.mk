# olhv_block on the olhv platform: a structural netlist of the library's cells
export OLHV_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = olhv_block
export PLATFORM = olhv
export PLATFORM_DIR = $(OLHV_ROOT)/platform/olhv

# the netlist is placed as written, so synthesis is skipped
export SYNTH_NETLIST_FILES = $(OLHV_ROOT)/block/olhv_block.v
export SDC_FILE = $(OLHV_ROOT)/block/olhv_block.sdc

export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.60

# keep the cells and their pin connections as written
export DONT_BUFFER_PORTS = 1
export SKIP_PIN_SWAP = 1
export SKIP_GATE_CLONING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_CTS_REPAIR_TIMING = 1
export GPL_TIMING_DRIVEN = 0

export OR_SEED = 1
