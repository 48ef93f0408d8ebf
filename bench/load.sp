* load regulation at 1.8 V: change of vout from no load to 10 mA, over 10 mA
* The load is swept in a DC sweep from no load, where the operating point converges.
.option rshunt=1e14
vin vin 0 1.8
vref vref 0 1.0
ibias vin ibias 250n
vload load 0 0
bload vout 0 i=v(load)*tanh(max(v(vout),0)/0.05)
vsense sense vout 0
xdut vin 0 vout sense vref ibias ldo

.control
set num_threads=1
dc vload 0 10.1m 0.1m
meas dc vout_none find v(vout) at=0
meas dc vout_full find v(vout) at=10m
let load_reg_mv_per_ma = abs(vout_none - vout_full) * 1000 / 10
print load_reg_mv_per_ma
.endc
.end
