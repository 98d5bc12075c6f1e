* buoytrip arc session: ${cell}, ${purpose}
${models}
.include ${netlist}
.temp ${temperature}
.param t0=${lead} rr=10p ${parameters}
${supplies}
${input_sources}
xdut ${ports} ${subckt}
${loads}
.control
set num_threads=1
${points}
* a point whose values still hold the sentinel ends the session with exit 3
set unmeasured = 0
${closing}
if $$unmeasured
quit 3
end
.endc
.end
