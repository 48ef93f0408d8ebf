* diff_pair_cc: hv NMOS input pair of the error amplifier, four 10 um by 2 um units a side in two rows
* Dummies at the row ends have every terminal on vss.
.subckt diff_pair_cc g1 g2 d1 d2 s vss
x1a d1 g1 s vss sg13_hv_nmos w=10u l=2u ng=1
x1b d1 g1 s vss sg13_hv_nmos w=10u l=2u ng=1
x1c d1 g1 s vss sg13_hv_nmos w=10u l=2u ng=1
x1d d1 g1 s vss sg13_hv_nmos w=10u l=2u ng=1
x2a d2 g2 s vss sg13_hv_nmos w=10u l=2u ng=1
x2b d2 g2 s vss sg13_hv_nmos w=10u l=2u ng=1
x2c d2 g2 s vss sg13_hv_nmos w=10u l=2u ng=1
x2d d2 g2 s vss sg13_hv_nmos w=10u l=2u ng=1
xdummy1 vss vss vss vss sg13_hv_nmos w=10u l=2u ng=1
xdummy2 vss vss vss vss sg13_hv_nmos w=10u l=2u ng=1
xdummy3 vss vss vss vss sg13_hv_nmos w=10u l=2u ng=1
xdummy4 vss vss vss vss sg13_hv_nmos w=10u l=2u ng=1
.ends diff_pair_cc
