* point ${name}: slew ${slew} load ${load} state ${state}
alterparam cl=${load_f}
alterparam t0=${t0}
alterparam t1=${t1}
alterparam t2=${t2}
alterparam t3=${t3}
reset
tran ${max_step} ${t_stop} 0 ${max_step}
meas tran ${name}_v0 find v(${pin}) at=${t0}
meas tran ${name}_v1 find v(${pin}) at=${t2}
meas tran ${name}_v2 find v(${pin}) at=${t_end}
meas tran ${name}_d1 trig v(${related_pin}) val=${in_rise} rise=1 targ v(${pin}) val=${out_1} ${edge_1}=1 td=${t0}
meas tran ${name}_d2 trig v(${related_pin}) val=${in_fall} fall=1 targ v(${pin}) val=${out_2} ${edge_2}=1 td=${t2}
meas tran ${name}_a1 when v(${pin})=${out_1} cross=1 from=${t0} to=${t2}
meas tran ${name}_b1 when v(${pin})=${out_1} cross=last from=${t0} to=${t2}
meas tran ${name}_a2 when v(${pin})=${out_2} cross=1 from=${t2} to=${t_end}
meas tran ${name}_b2 when v(${pin})=${out_2} cross=last from=${t2} to=${t_end}
meas tran ${name}_s1 trig v(${pin}) val=${slew_start_1} ${edge_1}=1 td=${t0} targ v(${pin}) val=${slew_end_1} ${edge_1}=1 td=${t0}
meas tran ${name}_s2 trig v(${pin}) val=${slew_start_2} ${edge_2}=1 td=${t2} targ v(${pin}) val=${slew_end_2} ${edge_2}=1 td=${t2}
meas tran ${name}_q1 integ i(vin) from=${t0} to=${t2}
meas tran ${name}_q2 integ i(vin) from=${t2} to=${t_end}
destroy all
