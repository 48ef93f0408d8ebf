* follower_iso with a device of no known model (hand-written test case)
.subckt follower_iso d g s vss
X0 d g s s nokit_nmos w=100u l=0.5u
.ends follower_iso
