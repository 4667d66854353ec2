# ============================================================================
# pdn.tcl             power grid of the ipcalm block
# ============================================================================

# pdngen draws the Metal1 follow-pins. It connects only layers that cross
# and puts a 2 x 2 Via1 array on a 1.20 um strap, so the straps over the tap
# columns, their cut arrays, TopMetal1 and TopMetal2, the VBN straps and the
# block's supply pins are drawn by straps.tcl.

add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
add_global_connection -net {VBN} -pin_pattern {^VBN$} -power
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS} -secondary_power {VBN}

define_pdn_grid -name {grid} -voltage_domains {CORE}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {1.00} -followpins -nets {VDD VSS}
pdngen

source [file join [file dirname [info script]] straps.tcl]
