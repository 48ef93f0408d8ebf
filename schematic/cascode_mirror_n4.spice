* cascode_mirror_n4: wide-swing cascoded hv NMOS mirror, 1:4, mirror units 10 um by 2 um, cascodes 20 um by 4 um
* Written by schematic/cascode_mirror.tcl.
* The reference mirror device takes its gate from iin, the drain of its cascode, and vcas biases both cascodes.
* Every cascode has its body on out, in one isolated p-well inside an n-well ring on vdd.
.subckt cascode_mirror_n4 iin iout vcas vdd vss
xmirror_ref ref iin vss vss sg13_hv_nmos w=10u l=2u ng=1
xmirror_out1 out iin vss vss sg13_hv_nmos w=10u l=2u ng=1
xmirror_out2 out iin vss vss sg13_hv_nmos w=10u l=2u ng=1
xmirror_out3 out iin vss vss sg13_hv_nmos w=10u l=2u ng=1
xmirror_out4 out iin vss vss sg13_hv_nmos w=10u l=2u ng=1
xcascode_ref iin vcas ref out sg13_hv_nmos w=20u l=4u ng=1
xcascode_out1 iout vcas out out sg13_hv_nmos w=20u l=4u ng=1
xcascode_out2 iout vcas out out sg13_hv_nmos w=20u l=4u ng=1
xcascode_out3 iout vcas out out sg13_hv_nmos w=20u l=4u ng=1
xcascode_out4 iout vcas out out sg13_hv_nmos w=20u l=4u ng=1
xdummy1 vss vss vss vss sg13_hv_nmos w=10u l=2u ng=1
xdummy2 vss vss vss vss sg13_hv_nmos w=10u l=2u ng=1
xdummy3 out out out out sg13_hv_nmos w=20u l=4u ng=1
xdummy4 out out out out sg13_hv_nmos w=20u l=4u ng=1
.ends cascode_mirror_n4
