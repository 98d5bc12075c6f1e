* buoytrip effective load: ${driver} driving ${cell} ${pin}, ${load_kind}
${models}
.include ${driver_netlist}
${load_include}
.temp ${temperature}
.param load_c=0
${supplies}
${side_sources}
vin drive_in 0 pwl(0 0 ${t0} 0 ${t1} ${vdd} ${t2} ${vdd} ${t3} 0)
xdriver ${driver_ports} ${driver}
${load_lines}
.control
set num_threads=1
${runs}
.endc
.end
