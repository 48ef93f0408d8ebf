* quiescent current at vdd and no load: everything drawn from vin, the bias source included
* rshunt puts 100 Tohm from every node to ground, which the operating point needs at nanoampere bias.
.option rshunt=1e14
vin supply 0 {vdd}
vmeter supply vin 0
vref vref 0 1.0
ibias vin ibias 250n
vsense sense vout 0
xdut vin 0 vout sense vref ibias ldo

.control
set num_threads=1
op
let iq_ua = i(vmeter) * 1e6
print iq_ua
.endc
.end
