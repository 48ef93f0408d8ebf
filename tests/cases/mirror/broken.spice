* a garbled cascode_mirror_n4
.subckt cascode_mirror_n4 iin iout vcas vdd vss
xmirror_ref ref iin vss vss sg13_hv_nmos w=10u l=
