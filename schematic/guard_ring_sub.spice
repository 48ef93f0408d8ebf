* guard_ring_sub: substrate guard ring, a tie with no devices
.subckt guard_ring_sub vss
.ends guard_ring_sub
