#==============================================================================
# repair_block.tcl       repair_design on the routed block, kept nets or not
#==============================================================================

set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

read_db      $::env(OMS_ODB)
read_lef     -library $kit/lef/sg13g2_stdcell.lef
read_liberty $kit/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_liberty $::env(OMS_LIB)
# built: the nets as block/block.tcl left them; bare: none kept; kept: only
# those of block/dont_touch.tcl
switch $::env(OMS_KEEP) {
  built {}
  bare  { unset_dont_touch [get_nets *] }
  kept  { unset_dont_touch [get_nets *]; source block/dont_touch.tcl }
  default { error "OMS_KEEP must be built, bare or kept" }
}

set_wire_rc -signal -layer Metal2
set_wire_rc -clock  -layer Metal2
estimate_parasitics -placement
repair_design -max_wire_length 60

# every buffer with the nets on its pins
foreach inst [get_cells *] {
  if {[string match sg13g2_buf* [get_property $inst ref_name]]} {
    set nets {}
    foreach pin [get_pins -of_objects $inst] {
      lappend nets [get_full_name [get_nets -of_objects $pin]]
    }
    puts "buffer [get_full_name $inst] $nets"
  }
}
puts "instances [llength [get_cells *]]"
