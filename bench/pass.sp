* pass array drop at 10 mA, gate held at ground
vsupply vin 0 {vdd}
vgate gate 0 0
iload vout 0 10m
xdut vin gate vout pass_array

.control
set num_threads=1
op
let dropout_mv = (v(vin) - v(vout)) * 1000
print dropout_mv
.endc
.end
