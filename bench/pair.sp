* diff_pair_cc input offset at a 40 nA tail, common mode at vref, drains where the PMOS diode loads hold them
* The differential input is swept and offset_mv is the point where both drain currents are equal.
* The pair is deep in weak inversion at both 20 nA and 40 nA, where the offset does not depend on the tail.
vcm cm 0 1.0
vdiff diff 0 0
egate1 g1 cm diff 0 0.5
egate2 g2 cm diff 0 -0.5
vdrain1 d1 0 {vdd - 0.6}
vdrain2 d2 0 {vdd - 0.6}
itail s 0 40n
xdut g1 g2 d1 d2 s 0 diff_pair_cc

.control
set num_threads=1
dc vdiff -50m 50m 0.05m
let imbalance = i(vdrain1) - i(vdrain2)
meas dc crossing find v(diff) when imbalance=0
let offset_mv = crossing * 1000
print offset_mv
.endc
.end
