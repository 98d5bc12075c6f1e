* buoytrip capacitance: ${cell} ${pin}, constant-current drive from rail to rail
${models}
.include ${netlist}
.temp ${temperature}
.param drive=0 hold_level=0
${supplies}
${side_sources}
xdut ${ports} ${subckt}
cload ${output} 0 ${load}
* the drive is on before t0 and flows into the hold source until the pin is released
vhold hold 0 {hold_level}
vrelease release 0 pwl(0 1 ${t0} 1 ${t0_end} 0)
shold hold ${pin} release 0 hold_switch
.model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e15
idrive 0 ${pin} pwl(0 0 ${on} 0 ${t0} {drive})
* clamps beyond the rails stop the pin once it has crossed, so that a long run stays in range
vclamp_high clamp_high 0 ${clamp_high}
vclamp_low clamp_low 0 ${clamp_low}
sclamp_high ${pin} clamp_high ${pin} 0 clamp_high_switch
sclamp_low ${pin} clamp_low 0 ${pin} clamp_low_switch
.model clamp_high_switch sw vt=${clamp_high} vh=0 ron=1k roff=1e15
.model clamp_low_switch sw vt=${clamp_depth} vh=0 ron=1k roff=1e15
.control
set num_threads=1
${runs}
.endc
.end
