export DESIGN_NAME = sleep_chain
export DESIGN_NICKNAME = sleep_chain
export PLATFORM = ihp-sg13g2
export PLATFORM_DIR = $(BLOCK_ROOT)/build/platform/ssvbb

# netlist from block/chain.py, taken as written
export SYNTH_NETLIST_FILES = $(BLOCK_ROOT)/build/block/sleep_chain.v
export SDC_FILE = $(BLOCK_ROOT)/block/sleep_chain.sdc

# core of 208 sites by 13 rows, its corner on a multiple of both track pitches
export DIE_AREA = 0 0 140.16 143.64
export CORE_AREA = 20.16 22.68 120 120.96

# no TIELO, TIEHI, buffer or antenna diode in the library yet
export SKIP_REPAIR_TIE_FANOUT = 1
export DONT_BUFFER_PORTS = 1
export REMOVE_ABC_BUFFERS = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_ANTENNA_REPAIR = 1
export PRE_RESIZE_TCL = $(BLOCK_ROOT)/block/no_buffers.tcl
export PRE_CTS_TCL = $(BLOCK_ROOT)/block/no_clock.tcl

# after the power grid, so that global_connect has reached every cell first
export POST_PDN_TCL = $(BLOCK_ROOT)/block/sleep_pins.tcl

export OR_SEED = 1
export GPL_TIMING_DRIVEN = 0
