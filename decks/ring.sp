* buoytrip ring ${ring}: ${stages}
${models}
${includes}
.temp ${temperature}
${supplies}
${instances}
${loads}
${wires}
.ic v(loop_out)=0
.control
set num_threads=1
tran ${step} ${stop} 0 ${step}
${measures}
echo buoytrip ring ${ring} done
.endc
.end
