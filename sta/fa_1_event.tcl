# power of one fa_1 instance while A alone switches, read by zapcorn event
# EVENT_LIBERTY names the Liberty file, and EVENT_SIDE is mean (B and CIN at duty 0.5) or the held
# levels of B and CIN, such as 10. Every line that zapcorn reads starts with "event".

set liberty $::env(EVENT_LIBERTY)
set side "mean"
if { [info exists ::env(EVENT_SIDE)] } {
  set side $::env(EVENT_SIDE)
}

# off the table grid and inside it, so the figure includes OpenSTA's interpolation
set slew 0.2
set sum_load 0.01
set cout_load 0.005
set density 0.1

set here [file dirname [file normalize [info script]]]
read_liberty $liberty
if { [get_lib_cells -quiet */sky130_fd_sc_hd__fa_1] == {} } {
  error "$liberty has no sky130_fd_sc_hd__fa_1"
}
read_verilog [file join $here fa_1_event.v]
link_design fa_1_event

set_input_transition $slew [get_ports {a b cin}]
set_load $sum_load [get_ports sum]
set_load $cout_load [get_ports cout]

# density is per library time unit. B and CIN never switch, and their duty sets the side state,
# because set_case_analysis does not hold a pin for power in OpenSTA 3.1.0: the pin keeps the
# default input density, or the duty set for it, and COUT keeps half the density of A.
set_power_activity -input_ports a -density $density -duty 0.5
switch -regexp -- $side {
  {^mean$} {
    set_power_activity -input_ports {b cin} -density 0 -duty 0.5
  }
  {^[01][01]$} {
    set_power_activity -input_ports b -density 0 -duty [string index $side 0]
    set_power_activity -input_ports cin -density 0 -duty [string index $side 1]
  }
  default {
    error "EVENT_SIDE is $side, not mean or two of 0 and 1 (B, CIN)"
  }
}

puts "event side $side"
puts "event slew_ns $slew"
puts "event load_pf SUM $sum_load"
puts "event load_pf COUT $cout_load"
foreach pin {SUM COUT} {
  puts "event pin_capacitance_pf $pin [get_property [get_lib_pins */sky130_fd_sc_hd__fa_1/$pin] capacitance]"
}
foreach pin {A B CIN SUM COUT} {
  # density per second, duty, origin
  puts "event activity $pin [get_property [get_pins adder/$pin] activity]"
}
report_power -instances adder -digits 8
