* the setting inside a block that may not run
v1 a 0 1
r1 a 0 1k
.control
let once = 1
if once eq 1
  set num_threads=1
end
op
print v(a)
.endc
.end
