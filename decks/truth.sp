* buoytrip truth table: ${cell}
${models}
.include ${netlist}
.temp ${temperature}
${supplies}
${input_sources}
xdut ${ports} ${subckt}
.control
set num_threads=1
${vectors}
.endc
.end
