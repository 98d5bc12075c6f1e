# parameters from buoytrip.paths.chain_sta
set libraries $::env(CHAIN_LIBERTY)
set netlist $::env(CHAIN_NETLIST)
set top $::env(CHAIN_TOP)
set input_port $::env(CHAIN_INPUT)
set slew $::env(CHAIN_SLEW)
set spef $::env(CHAIN_SPEF)

# the first library read sets the trip points of every port, so the order is the chain's
foreach library $libraries {
  read_liberty $library
}
read_verilog $netlist
link_design $top

# wires as SPEF, pin capacitance from Liberty
if {$spef ne ""} {
  read_spef $spef
}

# one slew, or the rising and the falling one
if {[llength $slew] == 2} {
  set_input_transition -rise [lindex $slew 0] [get_ports $input_port]
  set_input_transition -fall [lindex $slew 1] [get_ports $input_port]
} else {
  set_input_transition $slew [get_ports $input_port]
}

# pin loads of output ports by edge: port, rise, fall
if {[info exists ::env(CHAIN_PORT_LOADS)]} {
  foreach {port rise fall} $::env(CHAIN_PORT_LOADS) {
    set_load -pin_load -rise $rise [get_ports $port]
    set_load -pin_load -fall $fall [get_ports $port]
  }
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
