* bare follower device, body held at body_v (2.3 V is the source, 0 is vss)
vdrain d 0 {vdd}
vgate g 0 2.3
vsource s 0 2.3
vbody b 0 {body_v}
xdevice d g s b sg13_hv_nmos w={device_w} l={device_l} ng={device_ng}

.control
set num_threads=1
dc vgate 2.3 3.8 1m
meas dc gate_v find v(g) when i(vsource)=2u
let vgs_mv = (gate_v - 2.3) * 1000
print vgs_mv
.endc
.end
