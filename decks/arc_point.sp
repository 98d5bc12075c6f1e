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
let e_end1 = (${lead} + ${ramp_rise} + e_d1 + ${margin_1} * e_s1) * ${factor}
let e_end2 = (${lead} + ${ramp_fall} + e_d2 + ${margin_2} * e_s2) * ${factor}
let e_stop1 = e_end1 + e_step
let e_stop2 = e_end2 + e_step
set end1 = $$&e_end1
set end2 = $$&e_end2
set step = $$&e_step
set stop1 = $$&e_stop1
set stop2 = $$&e_stop2
echo ${name}_e_d1 = $$&e_d1
echo ${name}_e_s1 = $$&e_s1
echo ${name}_e_d2 = $$&e_d2
echo ${name}_e_s2 = $$&e_s2
echo ${name}_e_step = $$&e_step
echo ${name}_e_end1 = $$end1
echo ${name}_e_end2 = $$end2
${alter}
* input rising, from the operating point of its low level
${alter_1}
reset
tran $$step $$stop1 0 $$step
${sentinels_1}
meas tran ${name}_v0 find v(${pin}) at=${t0}
meas tran ${name}_v1 find v(${pin}) at=$$end1
meas tran ${name}_d1 trig v(${related_pin}) val=${in_rise} rise=1 targ v(${pin}) val=${out_1} ${edge_1}=1 td=${t0}
meas tran ${name}_a1 when v(${pin})=${out_1} cross=1 from=${t0} to=$$end1
meas tran ${name}_b1 when v(${pin})=${out_1} cross=last from=${t0} to=$$end1
meas tran ${name}_s1 trig v(${pin}) val=${slew_start_1} ${edge_1}=1 td=${t0} targ v(${pin}) val=${slew_end_1} ${edge_1}=1 td=${t0}
meas tran ${name}_n1 trig v(${pin}) val=${narrow_start_1} ${edge_1}=1 td=${t0} targ v(${pin}) val=${narrow_end_1} ${edge_1}=1 td=${t0}
meas tran ${name}_w1 trig v(${pin}) val=${wide_start_1} ${edge_1}=1 td=${t0} targ v(${pin}) val=${wide_end_1} ${edge_1}=1 td=${t0}
meas tran ${name}_q1 integ i(${source}) from=${t0} to=$$end1
let ok_1 = ${ok_1}
set ${name}_ok1 = $$&ok_1
set ${name}_m_d1 = $$&${name}_d1
set ${name}_m_s1 = $$&${name}_s1
destroy $$curplot
* input falling, from the operating point of its high level
${alter_2}
reset
tran $$step $$stop2 0 $$step
${sentinels_2}
meas tran ${name}_v2 find v(${pin}) at=${t0}
meas tran ${name}_v3 find v(${pin}) at=$$end2
meas tran ${name}_d2 trig v(${related_pin}) val=${in_fall} fall=1 targ v(${pin}) val=${out_2} ${edge_2}=1 td=${t0}
meas tran ${name}_a2 when v(${pin})=${out_2} cross=1 from=${t0} to=$$end2
meas tran ${name}_b2 when v(${pin})=${out_2} cross=last from=${t0} to=$$end2
meas tran ${name}_s2 trig v(${pin}) val=${slew_start_2} ${edge_2}=1 td=${t0} targ v(${pin}) val=${slew_end_2} ${edge_2}=1 td=${t0}
meas tran ${name}_n2 trig v(${pin}) val=${narrow_start_2} ${edge_2}=1 td=${t0} targ v(${pin}) val=${narrow_end_2} ${edge_2}=1 td=${t0}
meas tran ${name}_w2 trig v(${pin}) val=${wide_start_2} ${edge_2}=1 td=${t0} targ v(${pin}) val=${wide_end_2} ${edge_2}=1 td=${t0}
meas tran ${name}_q2 integ i(${source}) from=${t0} to=$$end2
let ok = $$${name}_ok1 and ${ok_2}
if ok
set ${name}_d1 = $$${name}_m_d1
set ${name}_s1 = $$${name}_m_s1
set ${name}_d2 = $$&${name}_d2
set ${name}_s2 = $$&${name}_s2
end
destroy $$curplot
else
echo buoytrip skipped ${name}
end
