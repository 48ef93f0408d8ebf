* rppd_ladder: -3 dB frequency of tap over top, driven at top with the bottom on ground
vdrive top 0 dc 1.2 ac 1
xdut top tap 0 rppd_ladder

.control
set num_threads=1
ac dec 40 100k 100meg
let gain = mag(v(tap)) / mag(v(top))
let target = gain[0] / sqrt(2)
meas ac tap_f3db_hz when gain = $&target fall = 1
let tap_f3db_mhz = tap_f3db_hz / 1e6
print tap_f3db_mhz
.endc
.end
