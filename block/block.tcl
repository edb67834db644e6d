#!/usr/bin/env openroad
#==============================================================================
# block.tcl              omslope_block floorplan, placement and routing
#==============================================================================

set tech_lef  $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
set out_dir   build/block
set cells     {oms_bias oms_predrv oms_lsbuf_integrator oms_fill_1 oms_fill_4}

#------------------------------------------------------------------------------
# Geometry
#------------------------------------------------------------------------------

set site_w    0.48
set row_h     7.56
set margin_x  5.28
set margin_y  7.56   ;# core corner snaps to a whole row
set core_w    525.12
set rows      3
set die_w     [expr {$core_w + 2 * $margin_x}]
set die_h     [expr {$rows * $row_h + 2 * $margin_y}]

# row 0 D+ LSBUF, row 1 BIAS and PREDRV, row 2 D- LSBUF; PREDRV abuts BIAS
set bias_x    0.00

#------------------------------------------------------------------------------
# Design
#------------------------------------------------------------------------------

file mkdir $out_dir
read_lef $tech_lef
read_lef lef/oms_hv_site.lef
foreach cell $cells {
  read_lef lef/$cell.lef
}
read_verilog block/omslope_block.v
link_design omslope_block
source block/dont_touch.tcl

#------------------------------------------------------------------------------
# Floorplan
#------------------------------------------------------------------------------

initialize_floorplan \
  -die_area  [list 0 0 $die_w $die_h] \
  -core_area [list $margin_x $margin_y [expr {$margin_x + $core_w}] \
                [expr {$margin_y + $rows * $row_h}]] \
  -site      oms_hv_site

# Metal2 and Metal4 tracks sit on the pin stubs, half a site into a cell
set half_site [expr {fmod($margin_x + $site_w / 2, $site_w)}]
make_tracks Metal1 -x_offset $half_site -x_pitch $site_w -y_offset 0.21 -y_pitch 0.42
make_tracks Metal2 -x_offset $half_site -x_pitch $site_w -y_offset 0.21 -y_pitch 0.42
make_tracks Metal3 -x_offset $half_site -x_pitch $site_w -y_offset 0.21 -y_pitch 0.42
make_tracks Metal4 -x_offset $half_site -x_pitch $site_w -y_offset 0.21 -y_pitch 0.42
make_tracks Metal5 -x_offset $half_site -x_pitch $site_w -y_offset 0.21 -y_pitch 0.42
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0  -x_pitch 4.0  -y_offset 2.0  -y_pitch 4.0

#------------------------------------------------------------------------------
# Placement
#------------------------------------------------------------------------------

set block    [ord::get_db_block]
set dbu      [$block getDbUnitsPerMicron]
set bias_w   [expr {[[[ord::get_db] findMaster oms_bias] getWidth] / double($dbu)}]
set predrv_x [expr {$bias_x + $bias_w}]

proc place_fixed {name x y orient} {
  global block dbu margin_x margin_y row_h
  set inst [$block findInst $name]
  $inst setOrient $orient
  $inst setLocation [expr {round(($margin_x + $x) * $dbu)}] \
                    [expr {round(($margin_y + $y * $row_h) * $dbu)}]
  $inst setPlacementStatus FIRM
}

# rows alternate R0, MX, R0 from the bottom
place_fixed lsbuf_p  0.00      0 R0
place_fixed bias     $bias_x   1 MX
place_fixed predrv   $predrv_x 1 MX
place_fixed lsbuf_m  0.00      2 R0

filler_placement {oms_fill_4 oms_fill_1}
check_placement -verbose

#------------------------------------------------------------------------------
# Power
#------------------------------------------------------------------------------

foreach net {VDD VSS} type {POWER GROUND} {
  set db_net [$block findNet $net]
  $db_net setSpecial
  $db_net setSigType $type
}
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# Metal2 ring just outside the rows joins the Metal1 rails of every row
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE
add_pdn_ring    -grid grid -layers {Metal1 Metal2} -widths {1.0 1.0} \
                -spacings {0.6 0.6} -core_offsets {1.0 1.0}

