* one pass array finger at its share of the load
vsupply vin 0 {vdd}
vgate gate 0 0
iload vout 0 {finger_load}
xfinger vout gate vin vin sg13_hv_pmos w={finger_w} l={finger_l} ng=1

.control
set num_threads=1
op
let finger_mv = (v(vin) - v(vout)) * 1000
print finger_mv
.endc
.end
