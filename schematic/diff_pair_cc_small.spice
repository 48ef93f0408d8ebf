* diff_pair_cc_small: hv NMOS pair, two 4 um by 1 um units a side in one row
.subckt diff_pair_cc_small g1 g2 d1 d2 s vss
x1a d1 g1 s vss sg13_hv_nmos w=4u l=1u ng=1
x1b d1 g1 s vss sg13_hv_nmos w=4u l=1u ng=1
x2a d2 g2 s vss sg13_hv_nmos w=4u l=1u ng=1
x2b d2 g2 s vss sg13_hv_nmos w=4u l=1u ng=1
xdummy1 vss vss vss vss sg13_hv_nmos w=4u l=1u ng=1
xdummy2 vss vss vss vss sg13_hv_nmos w=4u l=1u ng=1
.ends diff_pair_cc_small
