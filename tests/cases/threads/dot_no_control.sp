* a dot analysis with no .control section
v1 a 0 1
r1 a 0 1k
.op
.print op v(a)
.end
