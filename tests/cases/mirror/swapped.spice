* cascode_mirror_n4 with iin and iout exchanged at its ports, written by derive.tcl
.subckt cascode_mirror_n4 iout iin vcas vdd vss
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
