* cascode_mirror_p1 stand-in: error +0.844 % and least resistance at the bottom of 0.2 V to 1.4 V
.subckt cascode_mirror_p1 iin iout vcas vdd vss
rin vdd iin 2meg
bout vdd iout i = 0.25 * (1u + 10n * (v(vdd) - v(iout) - 0.9) + 1n * (v(vdd) - v(iout) - 0.4) ** 2)
.ends cascode_mirror_p1
