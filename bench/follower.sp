* follower gate-source voltage at 2 uA, source held at 2.3 V, drain at vdd
* The source is pinned and the gate swept, so vgs_mv is the gate voltage that draws 2 uA, less 2.3 V.
vdrain d 0 {vdd}
vgate g 0 2.3
vsource s 0 2.3
xdut d g s 0 follower_iso

.control
set num_threads=1
dc vgate 2.3 3.8 1m
meas dc gate_v find v(g) when i(vsource)=2u
let vgs_mv = (gate_v - 2.3) * 1000
print vgs_mv
.endc
.end