# a double-height row has VSS on both edges and VDD on its centre line
add_pdn_stripe  -grid grid -layer Metal1 -width 0.44 -pitch $row_h -offset 0 \
                -nets VSS -extend_to_core_ring
add_pdn_stripe  -grid grid -layer Metal1 -width 0.44 -pitch $row_h \
                -offset [expr {$row_h / 2}] -nets VDD -extend_to_core_ring
add_pdn_connect -grid grid -layers {Metal1 Metal2}
pdngen

#------------------------------------------------------------------------------
# Output stage feed
#------------------------------------------------------------------------------

# The LSBUF's output stage draws its current from Metal4 buses, which its
# Metal1 rails cannot feed. Metal5 straps lie on every bus with Via4 arrays
# along it, and TopMetal1 straps cross all rows over the buses, land on the
# Metal5 straps of their net through TopVia1 arrays, feed the ring through
# via stacks, and are the block's supply pins.
set tm1_width    5.00      ;# TopMetal1 strap, along x
set tm1_count    4         ;# TopMetal1 straps of each net
set bus_height   1.00      ;# least height of a Metal4 bus in the LSBUF LEF

set tech [[ord::get_db] getTech]

proc dbu_of {value} {
  global dbu
  return [expr {round($value * $dbu)}]
}

# dbu on the 5 nm manufacturing grid, rounded down
proc grid_of {value} {
  return [expr {5 * int(floor([dbu_of $value] / 5.0))}]
}

# Generated via arrays with the cut size and pitch of the tech LEF's via
# rules. The box is the area both metals share, and xenc and yenc are the
# enclosures that its edges need; as many cuts as that leaves are drawn.
set cut_rules {
  Via1    {Metal1 Metal2    0.19 0.48 via1Array}
  Via2    {Metal2 Metal3    0.19 0.48 via2Array}
  Via3    {Metal3 Metal4    0.19 0.48 via3Array}
  Via4    {Metal4 Metal5    0.19 0.48 via4Array}
  TopVia1 {Metal5 TopMetal1 0.42 0.84 viaTop1Array}
}
set enclosure {
  Via1 0.05  Via2 0.05  Via3 0.05  Via4 0.05  TopVia1 0.10  TopMetal1 0.42
}

# 10 nm more than the enclosure leaves room for the grid snap below
proc cuts_in {length size pitch enc} {
  return [expr {int(floor(($length - 2 * ($enc + 0.01) - $size) / $pitch + 1e-9)) + 1}]
}

proc via_array {cut width height xenc yenc} {
  global block tech cut_rules
  lassign [dict get $cut_rules $cut] lower upper size pitch rule
  set cols [cuts_in $width  $size $pitch $xenc]
  set rows [cuts_in $height $size $pitch $yenc]
  if {$cols < 1 || $rows < 1} {
    error "no $cut cut fits in $width by $height um"
  }
  set w    [dbu_of $width]
  set h    [dbu_of $height]
  set name "${cut}_${rows}x${cols}_${w}_${h}"
  set via  [$block findVia $name]
  if {$via ne "NULL"} {
    return $via
  }

  # metal of the via stays inside the box and on the 5 nm grid, with its
  # centre up to 5 nm off the box's
  set cut_dbu   [dbu_of $size]
  set space_dbu [expr {[dbu_of $pitch] - $cut_dbu}]
  set x_enc     [expr {5 * (($w - $cols * $cut_dbu - ($cols - 1) * $space_dbu) / 2 / 5 - 1)}]
  set y_enc     [expr {5 * (($h - $rows * $cut_dbu - ($rows - 1) * $space_dbu) / 2 / 5 - 1)}]
  set via    [odb::dbVia_create $block $name]
  set params [odb::new_dbViaParams]
  $params setBottomLayer      [$tech findLayer $lower]
  $params setCutLayer         [$tech findLayer $cut]
  $params setTopLayer         [$tech findLayer $upper]
  $params setXCutSize         $cut_dbu
  $params setYCutSize         $cut_dbu
  $params setXCutSpacing      $space_dbu
  $params setYCutSpacing      $space_dbu
  $params setXBottomEnclosure $x_enc
  $params setYBottomEnclosure $y_enc
  $params setXTopEnclosure    $x_enc
  $params setYTopEnclosure    $y_enc
  $params setNumCutRows       $rows
  $params setNumCutCols       $cols
  $via setViaGenerateRule [$tech findViaGenerateRule $rule]
  $via setViaParams $params
  return $via
}

