# parameters from buoytrip.characterize.caseanalysis
set liberty $::env(CASE_LIBERTY)
set netlist $::env(CASE_NETLIST)
set top $::env(CASE_TOP)
set instance $::env(CASE_INSTANCE)
set from_port $::env(CASE_FROM)
set to_port $::env(CASE_TO)
set slew $::env(CASE_SLEW)
set load $::env(CASE_LOAD)
set held $::env(CASE_HOLD)

read_liberty $liberty
set_cmd_units -time ps -capacitance fF
read_verilog $netlist
link_design $top

set_input_transition $slew [get_ports $from_port]
set_load $load [get_ports $to_port]
foreach {port value} $held {
  if {[llength [get_ports -quiet $port]] != 1} {
    error "no port $port to hold at $value"
  }
  set_case_analysis $value [get_ports $port]
}

# report_dcalc lists every timing group, held or not, so the delay is read from the path that search picked
foreach edge {rise fall} {
  set ends [find_timing_paths -from [get_ports $from_port] -${edge}_to [get_ports $to_port] \
    -unconstrained -path_delay max]
  if {[llength $ends] != 1} {
    error "[llength $ends] paths from $from_port to $edge $to_port"
  }
  set arrival {}
  foreach point [get_property [lindex $ends 0] points] {
    dict set arrival [get_full_name [get_property $point pin]] [get_property $point arrival]
  }
  foreach pin [list $instance/$from_port $instance/$to_port] {
    if {![dict exists $arrival $pin]} {
      error "path to $edge $to_port does not pass $pin"
    }
  }
  set delay [expr {[dict get $arrival $instance/$to_port] - [dict get $arrival $instance/$from_port]}]

  # OpenSTA 3.1 gives the pin the largest transition of every timing group, held or not
  set output_slew [get_property [get_pins $instance/$to_port] slew_max_$edge]
  puts [format "case_analysis %s delay %.6f slew %s" $edge $delay $output_slew]
}
