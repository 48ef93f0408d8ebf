* output error at vdd and 10 mA, in percent of 1.2 V
* rshunt puts 100 Tohm from every node to ground, which the operating point needs at nanoampere bias.
.option rshunt=1e14
vin vin 0 {vdd}
vref vref 0 1.0
ibias vin ibias 250n
bload vout 0 i=10m*tanh(max(v(vout),0)/0.05)
vsense sense vout 0
xdut vin 0 vout sense vref ibias ldo

.control
set num_threads=1
op
let vout_error_pct = 100 * (v(vout) - 1.2) / 1.2
print vout_error_pct
.endc
.end
