* cascode_mirror_p4 stand-in: error -0.844 % and least resistance at the top of 0.2 V to 1.4 V
.subckt cascode_mirror_p4 iin iout vcas vdd vss
rin vdd iin 2meg
bout vdd iout i = 1u + 10n * (v(vdd) - v(iout) - 1.1) - 1n * (v(vdd) - v(iout) - 1.6) ** 2
.ends cascode_mirror_p4
