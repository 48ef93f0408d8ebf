* cascode_mirror_n4 stand-in: a simple mirror with 1 uS more below 0.43 V
.subckt cascode_mirror_n4 iin iout vcas vdd vss
xref iin iin vss vss sg13_hv_nmos w=10u l=2u ng=1
xout1 iout iin vss vss sg13_hv_nmos w=10u l=2u ng=1
xout2 iout iin vss vss sg13_hv_nmos w=10u l=2u ng=1
xout3 iout iin vss vss sg13_hv_nmos w=10u l=2u ng=1
xout4 iout iin vss vss sg13_hv_nmos w=10u l=2u ng=1
bleak iout vss i = -1u * max(0.43 - v(iout), 0)
.ends cascode_mirror_n4
