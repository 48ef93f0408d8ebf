# cap_cmim array between two nets: top plates strapped on TopMetal1, bottom plates on Metal5
proc cmim_array {cellname args} {
    set options [draw::options cmim_array $args {rows 6 columns 7 size 40 gap 1.0}]
    foreach key {rows columns size gap} {
        set $key [dict get $options $key]
    }
    if {$rows < 1 || $columns < 1} {
        error "cmim_array: needs at least one row and one column"
    }
    # the kit's cap_cmim takes 2 um to 75 um a side (5,625 um2 for one device)
    if {$size < 2 || $size > 75} {
        error "cmim_array: unit size $size um lies outside 2 um to 75 um"
    }

    set saved_units [units]
    units microns
    set previous [draw::begin_cell $cellname]

    # unit plates from the kit generator: Metal5 0.6 um beyond the MIM, TopMetal1 0.2 um inside it
    set bottom_half [expr {$size / 2.0 + 0.6}]
    set top_half [expr {$size / 2.0 - 0.2}]
    set pitch [expr {2 * $bottom_half + $gap}]

    # Straps are a quarter of a unit wide, at most 10 um, so that a strap of the 40 um unit is
    # as wide as the buses of the pass array.
    set strap [expr {min(10.0, $size / 4.0)}]
    set half_strap [expr {$strap / 2.0}]

    # units, one definition placed rows x columns times
    set unit [draw::kit_cell cap_cmim w $size l $size wmax 75 lmax 75 doports 0]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            draw::place $unit [expr {$column * $pitch}] [expr {$row * $pitch}] unit_${row}_$column
        }
    }

    # straps across the gaps between neighbours
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$column * $pitch}]
            set y [expr {$row * $pitch}]
            if {$column + 1 < $columns} {
                draw::rect m5 [expr {$x + $bottom_half - 0.1}] [expr {$y - $half_strap}] \
                    [expr {$x + $pitch - $bottom_half + 0.1}] [expr {$y + $half_strap}]
                draw::rect m6 [expr {$x + $top_half - 0.1}] [expr {$y - $half_strap}] \
                    [expr {$x + $pitch - $top_half + 0.1}] [expr {$y + $half_strap}]
            }
            if {$row + 1 < $rows} {
                draw::rect m5 [expr {$x - $half_strap}] [expr {$y + $bottom_half - 0.1}] \
                    [expr {$x + $half_strap}] [expr {$y + $pitch - $bottom_half + 0.1}]
                draw::rect m6 [expr {$x - $half_strap}] [expr {$y + $top_half - 0.1}] \
                    [expr {$x + $half_strap}] [expr {$y + $pitch - $top_half + 0.1}]
            }
        }
    }

    # ports on the first unit's plates, the bottom one on the Metal5 rim outside the top plate
    draw::port top m6 [expr {-$half_strap}] [expr {-$half_strap}] $half_strap $half_strap
    draw::port bot m5 [expr {-$bottom_half}] [expr {-$half_strap}] \
        [expr {-$bottom_half + 0.5}] $half_strap

    draw::end_cell $previous
    units {*}$saved_units
}
