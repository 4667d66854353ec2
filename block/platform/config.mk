# ============================================================================
# config.mk           OpenROAD flow platform of the ipcalm library
# ============================================================================

# The build assembles this platform under build/block/platform, beside the
# kit's technology LEF, the library's views and the project's scripts.

export PROCESS = ihp-sg13g2

# ----------------------------------------------------------------------------
# Technology and library
# ----------------------------------------------------------------------------

export TECH_LEF        = $(PLATFORM_DIR)/lef/sg13g2_tech.lef
export SC_LEF          = $(PLATFORM_DIR)/lef/ipcalm_site.lef
export ADDITIONAL_LEFS = $(sort $(filter-out %/ipcalm_site.lef,$(wildcard $(PLATFORM_DIR)/lef/ipcalm_*.lef)))
export LIB_FILES       = $(PLATFORM_DIR)/lib/ipcalm_typ_1p20V_25C.lib
export GDS_FILES       = $(sort $(wildcard $(PLATFORM_DIR)/gds/*.gds))

# A differential pair must never be buffered or resized, so no cell is
# offered to the resizer.
export DONT_USE_CELLS  = ipcalm_*
export FILL_CELLS      = ipcalm_fill_4 ipcalm_fill_2 ipcalm_fill_1

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

export PLACE_SITE  = ipcalm_site
export MAKE_TRACKS = $(PLATFORM_DIR)/make_tracks.tcl
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl
export PDN_TCL     = $(PLATFORM_DIR)/pdn.tcl

export IO_PLACER_V = Metal2
export IO_PLACER_H = Metal3

# ----------------------------------------------------------------------------
# Placement and routing
# ----------------------------------------------------------------------------

export PLACE_DENSITY     ?= 0.70
export MIN_ROUTING_LAYER  = Metal2
export MAX_ROUTING_LAYER  = Metal5
export FASTROUTE_TCL      = $(PLATFORM_DIR)/fastroute.tcl

# ----------------------------------------------------------------------------
# Kit files used as they are
# ----------------------------------------------------------------------------

export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sg13g2.lyt
export RCX_RULES         = $(PLATFORM_DIR)/rcx_patterns.rules
export PWR_NETS_VOLTAGES = VDD 1.2
export GND_NETS_VOLTAGES = VSS 0.0
export IR_DROP_LAYER     = Metal1
