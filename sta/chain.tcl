# parameters from buoytrip.chainsta
set libraries $::env(CHAIN_LIBERTY)
set netlist $::env(CHAIN_NETLIST)
set top $::env(CHAIN_TOP)
set input_port $::env(CHAIN_INPUT)
set load_pin $::env(CHAIN_LOAD_PIN)
set slew $::env(CHAIN_SLEW)
set loads $::env(CHAIN_LOADS)
set dcalc_path $::env(CHAIN_DCALC)
set digits 6

# the first library read sets the trip points of every port, so the order is the chain's
foreach library $libraries {
  read_liberty $library
}
read_verilog $netlist
link_design $top
puts [format "units time %.9e capacitance %.9e digits %d" \
  [sta::unit_scale time] [sta::unit_scale capacitance] $digits]

set_input_transition $slew [get_ports $input_port]
foreach {net capacitance} $loads {
  if {[llength [get_nets -quiet $net]] != 1} {
    error "no net $net to load with $capacitance"
  }
  set_load $capacitance [get_nets $net]
}

proc edge_name {symbol} {
  switch -- $symbol {
    "^" { return rise }
    "v" { return fall }
  }
  error "unknown path edge $symbol"
}

proc pin_slew {pin edge} {
  set vertices [$pin vertices]
  if {[llength $vertices] != 1} {
    error "[get_full_name $pin] has [llength $vertices] timing vertices"
  }
  return [[lindex $vertices 0] slew $edge max]
}

# one path per start edge, cut at the load pin
set path_pins {}
foreach start {rise fall} {
  set ends [find_timing_paths -${start}_from [get_ports $input_port] -through [get_pins $load_pin] \
    -unconstrained -path_delay max]
  if {[llength $ends] != 1} {
    error "[llength $ends] paths from $start $input_port through $load_pin"
  }
  set pins {}
  set reached 0
  foreach point [get_property [lindex $ends 0] points] {
    set pin [$point pin]
    set name [get_full_name $pin]
    set edge [edge_name [$point edge]]
    puts [format "point %s %s %s %.9e %.9e" $start $name $edge [$point arrival] [pin_slew $pin $edge]]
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
