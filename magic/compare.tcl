# netgen comparison of one extracted cell, its capacitors left out, with the plain netlist of the same cell.
# Run by buoytrip/characterize/extract.py as
#   netgen -batch source job.tcl
# where job.tcl sets extracted, plain, cell, setup and report and then sources this file.
#   extracted  Magic's devices, in a file that holds the one subcircuit cell
#   plain      the plain netlist that the characterisation runs
#   setup      the kit's netgen set-up (sky130A_setup.tcl)
#   report     netgen's report; extract.py accepts only "Final result: Circuits match uniquely."
# netgen counts capacitors as devices, so with them in every cell fails (review N1).

lvs [list $extracted $cell] [list $plain $cell] $setup $report
puts "BUOYTRIP DONE"
quit
