# parameters from buoytrip.sdfcheck
set libraries $::env(SDF_LIBERTY)
set netlist $::env(SDF_NETLIST)
set top $::env(SDF_TOP)
set input_port $::env(SDF_INPUT)
set output_port $::env(SDF_OUTPUT)
set slew $::env(SDF_SLEW)
set loads $::env(SDF_LOADS)
set write_path $::env(SDF_WRITE)
set read_path $::env(SDF_READ)
set digits 6

# the first library read sets the trip points of every port, so the order is the chain's
foreach library $libraries {
  read_liberty $library
}
read_verilog $netlist
link_design $top

puts [format "units time %.9e digits %d" [sta::unit_scale time] $digits]

set_input_transition $slew [get_ports $input_port]
foreach {net capacitance} $loads {
  if {[llength [get_nets -quiet $net]] != 1} {
    error "no net $net to load with $capacitance"
  }
  set_load $capacitance [get_nets $net]
}

if {$read_path ne ""} {
  read_sdf $read_path
  puts "sdf read $read_path"
}

proc edge_name {symbol} {
  switch -- $symbol {
    "^" { return rise }
    "v" { return fall }
  }
  error "unknown path edge $symbol"
}

proc pin_slew {pin edge min_max} {
  set vertices [$pin vertices]
  if {[llength $vertices] != 1} {
    error "[get_full_name $pin] has [llength $vertices] timing vertices"
  }
  return [[lindex $vertices 0] slew $edge $min_max]
}

# the max and min path of each start edge, through the load cell to the output port
foreach path_delay {max min} {
  foreach start {rise fall} {
    set ends [find_timing_paths -${start}_from [get_ports $input_port] -to [get_ports $output_port] \
      -unconstrained -path_delay $path_delay]
    if {[llength $ends] != 1} {
      error "[llength $ends] $path_delay paths from $start $input_port to $output_port"
    }
    foreach point [get_property [lindex $ends 0] points] {
      set pin [$point pin]
      set edge [edge_name [$point edge]]
      puts [format "point %s %s %s %s %.9e %.9e %.9e" $path_delay $start [get_full_name $pin] $edge \
        [$point arrival] [pin_slew $pin $edge max] [pin_slew $pin $edge min]]
    }
    puts "end $path_delay $start"
  }
}

if {$write_path ne ""} {
  write_sdf -include_typ -digits $digits $write_path
  puts "sdf written $write_path"
}
