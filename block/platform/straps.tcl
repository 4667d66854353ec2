# ============================================================================
# straps.tcl          tap column straps, cut stacks and VBN
# ============================================================================

# ----------------------------------------------------------------------------
# Column geometry (um, x from a tap's left edge)
# ----------------------------------------------------------------------------

set column_pitch  24.96
set row_height    7.56
set rail_width    1.00
set strap_width   1.20
set strap_left    {VDD 0.24 VSS 2.40}
set vbn_left      1.68
set vbn_width     0.48
set vbn_end       0.105
set bias_offset   0.84
set tap_centre    1.92
set top_width     2.84
set refeed_rows   6
set refeed_width  2.00
set refeed_space  2.00

# Via1 to Via4 arrays of 2 x 3 cuts: columns at V1.b, rows 0.32 um apart so
# that no cut has three neighbours within 0.311 um
set cut_columns   {-0.41 0.00 0.41}
set cut_rows      {-0.255 0.255}

# TopMetal1 and every TopVia1 and TopVia2 with its pads stay inside the
# tap. A TopVia1 pair stands 0.67 um from the tap's centre towards its strap,
# on a Metal5 pad that reaches the strap.
set top_cut_offset {VDD -0.67 VSS 0.67}
set top_cut_rows  {-0.42 0.42}
set top_cut_pad5  0.31
set pad5_height   1.46
set top_pad       0.75

# ----------------------------------------------------------------------------
# Database helpers
# ----------------------------------------------------------------------------

set block [ord::get_db_block]
set tech  [ord::get_db_tech]
set dbu   [$tech getDbUnitsPerMicron]

proc dbu {value} {
  global dbu
  return [expr {round($value * $dbu)}]
}

proc layer {name} {
  global tech
  set layer [$tech findLayer $name]
  if { $layer == "NULL" } {
    utl::error FLW 9101 "straps: layer $name is not in the technology"
  }
  return $layer
}

proc tech_via {name} {
  global tech
  set via [$tech findVia $name]
  if { $via == "NULL" } {
    utl::error FLW 9102 "straps: via $name is not in the technology"
  }
  return $via
}

proc supply_wire {net_name} {
  global block
  set net [$block findNet $net_name]
  if { $net == "NULL" } {
    utl::error FLW 9103 "straps: net $net_name does not exist"
  }
  $net setSpecial
  return [odb::dbSWire_create $net ROUTED]
}

proc rect {wire layer_name x0 y0 x1 y1} {
  odb::dbSBox_create $wire [layer $layer_name] [dbu $x0] [dbu $y0] [dbu $x1] [dbu $y1] STRIPE
}

proc cut {wire via_name x y} {
  odb::dbSBox_create $wire [tech_via $via_name] [dbu $x] [dbu $y] STRIPE
}

# ----------------------------------------------------------------------------
# Rows, rails and columns
# ----------------------------------------------------------------------------

set rows [$block getRows]
if { [llength $rows] < 2 } {
  utl::error FLW 9104 "straps: the block needs at least two rows"
}
set core    [$block getCoreArea]
set core_x0 [expr {double([$core xMin]) / $dbu}]
set core_x1 [expr {double([$core xMax]) / $dbu}]
set core_y0 [expr {double([$core yMin]) / $dbu}]
set row_count [llength $rows]

# Rows alternate R0 and MX from the bottom, so rail k is VSS for even k and
# VDD for odd k, and each row's bias rail lies 0.84 um from its VSS rail.
set rails {}
for {set k 0} {$k <= $row_count} {incr k} {
  lappend rails [list [expr {$k % 2 ? "VDD" : "VSS"}] [expr {$core_y0 + $k * $row_height}]]
}
set bias_rails {}
set row_index 0
foreach row $rows {
  set row_y [expr {double([lindex [$row getOrigin] 1]) / $dbu}]
  if { [$row getOrient] == "R0" } {
    lappend bias_rails [expr {$row_y + $bias_offset}]
  } else {
    lappend bias_rails [expr {$row_y + $row_height - $bias_offset}]
  }
  incr row_index
}

set columns {}
foreach inst [$block getInsts] {
  if { [[$inst getMaster] getType] == "CORE_WELLTAP" } {
    lassign [$inst getLocation] x y
    set x [expr {double($x) / $dbu}]
    if { [lsearch -real $columns $x] < 0 } { lappend columns $x }
  }
}
set columns [lsort -real $columns]
if { [llength $columns] < 2 } {
  utl::error FLW 9105 "straps: the block needs at least two tap columns"
}

set y_bottom [expr {$core_y0 - $rail_width / 2}]
set y_top    [expr {$core_y0 + $row_count * $row_height + $rail_width / 2}]

# ----------------------------------------------------------------------------
# VDD and VSS straps with their cut stacks
# ----------------------------------------------------------------------------

set wires [dict create VDD [supply_wire VDD] VSS [supply_wire VSS] VBN [supply_wire VBN]]
set top_stripes {}

