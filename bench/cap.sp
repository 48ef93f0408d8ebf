* cmim_array capacitance between top and bot from an AC run at 1 MHz, bot on ground
vdrive top 0 dc 0 ac 1
xdut top 0 cmim_array

.control
set num_threads=1
ac lin 1 1meg 1meg
let capacitance_pf = -imag(i(vdrive)) / (2 * pi * 1e6) * 1e12
print capacitance_pf
.endc
.end
