* follower_iso: hv NMOS follower, 10 fingers of 10 um by 0.5 um, body on the source in its own p-well
* The n-well ring and n-buried layer are on d; vss only ties the substrate ring.
.subckt follower_iso d g s vss
xfollower d g s s sg13_hv_nmos w=100u l=0.5u ng=10
.ends follower_iso
