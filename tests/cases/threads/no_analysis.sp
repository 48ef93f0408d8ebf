* the setting and no analysis
v1 a 0 1
r1 a 0 1k
.control
set num_threads=1
echo nothing to run
.endc
.end