proc strap {net layer x1 y1 x2 y2} {
  global block tech
  set swire [lindex [[$block findNet $net] getSWires] 0]
  set dir   [expr {($x2 - $x1) >= ($y2 - $y1) ? $odb::dbSBox_HORIZONTAL : $odb::dbSBox_VERTICAL}]
  set width [dbu_of [expr {min($x2 - $x1, $y2 - $y1)}]]
  odb::dbSBox_create $swire [$tech findLayer $layer] \
    [dbu_of $x1] [dbu_of $y1] [dbu_of $x2] [dbu_of $y2] STRIPE $dir $width
}

proc cut_array {net cut x1 y1 x2 y2 xenc yenc} {
  global block
  set swire [lindex [[$block findNet $net] getSWires] 0]
  set via   [via_array $cut [expr {$x2 - $x1}] [expr {$y2 - $y1}] $xenc $yenc]
  odb::dbSBox_create $swire $via [grid_of [expr {($x1 + $x2) / 2}]] \
    [grid_of [expr {($y1 + $y2) / 2}]] STRIPE
}

# Metal4 buses of every LSBUF, in block um: net x1 y1 x2 y2
set buses {}
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getName] ne "oms_lsbuf_integrator"} {
    continue
  }
  set bbox   [$inst getBBox]
  set height [$master getHeight]
  set orient [$inst getOrient]
  if {$orient ni {R0 MX}} {
    error "[$inst getName] is placed $orient, not R0 or MX"
  }
  foreach net {VDD VSS} {
    foreach mpin [[$master findMTerm $net] getMPins] {
      foreach box [$mpin getGeometry] {
        if {[[$box getTechLayer] getName] ne "Metal4"} {
          continue
        }
        if {$orient eq "R0"} {
          set y1 [expr {[$bbox yMin] + [$box yMin]}]
          set y2 [expr {[$bbox yMin] + [$box yMax]}]
        } else {
          set y1 [expr {[$bbox yMin] + $height - [$box yMax]}]
          set y2 [expr {[$bbox yMin] + $height - [$box yMin]}]
        }
        set x1 [expr {([$bbox xMin] + [$box xMin]) / double($dbu)}]
        set x2 [expr {([$bbox xMin] + [$box xMax]) / double($dbu)}]
        set y1 [expr {$y1 / double($dbu)}]
        set y2 [expr {$y2 / double($dbu)}]
        if {$y2 - $y1 >= $bus_height} {
          lappend buses [list $net $x1 $y1 $x2 $y2]
        }
      }
    }
  }
}
if {[llength $buses] == 0} {
  error "no LSBUF Metal4 bus found"
}

# Metal5 straps and Via4 arrays on every bus
foreach bus $buses {
  lassign $bus net x1 y1 x2 y2
  strap $net Metal5 $x1 $y1 $x2 $y2
  set enc [dict get $enclosure Via4]
  cut_array $net Via4 $x1 $y1 $x2 $y2 $enc $enc
}

# TopMetal1 straps spread evenly over the buses' common x span, the nets
# interleaved so that each net's straps are evenly spaced too
set span_x1 [tcl::mathfunc::max {*}[lmap bus $buses {lindex $bus 1}]]
set span_x2 [tcl::mathfunc::min {*}[lmap bus $buses {lindex $bus 3}]]
set span    [expr {$span_x2 - $span_x1}]
set straps  {}
for {set k 0} {$k < $tm1_count} {incr k} {
  foreach net {VSS VDD} phase {0.25 0.75} {
    set xc [expr {round(($span_x1 + ($k + $phase) * $span / $tm1_count) * 100) / 100.0}]
    lappend straps [list $net [expr {$xc - $tm1_width / 2}] [expr {$xc + $tm1_width / 2}]]
  }
}

