* buoytrip capacitance: ${cell} ${pin}, constant-current drive
${models}
.include ${netlist}
.temp ${temperature}
.param drive=0 hold_level=0
${supplies}
${side_sources}
xdut ${ports} ${subckt}
cload ${output} 0 ${load}
* the pin is held at its starting rail until t0, then released into a constant current
vhold hold 0 {hold_level}
vrelease release 0 pwl(0 1 ${t0} 1 ${t0_end} 0)
shold hold ${pin} release 0 hold_switch
.model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e15
idrive 0 ${pin} pwl(0 0 ${t0} 0 ${t0_end} {drive})
.control
set num_threads=1
${runs}
.endc
.end
