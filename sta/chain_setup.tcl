# parameters from buoytrip.chainsta
set libraries $::env(CHAIN_LIBERTY)
set netlist $::env(CHAIN_NETLIST)
set top $::env(CHAIN_TOP)
set input_port $::env(CHAIN_INPUT)
set slew $::env(CHAIN_SLEW)
set loads $::env(CHAIN_LOADS)

# the first library read sets the trip points of every port, so the order is the chain's
foreach library $libraries {
  read_liberty $library
}
read_verilog $netlist
link_design $top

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

proc pin_slew {pin edge min_max} {
  set vertices [$pin vertices]
  if {[llength $vertices] != 1} {
    error "[get_full_name $pin] has [llength $vertices] timing vertices"
  }
  return [[lindex $vertices 0] slew $edge $min_max]
}
