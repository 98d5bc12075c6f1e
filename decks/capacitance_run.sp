* run ${name}: ${edge} edge, ${purpose}
let drive_i = ${drive}
set ${name}_i = $$&drive_i
set ${name}_t = ${sentinel}
set ${name}_out = ${sentinel}
echo ${name}_i = $$${name}_i
if drive_i > 0
alterparam hold_level=${hold_level}
alterparam drive=${sign}$$${name}_i
reset
tran ${step} ${stop} 0 ${step}
let ${name}_arrival = ${sentinel}
let ${name}_output = ${sentinel}
meas tran ${name}_arrival when v(${pin})=${far_rail} ${edge}=1
meas tran ${name}_output find v(${output}) when v(${pin})=${far_rail} ${edge}=1
if ${name}_arrival > ${sentinel_floor}
let ${name}_t = ${name}_arrival - ${release}
set ${name}_t = $$&${name}_t
set ${name}_out = $$&${name}_output
end
destroy $$curplot
end
echo ${name}_t = $$${name}_t
echo ${name}_out = $$${name}_out
