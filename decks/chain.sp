* buoytrip chain ${chain}: ${stages}
${models}
${includes}
.temp ${temperature}
${supplies}
vin in 0 pwl(0 0 ${t0} 0 ${t1} ${vdd} ${t2} ${vdd} ${t3} 0)
${instances}
${wires}
.control
set num_threads=1
tran ${step} ${stop} 0 ${step}
${measures}
echo buoytrip chain ${chain} done
.endc
.end
