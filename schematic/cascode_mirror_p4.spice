* cascode_mirror_p4: wide-swing cascoded hv PMOS mirror, 1:4, mirror units 10 um by 2 um, cascodes 10 um by 1 um
.subckt cascode_mirror_p4 iin iout vcas vdd
xmirror_ref ref iin vdd vdd sg13_hv_pmos w=10u l=2u ng=1
xmirror_out1 out iin vdd vdd sg13_hv_pmos w=10u l=2u ng=1
xmirror_out2 out iin vdd vdd sg13_hv_pmos w=10u l=2u ng=1
xmirror_out3 out iin vdd vdd sg13_hv_pmos w=10u l=2u ng=1
xmirror_out4 out iin vdd vdd sg13_hv_pmos w=10u l=2u ng=1
xcascode_ref iin vcas ref vdd sg13_hv_pmos w=10u l=1u ng=1
xcascode_out1 iout vcas out vdd sg13_hv_pmos w=10u l=1u ng=1
xcascode_out2 iout vcas out vdd sg13_hv_pmos w=10u l=1u ng=1
xcascode_out3 iout vcas out vdd sg13_hv_pmos w=10u l=1u ng=1
xcascode_out4 iout vcas out vdd sg13_hv_pmos w=10u l=1u ng=1
xdummy1 vdd vdd vdd vdd sg13_hv_pmos w=10u l=2u ng=1
xdummy2 vdd vdd vdd vdd sg13_hv_pmos w=10u l=2u ng=1
xdummy3 vdd vdd vdd vdd sg13_hv_pmos w=10u l=1u ng=1
xdummy4 vdd vdd vdd vdd sg13_hv_pmos w=10u l=1u ng=1
.ends cascode_mirror_p4
