* a dot analysis that batch mode runs after the .control section
v1 a 0 1
r1 a 0 1k
.op
.control
set num_threads=1
echo one thread
.endc
.end
