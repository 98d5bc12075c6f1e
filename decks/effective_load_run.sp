* run ${name}: load_c ${load_c}
alterparam load_c=${load_c}
reset
tran ${step} ${stop} 0 ${step}
meas tran ${name}_rise trig v(drive_in) val=${v_in_rise} rise=1 targ v(node) val=${v_out_rise} rise=1
meas tran ${name}_fall trig v(drive_in) val=${v_in_fall} fall=1 targ v(node) val=${v_out_fall} fall=1
meas tran ${name}_high find v(node) at=${t_high}
meas tran ${name}_low find v(node) at=${t_low}
destroy $$curplot
