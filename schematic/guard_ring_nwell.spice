* guard_ring_nwell: n-well guard ring, a tie with no devices
.subckt guard_ring_nwell vdd
.ends guard_ring_nwell
