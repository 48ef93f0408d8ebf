* cascode_mirror_p1: wide-swing cascoded hv PMOS mirror, 1:1, mirror units 10 um by 2 um, cascodes 10 um by 1 um
* The reference mirror device takes its gate from iin, the drain of its cascode, and vcas biases both cascodes.
.subckt cascode_mirror_p1 iin iout vcas vdd
xmirror_ref ref iin vdd vdd sg13_hv_pmos w=10u l=2u ng=1
xmirror_out1 out iin vdd vdd sg13_hv_pmos w=10u l=2u ng=1
xcascode_ref iin vcas ref vdd sg13_hv_pmos w=10u l=1u ng=1
xcascode_out1 iout vcas out vdd sg13_hv_pmos w=10u l=1u ng=1
xdummy1 vdd vdd vdd vdd sg13_hv_pmos w=10u l=2u ng=1
xdummy2 vdd vdd vdd vdd sg13_hv_pmos w=10u l=2u ng=1
xdummy3 vdd vdd vdd vdd sg13_hv_pmos w=10u l=1u ng=1
xdummy4 vdd vdd vdd vdd sg13_hv_pmos w=10u l=1u ng=1
.ends cascode_mirror_p1
