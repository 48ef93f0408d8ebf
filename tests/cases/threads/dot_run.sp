* a dot analysis started by run after the setting
v1 a 0 pulse 0 1 1n 1n 1n 5n 10n
r1 a b 1k
c1 b 0 1p
.tran 0.1n 20n
.control
set num_threads=1
run
meas tran b_end find v(b) at=20n
.endc
.end
