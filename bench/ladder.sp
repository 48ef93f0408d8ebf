* rppd_ladder total resistance and tap ratio with 1.2 V on top and the bottom on ground
* The design ratio is 190 of 228 units below the tap.
vdrive top 0 dc 1.2
xdut top tap 0 rppd_ladder

.control
set num_threads=1
op
let total_mohm = 1.2 / abs(i(vdrive)) / 1e6
let ratio = v(tap) / v(top)
let ratio_error_pct = 100 * (ratio / (190 / 228) - 1)
print total_mohm ratio_error_pct
.endc
.end
