# Extraction of one standard cell from the kit's GDS: devices and parasitic capacitance, no resistance.
# Run by buoytrip/characterize/extract.py as
#   magic -dnull -noconsole -rcfile KIT.magicrc job.tcl
# where job.tcl sets gds, cell, ports and spice and then sources this file.
#   gds    the kit's GDS library
#   cell   the full cell name
#   ports  the ports of the plain netlist, in its order
#   spice  the netlist written by ext2spice
# Every failure prints one line that starts with "BUOYTRIP ERROR:"; the last line of a good run is
# "BUOYTRIP DONE". extract.py reads both, and the port order of the plain netlist is restored there.

proc buoytrip_extract {gds cell ports spice} {
    drc off
    gds read $gds
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        error "cell $cell is not in $gds"
    }
    load $cell
    select top cell
    expand

    # a pin that the GDS labels as a net only (hdll nand2_1 A, buf_1 X) is made a port
    foreach name $ports {
        if {[port $name index] ne ""} { continue }
        select clear
        catch {findlabel $name}
        catch {port make}
        if {[port $name index] eq ""} {
            error "port $name of the plain netlist is not a label of $cell in the layout"
        }
    }

    extract path [file dirname $spice]
    extract no resistance
    extract all

    ext2spice format ngspice
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o $spice
}

if {[catch {buoytrip_extract $gds $cell $ports $spice} message]} {
    puts "BUOYTRIP ERROR: $message"
} else {
    puts "BUOYTRIP DONE"
}
quit -noprompt
