* cascode_mirror_p4 stand-in: the bench's own simple mirror
.subckt cascode_mirror_p4 iin iout vcas vdd vss
xref iin iin vdd vdd sg13_hv_pmos w=10u l=2u ng=1
xout1 iout iin vdd vdd sg13_hv_pmos w=10u l=2u ng=1
xout2 iout iin vdd vdd sg13_hv_pmos w=10u l=2u ng=1
xout3 iout iin vdd vdd sg13_hv_pmos w=10u l=2u ng=1
xout4 iout iin vdd vdd sg13_hv_pmos w=10u l=2u ng=1
.ends cascode_mirror_p4
