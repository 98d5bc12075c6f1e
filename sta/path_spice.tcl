source [file join [file dirname [info script]] chain_setup.tcl]
set load_pin $::env(CHAIN_LOAD_PIN)
set folder $::env(PATH_SPICE_FOLDER)

# a lap of a broken ring ends at port loop_out, a chain runs through its load cell's input pin
if {[llength [get_ports -quiet $load_pin]] == 1} {
  set end_args [list -to $load_pin]
} else {
  set end_args [list -through $load_pin]
}

# the stub file holds each cell's .subckt line and .ends only, because OpenSTA reads the last
# token of every X line as a subcircuit name and the cells are built of X lines
foreach start {rise fall} {
  write_path_spice -path_args [list -${start}_from $input_port {*}$end_args -unconstrained] \
    -spice_file [file join $folder $start] -lib_subckt_file $::env(PATH_SPICE_STUBS) \
    -model_file $::env(PATH_SPICE_MODELS) -power $::env(PATH_SPICE_POWER) -ground $::env(PATH_SPICE_GROUND) \
    -simulator ngspice
  puts "path $start [file join $folder $start]"
}
