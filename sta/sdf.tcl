source [file join [file dirname [info script]] chain_setup.tcl]
set output_port $::env(SDF_OUTPUT)
set write_path $::env(SDF_WRITE)
set read_path $::env(SDF_READ)
set digits 6
puts [format "units time %.9e digits %d" [sta::unit_scale time] $digits]

if {$read_path ne ""} {
  read_sdf $read_path
  puts "sdf read $read_path"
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
