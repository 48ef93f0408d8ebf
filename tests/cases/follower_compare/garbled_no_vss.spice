* follower_iso with the vss port left off
.subckt follower_iso d g s
X0 s g d s sg13_hv_nmos w=10u l=0.5u
.ends follower_iso
