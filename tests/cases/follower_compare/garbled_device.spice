* follower_iso with a device line cut short
.subckt follower_iso d g s vss
X0 s g sg13_hv_nmos w=10u l=0.5u
.ends follower_iso
