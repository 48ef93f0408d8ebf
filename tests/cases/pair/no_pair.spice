* a netlist without diff_pair_cc
.subckt other_pair g1 g2 d1 d2 s vss
x1 d1 g1 s vss sg13_hv_nmos w=40u l=2u ng=4
x2 d2 g2 s vss sg13_hv_nmos w=40u l=2u ng=4
.ends other_pair
