# Ladder of equal rppd units in series, rows joined end to end, a shorted dummy at both ends of
# every row and a substrate ring on vss. Taps count units from the vss end of the chain.
proc rppd_ladder {cellname args} {
    set options [draw::options rppd_ladder $args \
        {units 228 rows 6 w 1 l 20 taps {190} gap 1.0 row_gap 2.0 clearance 1.0}]
    foreach key {units rows w l taps gap row_gap clearance} {
        set $key [dict get $options $key]
    }
    if {$rows < 1 || $units % $rows != 0} {
        error "rppd_ladder: $units units do not fill $rows equal rows"
    }
    set per_row [expr {$units / $rows}]
    # every row starts on its bottom head, so that rows join at one end
    if {$per_row % 2 != 0} {
        error "rppd_ladder: rows of $per_row units, an even number is needed"
    }
    set previous_tap 0
    foreach tap $taps {
        if {![string is integer -strict $tap] || $tap <= $previous_tap || $tap >= $units} {
            error "rppd_ladder: taps {$taps} must rise from 1 to [expr {$units - 1}]"
        }
        set previous_tap $tap
    }

    set saved_units [units]
    units microns
    set previous [draw::begin_cell $cellname]

    # one unit from the kit generator, contacts in a row (bar 0), no ring or vias of its own
    set unit [draw::kit_cell rppd w $w l $l bar 0 guard 0 vias 0 doports 0]
    lassign [draw::span $unit allm1 -$w 0 $w [expr {$l / 2.0 + 1.0}]] head_x1 head_y1 head_x2 head_y2
    lassign [draw::extent $unit] - unit_y1 - unit_y2
    set head_y [expr {($head_y1 + $head_y2) / 2.0}]
    set head_half [expr {($head_y2 - $head_y1) / 2.0}]

    set pitch [expr {$w + $gap}]
    set row_pitch [expr {$unit_y2 - $unit_y1 + $row_gap}]
    set last_column [expr {$per_row + 1}]

    # units: dummies in columns 0 and per_row + 1
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column <= $last_column} {incr column} {
            set name [expr {$column == 0 || $column == $last_column ? "dummy" : "unit"}]
            draw::place $unit [expr {$column * $pitch}] [expr {$row * $row_pitch}] ${name}_${row}_$column
        }
    }

    # chain position of every active unit, counted from the vss end
    set place {}
    for {set index 1} {$index <= $units} {incr index} {
        set row [expr {($index - 1) / $per_row}]
        set step [expr {($index - 1) % $per_row}]
        set column [expr {$row % 2 ? $per_row - $step : $step + 1}]
        # even steps run from the bottom head up, odd steps down
        set entry [expr {$step % 2 ? 1 : -1}]
        dict set place $index [list [expr {$column * $pitch}] [expr {$row * $row_pitch}] $entry]
    }

    # links: Metal1 between heads in a row, Metal2 over the last unit up to the next row
    set half_head_x [expr {($head_x2 - $head_x1) / 2.0}]
    set joints {}
    for {set index 1} {$index < $units} {incr index} {
        lassign [dict get $place $index] x y entry
        lassign [dict get $place [expr {$index + 1}]] next_x next_y next_entry
        set exit [expr {-$entry}]
        if {$y == $next_y} {
            set joint_y [expr {$y + $exit * $head_y}]
            set left [expr {min($x, $next_x)}]
            set right [expr {max($x, $next_x)}]
            draw::rect m1 [expr {$left + $half_head_x - 0.1}] [expr {$joint_y - $head_half}] \
                [expr {$right - $half_head_x + 0.1}] [expr {$joint_y + $head_half}]
            dict set joints $index [list m1 [expr {($left + $right) / 2.0}] $joint_y]
        } else {
            set low [expr {$y - $head_y}]
            set high [expr {$next_y - $head_y}]
            # the heads' Metal1 is too narrow for a via, so each via gets a 0.5 um pad
            foreach joint_y [list $low $high] {
                draw::rect via1 [expr {$x - 0.3}] [expr {$joint_y - 0.25}] \
                    [expr {$x + 0.3}] [expr {$joint_y + 0.25}]
            }
            draw::rect m2 [expr {$x - 0.3}] [expr {$low - 0.25}] \
                [expr {$x + 0.3}] [expr {$high + 0.25}]
            dict set joints $index [list m2 $x [expr {($low + $high) / 2.0}]]
        }
    }

    # substrate ring around the units
    set width [expr {$last_column * $pitch}]
    set height [expr {($rows - 1) * $row_pitch}]
    set ring_box [list [expr {-$w / 2.0 - 0.2 - $clearance}] [expr {$unit_y1 - $clearance}] \
        [expr {$width + $w / 2.0 + 0.2 + $clearance}] [expr {$height + $unit_y2 + $clearance}]]
    select clear
    guard_ring_sub ${cellname}_ring box $ring_box
    draw::enter $cellname
    lassign [draw::extent ${cellname}_ring] ring_x1 ring_y1 ring_x2 ring_y2
    draw::place ${cellname}_ring 0 0 ring
    set band_left [expr {$ring_x1 + 0.25}]
    set band_right [expr {$ring_x2 - 0.25}]
    set band_bottom [expr {$ring_y1 + 0.25}]
    set middle [expr {($ring_x1 + $ring_x2) / 2.0}]
    draw::port vss m1 [expr {$middle - 1.0}] $ring_y1 [expr {$middle + 1.0}] [expr {$ring_y1 + 0.5}]

    # dummies shorted to the ring at both heads
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $row_pitch}]
        foreach side {-1 1} {
            set head [expr {$y + $side * $head_y}]
            draw::rect m1 $band_left [expr {$head - $head_half}] [expr {-$half_head_x + 0.1}] \
                [expr {$head + $head_half}]
            draw::rect m1 [expr {$width + $half_head_x - 0.1}] [expr {$head - $head_half}] \
                $band_right [expr {$head + $head_half}]
        }
    }

    # chain ends: the first unit's bottom head down to the ring, the last head is the top port
    lassign [dict get $place 1] x y entry
    draw::rect m1 [expr {$x - 0.15}] $band_bottom [expr {$x + 0.15}] [expr {$y - $head_y}]
    lassign [dict get $place $units] x y entry
    set top_y [expr {$y - $entry * $head_y}]
    draw::port top m1 [expr {$x - $half_head_x}] [expr {$top_y - $head_half}] \
        [expr {$x + $half_head_x}] [expr {$top_y + $head_half}]

    # tap labels on their joints
    set number 0
    foreach tap $taps {
        incr number
        set name [expr {[llength $taps] == 1 ? "tap" : "tap$number"}]
        lassign [dict get $joints $tap] layer x y
        draw::port $name $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }

    draw::end_cell $previous
    units {*}$saved_units
}
