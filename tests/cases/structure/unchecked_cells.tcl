# Cell list with a cell whose generator has no structure check
set cells {
    guard_ring_sub  {guard_ring_sub box {0 0 20 20}}
    unchecked_block {unchecked_block size 10}
}
