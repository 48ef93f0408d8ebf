# Cell list for the structure run on the small capacitor array and ladder with planted faults
set cells {
    cmim_array_small  {cmim_array rows 2 columns 2 size 10}
    rppd_ladder_small {rppd_ladder units 12 rows 2 w 1 l 4 taps {10}}
}
