#==============================================================================
# power_sta.tcl          report_power of one transmitter
#==============================================================================

# tests/test_power.py sets the paths, the load, the input slew, the density
# of the data inputs and the duty of every input before it sources this script

read_liberty $liberty
read_verilog $netlist
link_design  omslope_block
set_cmd_units -time ns -capacitance pF

#------------------------------------------------------------------------------
# Loads and input edges
#------------------------------------------------------------------------------

set_load             $load_pf [get_ports {DP DM}]
set_input_transition $slew_ns [get_ports {DAT_P DAT_M OE_N BIAS_EN_N}]

#------------------------------------------------------------------------------
# Activity
#------------------------------------------------------------------------------

# Every root pin is held unless it is named below. The BIAS outputs have no
# function, so OpenSTA counts them as roots and would give them the default
# input activity.
set_power_activity -input -density 0 -duty 0

# DAT_P and DAT_M toggle at density_ns, while OE_N and BIAS_EN_N are held.
# A duty of 0 or 1 puts every input at one level for the leakage tables.
set_power_activity -input_ports {DAT_P}     -density $density_ns -duty $duty_dat_p
set_power_activity -input_ports {DAT_M}     -density $density_ns -duty $duty_dat_m
set_power_activity -input_ports {OE_N}      -density 0           -duty $duty_oe_n
set_power_activity -input_ports {BIAS_EN_N} -density 0           -duty $duty_bias

#------------------------------------------------------------------------------
# Report
#------------------------------------------------------------------------------

puts "report_power begin"
report_power -instances [get_cells *] -digits 6
puts "report_power end"
