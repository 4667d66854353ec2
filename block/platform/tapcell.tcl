# ============================================================================
# tapcell.tcl         tap columns at both row ends and every 52 sites
# ============================================================================

# OpenROAD's tapcell staggers inner rows and leaves the start of a row
# without a tie, so the taps are placed here directly. Every row must be
# 52 k + 8 sites wide, so that the last column is the row's end tap and all
# columns line up for the power straps.

set tap_master_name ipcalm_tap_1
set tap_sites       8
set column_sites    52

set block  [ord::get_db_block]
set master [[ord::get_db] findMaster $tap_master_name]
if { $master == "NULL" } {
  utl::error FLW 9001 "tapcell: master $tap_master_name is not in the library"
}

set row_index 0
foreach row [$block getRows] {
  set count [$row getSiteCount]
  if { $count < $tap_sites || ($count - $tap_sites) % $column_sites != 0 } {
    utl::error FLW 9002 "tapcell: row [$row getName] has $count sites, not 52 k + 8"
  }
  set site_width [[$row getSite] getWidth]
  lassign [$row getOrigin] row_x row_y

  set column 0
  for {set site 0} {$site + $tap_sites <= $count} {incr site $column_sites} {
    set inst [odb::dbInst_create $block $master "TAP_${row_index}_${column}"]
    $inst setOrient [$row getOrient]
    $inst setLocation [expr {$row_x + $site * $site_width}] $row_y
    $inst setPlacementStatus FIRM
    incr column
  }
  incr row_index
}

utl::info FLW 9003 "tapcell: placed [llength [lsearch -all -glob [lmap i [$block getInsts] {[$i getMaster] getName}] $tap_master_name]] taps in $row_index rows"
