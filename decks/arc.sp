* buoytrip arc deck: ${cell} ${related_pin} to ${pin}, ${purpose}
${models}
.include ${netlist}
.temp ${temperature}
.param cl=1f t0=50p t1=60p t2=1n t3=1.01n
${supplies}
${side_sources}
vin ${related_pin} 0 pwl(0 0 {t0} 0 {t1} ${vdd} {t2} ${vdd} {t3} 0)
xdut ${ports} ${subckt}
cload ${pin} 0 {cl}
.control
set num_threads=1
${points}
.endc
.end