set column_index 0
foreach column_x $columns {
  set top_net [expr {$column_index % 2 ? "VSS" : "VDD"}]

  foreach {net left} $strap_left {
    set wire [dict get $wires $net]
    set x0 [expr {$column_x + $left}]
    set x1 [expr {$x0 + $strap_width}]
    set xc [expr {($x0 + $x1) / 2}]
    rect $wire Metal2 $x0 $y_bottom $x1 $y_top
    rect $wire Metal4 $x0 $y_bottom $x1 $y_top

    foreach rail $rails {
      lassign $rail rail_net rail_y
      if { $rail_net != $net } continue
      rect $wire Metal3 $x0 [expr {$rail_y - $rail_width / 2}] $x1 [expr {$rail_y + $rail_width / 2}]
      foreach dx $cut_columns {
        foreach dy $cut_rows {
          cut $wire Via1_XX [expr {$xc + $dx}] [expr {$rail_y + $dy}]
          cut $wire Via2_XX [expr {$xc + $dx}] [expr {$rail_y + $dy}]
          cut $wire Via3_XX [expr {$xc + $dx}] [expr {$rail_y + $dy}]
        }
      }

      if { $net == $top_net } {
        set top_x [expr {$column_x + $tap_centre + [dict get $top_cut_offset $net]}]
        set pad0 [expr {min($x0, $top_x - $top_cut_pad5)}]
        set pad1 [expr {max($x1, $top_x + $top_cut_pad5)}]
        rect $wire Metal5 $pad0 [expr {$rail_y - $pad5_height / 2}] $pad1 [expr {$rail_y + $pad5_height / 2}]
        foreach dx $cut_columns {
          foreach dy $cut_rows {
            cut $wire Via4_XX [expr {$xc + $dx}] [expr {$rail_y + $dy}]
          }
        }
        foreach dy $top_cut_rows {
          cut $wire TopVia1EWNS $top_x [expr {$rail_y + $dy}]
        }
      }
    }

    if { $net == $top_net } {
      set top_centre [expr {$column_x + $tap_centre}]
      set t0 [expr {$top_centre - $top_width / 2}]
      set t1 [expr {$top_centre + $top_width / 2}]
      set top_end [expr {[lindex $top_cut_rows end] + $top_pad}]
      rect $wire TopMetal1 $t0 [expr {$core_y0 - $top_end}] $t1 \
        [expr {$core_y0 + $row_count * $row_height + $top_end}]
      lappend top_stripes [list $net $t0 $t1 $top_centre]
    }
  }
  incr column_index
}

# ----------------------------------------------------------------------------
# TopMetal2 re-feed stripes
# ----------------------------------------------------------------------------

# A VDD and a VSS stripe cross every column in each group of six rows.
if { $row_count > $refeed_rows } {
  for {set first 0} {$first < $row_count} {incr first $refeed_rows} {
    set last [expr {min($first + $refeed_rows, $row_count)}]
    set middle [expr {$core_y0 + ($first + $last) * $row_height / 2}]
    set stripes [dict create \
      VDD [expr {$middle - $refeed_space / 2 - $refeed_width}] \
      VSS [expr {$middle + $refeed_space / 2}]]
    dict for {net y0} $stripes {
      set wire [dict get $wires $net]
      set y1 [expr {$y0 + $refeed_width}]
      rect $wire TopMetal2 $core_x0 $y0 $core_x1 $y1
      foreach stripe $top_stripes {
        lassign $stripe stripe_net t0 t1 xc
        if { $stripe_net == $net } {
          cut $wire TopVia2EWNS $xc [expr {($y0 + $y1) / 2}]
        }
      }
    }
  }
}

# ----------------------------------------------------------------------------
# VBN straps
# ----------------------------------------------------------------------------

# VBN carries no DC current. Its strap stands between the VDD and VSS straps
# of every column with one Via1 on every row's bias rail, because pdngen
# draws nothing for a net whose only shapes are cell pins.
set vbn_wire   [dict get $wires VBN]
set vbn_bottom [expr {[tcl::mathfunc::min {*}$bias_rails] - $vbn_end}]
set vbn_top    [expr {[tcl::mathfunc::max {*}$bias_rails] + $vbn_end}]
foreach column_x $columns {
  set x0 [expr {$column_x + $vbn_left}]
  set xc [expr {$x0 + $vbn_width / 2}]
  rect $vbn_wire Metal2 $x0 $vbn_bottom [expr {$x0 + $vbn_width}] $vbn_top
  foreach bias_y $bias_rails {
    cut $vbn_wire Via1_XX $xc $bias_y
  }
}

# ----------------------------------------------------------------------------
# Supply pins on TopMetal1
# ----------------------------------------------------------------------------

foreach net_name {VDD VSS} {
  set net [$block findNet $net_name]
  set bterm [$block findBTerm $net_name]
  if { $bterm == "NULL" } {
    set bterm [odb::dbBTerm_create $net $net_name]
  }
  $bterm setSigType [$net getSigType]
  $bterm setIoType INOUT
  $bterm setSpecial
  foreach stripe $top_stripes {
    lassign $stripe stripe_net t0 t1 xc
    if { $stripe_net != $net_name } continue
    set pin [odb::dbBPin_create $bterm]
    $pin setPlacementStatus FIRM
    odb::dbBox_create $pin [layer TopMetal1] [dbu $t0] [dbu $y_bottom] [dbu $t1] [dbu $y_top]
  }
}

utl::info FLW 9106 "straps: [llength $columns] columns, $row_count rows, [llength $top_stripes] TopMetal1 stripes"
