* cascode_mirror_n4 stand-in: the bench's own simple mirror
.subckt cascode_mirror_n4 iin iout vcas vdd vss
xref iin iin vss vss sg13_hv_nmos w=10u l=2u ng=1
xout1 iout iin vss vss sg13_hv_nmos w=10u l=2u ng=1
xout2 iout iin vss vss sg13_hv_nmos w=10u l=2u ng=1
xout3 iout iin vss vss sg13_hv_nmos w=10u l=2u ng=1
xout4 iout iin vss vss sg13_hv_nmos w=10u l=2u ng=1
.ends cascode_mirror_n4