# Metal1 ring segments, those that run along x outside the rows: net y1 y2
set core_y1 $margin_y
set core_y2 [expr {$margin_y + $rows * $row_h}]
set ring_rows {}
foreach net {VDD VSS} {
  foreach swire [[$block findNet $net] getSWires] {
    foreach sbox [$swire getWires] {
      if {[$sbox isVia] || [[$sbox getTechLayer] getName] ne "Metal1"} {
        continue
      }
      set y1 [expr {[$sbox yMin] / double($dbu)}]
      set y2 [expr {[$sbox yMax] / double($dbu)}]
      if {$y2 <= $core_y1 || $y1 >= $core_y2} {
        lappend ring_rows [list $net $y1 $y2]
      }
    }
  }
}
if {[llength $ring_rows] != 4} {
  error "expected four Metal1 ring segments along x, found [llength $ring_rows]"
}

foreach net {VDD VSS} type {POWER GROUND} {
  [$block findBTerm $net] setSigType $type
  set supply_pin($net) [odb::dbBPin_create [$block findBTerm $net]]
  $supply_pin($net) setPlacementStatus FIRM
}
foreach item $straps {
  lassign $item net x1 x2
  strap $net TopMetal1 $x1 0 $x2 $die_h

  # TopVia1 arrays on the Metal5 straps of the strap's net
  foreach bus $buses {
    lassign $bus bus_net bx1 y1 bx2 y2
    if {$bus_net eq $net} {
      cut_array $net TopVia1 $x1 $y1 $x2 $y2 \
        [dict get $enclosure TopMetal1] [dict get $enclosure TopVia1]
    }
  }

  # stacks from TopMetal1 down to the ring, one pad of each metal
  foreach row $ring_rows {
    lassign $row ring_net y1 y2
    if {$ring_net ne $net} {
      continue
    }
    foreach metal {Metal2 Metal3 Metal4 Metal5} {
      strap $net $metal $x1 $y1 $x2 $y2
    }
    foreach cut {Via1 Via2 Via3 Via4} {
      set enc [dict get $enclosure $cut]
      cut_array $net $cut $x1 $y1 $x2 $y2 $enc $enc
    }
    cut_array $net TopVia1 $x1 $y1 $x2 $y2 \
      [dict get $enclosure TopMetal1] [dict get $enclosure TopVia1]
  }

  # the strap is a shape of its net's pin
  odb::dbBox_create $supply_pin($net) [$tech findLayer TopMetal1] \
    [dbu_of $x1] 0 [dbu_of $x2] [dbu_of $die_h]
}

#------------------------------------------------------------------------------
# Signal pins
#------------------------------------------------------------------------------

set right_x   $die_w
proc pin_at {name x y size} {
  global margin_y
  place_pin -pin_name $name -layer Metal3 \
    -location [list $x [expr {$margin_y + $y}]] -pin_size $size
}

# Heights count from the bottom of row 0. The pad pins reach from the die
# edge over the LSBUF's Metal3 PAD exit bar, 6.36 um high at its right edge,
# so DP and DM leave the block on that width with no routed wire.
set pad_pin   {6.42 6.36}
pin_at DP        [expr {$right_x - 3.21}]  3.78 $pad_pin
pin_at DM        [expr {$right_x - 3.21}] 18.90 $pad_pin
pin_at DAT_P     [expr {$right_x - 0.4}]  9.45 {0.8 0.2}
pin_at DAT_M     [expr {$right_x - 0.4}] 10.71 {0.8 0.2}
pin_at OE_N      [expr {$right_x - 0.4}] 11.97 {0.8 0.2}
pin_at BIAS_EN_N 0.4                      13.65 {0.8 0.2}

#------------------------------------------------------------------------------
# Routing
#------------------------------------------------------------------------------

set_routing_layers -signal Metal2-Metal4
global_route -verbose
detailed_route -droute_end_iter 64 -verbose 1

#------------------------------------------------------------------------------
# Output
#------------------------------------------------------------------------------

write_db  $out_dir/omslope_block.odb
write_def $out_dir/omslope_block.def
