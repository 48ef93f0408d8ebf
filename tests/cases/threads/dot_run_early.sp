* a dot analysis started by run before the setting
v1 a 0 1
r1 a 0 1k
.op
.control
run
set num_threads=1
print v(a)
.endc
.end
