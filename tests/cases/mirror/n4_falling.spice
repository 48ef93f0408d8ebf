* cascode_mirror_n4 stand-in: error -0.844 % and least resistance at the bottom of 0.4 V to 1.6 V
.subckt cascode_mirror_n4 iin iout vcas vdd vss
rin iin vss 2meg
bout iout vss i = 1u + 10n * (v(iout) - 1.1) - 1n * (v(iout) - 1.6) ** 2
.ends cascode_mirror_n4
