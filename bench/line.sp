* line regulation at 10 mA: peak-to-peak vout over a DC sweep of vin from 1.4 V to 3.3 V, over 1.9 V
* The sweep starts at 0.8 V so that vin reaches 1.4 V from dropout by continuation.
.option rshunt=1e14
vin vin 0 3.3
vref vref 0 1.0
ibias vin ibias 250n
bload vout 0 i=10m*tanh(max(v(vout),0)/0.05)
vsense sense vout 0
xdut vin 0 vout sense vref ibias ldo

.control
set num_threads=1
dc vin 0.8 3.3 5m
meas dc vout_max max v(vout) from=1.4 to=3.3
meas dc vout_min min v(vout) from=1.4 to=3.3
let line_reg_mv_per_v = (vout_max - vout_min) * 1000 / 1.9
print line_reg_mv_per_v
.endc
.end
