# ============================================================================
# keep.tcl            keep every instance and net of the block
# ============================================================================

# The replica bias has no signal pin, so the floorplan's dead-logic pass
# would remove it, and a pair must never be buffered or resized. A kept
# instance is skipped by later global connections, so the supply and bias
# pins are connected first.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
add_global_connection -net {VBN} -pin_pattern {^VBN$} -power
global_connect

set_dont_touch [get_cells *]
foreach net [[ord::get_db_block] getNets] {
  if { [$net getSigType] == "SIGNAL" } {
    $net setDoNotTouch true
  }
}
