* cascode_mirror_n4 stand-in: the output is open
.subckt cascode_mirror_n4 iin iout vcas vdd vss
rin iin vss 2meg
.ends cascode_mirror_n4
