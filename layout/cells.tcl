# Cells built by make: name {generator parameters}
set cells {
    pass_array       {pass_array segments 8 fingers 16 w 11 l 0.4}
    guard_ring_sub   {guard_ring_sub box {0 0 20 20}}
    guard_ring_nwell {guard_ring_nwell box {0 0 20 20} isolate 1}
    follower_iso     {follower_iso fingers 10 w 10 l 0.5}
}
