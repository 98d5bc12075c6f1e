* point ${name}: ${related_pin} to ${pin}, ${state}, slew ${slew}, load ${load}, ${origin}
echo buoytrip start ${name}
set ${name}_d1 = ${sentinel}
set ${name}_s1 = ${sentinel}
set ${name}_d2 = ${sentinel}
set ${name}_s2 = ${sentinel}
if ${guard}
let e_d1 = ${e_d1}
let e_s1 = ${e_s1}
let e_d2 = ${e_d2}
let e_s2 = ${e_s2}
let e_small = ${e_small}
let e_step = ${e_step}
let e_t2 = (${lead} + ${ramp_rise} + e_d1 + ${margin} * e_s1) * ${factor}
let e_end = e_t2 + (${ramp_fall} + e_d2 + ${margin} * e_s2) * ${factor}
let e_stop = e_end + e_step
set t2 = $$&e_t2
let e_q2_from = $$t2 + ${q2_from}
let e_q2_to = $$t2 + ${q2_to}
set t_end = $$&e_end
set step = $$&e_step
set stop = $$&e_stop
set q2_from = $$&e_q2_from
set q2_to = $$&e_q2_to
echo ${name}_e_d1 = $$&e_d1
echo ${name}_e_s1 = $$&e_s1
echo ${name}_e_d2 = $$&e_d2
echo ${name}_e_s2 = $$&e_s2
echo ${name}_e_step = $$&e_step
echo ${name}_e_t2 = $$t2
echo ${name}_e_end = $$t_end
${alter}
alterparam t2=$$t2
reset
tran $$step $$stop 0 $$step
${sentinels}
meas tran ${name}_v0 find v(${pin}) at=${t0}
meas tran ${name}_v1 find v(${pin}) at=$$t2
meas tran ${name}_v2 find v(${pin}) at=$$t_end
meas tran ${name}_d1 trig v(${related_pin}) val=${in_rise} rise=1 targ v(${pin}) val=${out_1} ${edge_1}=1 td=${t0}
meas tran ${name}_d2 trig v(${related_pin}) val=${in_fall} fall=1 targ v(${pin}) val=${out_2} ${edge_2}=1 td=$$t2
meas tran ${name}_a1 when v(${pin})=${out_1} cross=1 from=${t0} to=$$t2
meas tran ${name}_b1 when v(${pin})=${out_1} cross=last from=${t0} to=$$t2
meas tran ${name}_a2 when v(${pin})=${out_2} cross=1 from=$$t2 to=$$t_end
meas tran ${name}_b2 when v(${pin})=${out_2} cross=last from=$$t2 to=$$t_end
meas tran ${name}_s1 trig v(${pin}) val=${slew_start_1} ${edge_1}=1 td=${t0} targ v(${pin}) val=${slew_end_1} ${edge_1}=1 td=${t0}
meas tran ${name}_s2 trig v(${pin}) val=${slew_start_2} ${edge_2}=1 td=$$t2 targ v(${pin}) val=${slew_end_2} ${edge_2}=1 td=$$t2
meas tran ${name}_q1 integ i(${source}) from=${q1_from} to=${q1_to}
meas tran ${name}_q2 integ i(${source}) from=$$q2_from to=$$q2_to
let ok = ${ok}
if ok
set ${name}_d1 = $$&${name}_d1
set ${name}_s1 = $$&${name}_s1
set ${name}_d2 = $$&${name}_d2
set ${name}_s2 = $$&${name}_s2
end
destroy $$curplot
else
echo buoytrip skipped ${name}
end
