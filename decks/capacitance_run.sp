* run ${name}: ${edge} edge
let i_drive = ${drive}
set ${name}_i = $$&i_drive
echo ${name}_drive = $$${name}_i
alterparam hold_level=${hold_level}
alterparam drive=${sign}$$${name}_i
reset
tran ${step} ${stop} 0 ${step}
let ${name}_t1 = ${sentinel}
let ${name}_t2 = ${sentinel}
meas tran ${name}_t1 when v(${pin})=${v_first} ${edge}=1
meas tran ${name}_t2 when v(${pin})=${v_second} ${edge}=1
let ${name}_dt = ${name}_t2 - ${name}_t1
let ${name}_c = $$${name}_i * ${name}_dt / ${swing}
echo ${name}_c = $$&${name}_c
set ${name}_dt = $$&${name}_dt
destroy $$curplot
