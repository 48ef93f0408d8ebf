* diff_pair_cc stand-in with a known offset: side 1 sees its gate lowered by {pair_shift}
.subckt diff_pair_cc g1 g2 d1 d2 s vss
vshift g1 inner {pair_shift}
x1 d1 inner s vss sg13_hv_nmos w=40u l=2u ng=4
x2 d2 g2 s vss sg13_hv_nmos w=40u l=2u ng=4
.ends diff_pair_cc
