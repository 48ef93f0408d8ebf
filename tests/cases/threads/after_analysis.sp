* one thread, set on the line after the first analysis
v1 a 0 1
r1 a 0 1k
.control
op
set num_threads=1
print v(a)
.endc
.end
