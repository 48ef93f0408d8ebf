# Cells built by make: name {generator parameters}
set cells {
    pass_array         {pass_array segments 8 fingers 16 w 11 l 0.4}
    guard_ring_sub     {guard_ring_sub box {0 0 20 20}}
    guard_ring_nwell   {guard_ring_nwell box {0 0 20 20} isolate 1}
    follower_iso       {follower_iso fingers 10 w 10 l 0.5}
    diff_pair_cc       {diff_pair_cc w 10 l 2 units 4 rows 2 dummies 1}
    diff_pair_cc_small {diff_pair_cc w 4 l 1 units 2 rows 1 dummies 1}
    cascode_mirror_n1  {cascode_mirror polarity n ratio 1 w 10 l 2 wc 20 lc 4 dummies 1}
    cascode_mirror_n4  {cascode_mirror polarity n ratio 4 w 10 l 2 wc 20 lc 4 dummies 1}
    cascode_mirror_p1  {cascode_mirror polarity p ratio 1 w 10 l 2 wc 20 lc 4 dummies 1}
    cascode_mirror_p4  {cascode_mirror polarity p ratio 4 w 10 l 2 wc 20 lc 4 dummies 1}
    cmim_array         {cmim_array rows 6 columns 7 size 40}
    cmim_array_small   {cmim_array rows 2 columns 2 size 10}
    rppd_ladder        {rppd_ladder units 228 rows 6 w 1 l 20 taps {190}}
    rppd_ladder_small  {rppd_ladder units 12 rows 2 w 1 l 4 taps {10}}
}
