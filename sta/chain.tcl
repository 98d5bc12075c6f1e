source [file join [file dirname [info script]] chain_setup.tcl]
set load_pin $::env(CHAIN_LOAD_PIN)
set dcalc_path $::env(CHAIN_DCALC)
set digits 6
puts [format "units time %.9e capacitance %.9e digits %d" \
  [sta::unit_scale time] [sta::unit_scale capacitance] $digits]

# one path per start edge, cut at the load pin
set path_pins {}
# a broken ring's lap ends at port loop_out, a chain at its load cell's input pin
if {[llength [get_ports -quiet $load_pin]] == 1} {
  set end_args [list -to [get_ports $load_pin]]
} else {
  set end_args [list -through [get_pins $load_pin]]
}
foreach start {rise fall} {
  set ends [find_timing_paths -${start}_from [get_ports $input_port] {*}$end_args -unconstrained -path_delay max]
  if {[llength $ends] != 1} {
    error "[llength $ends] paths from $start $input_port through $load_pin"
  }
  set pins {}
  set reached 0
  foreach point [get_property [lindex $ends 0] points] {
    set pin [$point pin]
    set name [get_full_name $pin]
    set edge [edge_name [$point edge]]
    puts [format "point %s %s %s %.9e %.9e" $start $name $edge [$point arrival] [pin_slew $pin $edge max]]
    lappend pins $pin
    if {$name eq $load_pin} {
      set reached 1
      break
    }
  }
  if {!$reached} {
    error "path from $start $input_port does not reach $load_pin"
  }
  puts "end $start"
  if {$start eq "rise"} {
    set path_pins $pins
  }
}

# report_dcalc of every stage and net on the path; it prints one section per graph edge in the
# order of this iterator, so each edge's condition and state are written ahead of the report
set report [open $dcalc_path w]
foreach from_pin [lrange $path_pins 0 end-1] to_pin [lrange $path_pins 1 end] {
  set from [get_full_name $from_pin]
  set to [get_full_name $to_pin]
  set kind [expr {[$from_pin instance] eq [$to_pin instance] ? "stage" : "net"}]
  puts $report "$kind $from $to"
  foreach from_vertex [$from_pin vertices] {
    foreach to_vertex [$to_pin vertices] {
      set iterator [$from_vertex out_edge_iterator]
      while {[$iterator has_next]} {
        set graph_edge [$iterator next]
        if {[$graph_edge to] == $to_vertex} {
          set condition [$graph_edge cond]
          if {$condition eq ""} {
            set condition "-"
          }
          puts $report "edge [$graph_edge sense] [$graph_edge is_disabled_constant] $condition"
        }
      }
      $iterator finish
    }
  }
  sta::redirect_string_begin
  report_dcalc -from $from -to $to -max -digits $digits
  puts -nonewline $report [sta::redirect_string_end]
}
close $report
puts "dcalc $dcalc_path"
