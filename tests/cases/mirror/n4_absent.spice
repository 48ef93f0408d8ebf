* no cascode_mirror_n4 here
.subckt cascode_mirror_n2 iin iout vcas vss
rin iin vss 2meg
.ends cascode_mirror_n2
