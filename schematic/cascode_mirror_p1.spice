* cascode_mirror_p1: wide-swing cascoded hv PMOS mirror, 1:1, mirror units 10 um by 2 um, cascodes 20 um by 4 um
* Written by schematic/cascode_mirror.tcl.
* The reference mirror device takes its gate from iin, the drain of its cascode, and vcas biases both cascodes.
* Every cascode has its body on out, in one n-well apart from the mirror devices' n-well on vdd.
.subckt cascode_mirror_p1 iin iout vcas vdd vss
xmirror_ref ref iin vdd vdd sg13_hv_pmos w=10u l=2u ng=1
xmirror_out1 out iin vdd vdd sg13_hv_pmos w=10u l=2u ng=1
xcascode_ref iin vcas ref out sg13_hv_pmos w=20u l=4u ng=1
xcascode_out1 iout vcas out out sg13_hv_pmos w=20u l=4u ng=1
xdummy1 vdd vdd vdd vdd sg13_hv_pmos w=10u l=2u ng=1
xdummy2 vdd vdd vdd vdd sg13_hv_pmos w=10u l=2u ng=1
xdummy3 out out out out sg13_hv_pmos w=20u l=4u ng=1
xdummy4 out out out out sg13_hv_pmos w=20u l=4u ng=1
.ends cascode_mirror_p1
