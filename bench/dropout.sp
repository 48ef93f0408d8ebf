* dropout at 10 mA: vin minus vout where vout has fallen 1 % below its value at 1.8 V
* vin is swept up to 1.8 V, since the DC curve does not depend on the sweep's direction and a sweep
* from a low vin converges where an operating point at 1.8 V may not.
.option rshunt=1e14
vin vin 0 1.8
vref vref 0 1.0
ibias vin ibias 250n
bload vout 0 i=10m*tanh(max(v(vout),0)/0.05)
vsense sense vout 0
xdut vin 0 vout sense vref ibias ldo

.control
set num_threads=1
dc vin 0.8 1.805 2.5m
meas dc vout_top find v(vout) at=1.8
let vout_low = vout_top * 0.99
let below = v(vout) - vout_low
meas dc vin_low when below=0 rise=last
let dropout_mv = (vin_low - vout_low) * 1000
print dropout_mv
.endc
.end
