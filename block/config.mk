# ============================================================================
# config.mk           OpenROAD flow design of the ipcalm routed block
# ============================================================================

export DESIGN_NAME     = ipcalm_block
export DESIGN_NICKNAME = ipcalm_block
export PLATFORM        = ipcalm

export SYNTH_NETLIST_FILES = $(BLOCK_DIR)/ipcalm_block.v
export SDC_FILE            = $(BLOCK_DIR)/ipcalm_block.sdc
export PRE_FLOORPLAN_TCL   = $(BLOCK_DIR)/keep.tcl

# Eight rows of 112 sites (three tap columns) from the core origin, which
# sits on the Metal1 and Metal2 track grids.
export DIE_AREA  = 0 0 63.36 75.60
export CORE_AREA = 4.80 7.56 58.56 68.04

# The cells' pairs must not be buffered, resized or cloned, and no timing
# drives placement.
export SKIP_REPAIR_TIE_FANOUT  = 1
export SKIP_CTS_REPAIR_TIMING  = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_GATE_CLONING       = 1
export SKIP_PIN_SWAP           = 1
export GPL_TIMING_DRIVEN       = 0
export GPL_ROUTABILITY_DRIVEN  = 0
export REMOVE_ABC_BUFFERS      = 1
export DONT_BUFFER_PORTS       = 1
