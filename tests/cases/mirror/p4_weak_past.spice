* cascode_mirror_p4 stand-in: a simple mirror with 1 uS more only below 0.19 V, past the range
.subckt cascode_mirror_p4 iin iout vcas vdd vss
xref iin iin vdd vdd sg13_hv_pmos w=10u l=2u ng=1
xout1 iout iin vdd vdd sg13_hv_pmos w=10u l=2u ng=1
xout2 iout iin vdd vdd sg13_hv_pmos w=10u l=2u ng=1
xout3 iout iin vdd vdd sg13_hv_pmos w=10u l=2u ng=1
xout4 iout iin vdd vdd sg13_hv_pmos w=10u l=2u ng=1
bleak vdd iout i = 1u * max(0.19 - v(iout), 0)
.ends cascode_mirror_p4
