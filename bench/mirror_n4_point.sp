* cascode_mirror_n4 current ratio at one output voltage, for comparing two netlists of the cell
* vcas sits 0.17 V above the reference gate, as in the mirror_n4 bench.
vsupply vdd 0 {vdd}
vsense_in vdd feed 0
iref feed iin 250n
ecascode vcas shift iin 0 1
vshift shift 0 0.17
vout iout 0 {output_v}
xdut iin iout vcas vdd 0 cascode_mirror_n4

.control
set num_threads=1
op
let current_ratio = -i(vout) / i(vsense_in)
print current_ratio
.endc
.end
