# A to Z delay of one ebufn_2 driving an output port, read by zapcorn zload
# ZLOAD_LIBERTY names the Liberty file. zapcorn reads the lines that start with "zload" and the
# report_dcalc that follows each "zload load_pf" line.

set liberty $::env(ZLOAD_LIBERTY)

# the light load sits where the delay grows fastest with load, the heavy one well above it
set slew 0.1
set loads {0.002 0.02}

set here [file dirname [file normalize [info script]]]
read_liberty $liberty
if { [get_lib_cells -quiet */sky130_fd_sc_hd__ebufn_2] == {} } {
  error "$liberty has no sky130_fd_sc_hd__ebufn_2"
}
read_verilog [file join $here ebufn_2_load.v]
link_design ebufn_2_load

set_input_transition $slew [get_ports {a te_b}]
set_case_analysis 0 [get_ports te_b]

puts "zload slew_ns $slew"
foreach load $loads {
  # OpenSTA adds the capacitance of buffer/Z to the port load
  set_load $load [get_ports z]
  puts "zload load_pf $load"
  report_dcalc -from buffer/A -to buffer/Z -digits 6
}
