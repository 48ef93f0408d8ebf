* cascode_mirror_n1 stand-in: error +0.844 % and least resistance at the top of 0.4 V to 1.6 V
.subckt cascode_mirror_n1 iin iout vcas vdd vss
rin iin vss 2meg
bout iout vss i = 0.25 * (1u + 10n * (v(iout) - 0.9) + 1n * (v(iout) - 0.4) ** 2)
.ends cascode_mirror_n1
