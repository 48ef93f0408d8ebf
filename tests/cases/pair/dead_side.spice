* diff_pair_cc stand-in whose side 2 gate is on vss, so its drain current never meets side 1's
.subckt diff_pair_cc g1 g2 d1 d2 s vss
vshift g1 inner {pair_shift}
x1 d1 inner s vss sg13_hv_nmos w=40u l=2u ng=4
x2 d2 vss s vss sg13_hv_nmos w=40u l=2u ng=4
.ends diff_pair_cc
