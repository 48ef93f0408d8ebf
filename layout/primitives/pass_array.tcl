# Segmented hv PMOS pass array: source bus on top, drain bus below, gate ladder in Metal1.
proc pass_array {cellname args} {
    set options [draw::options pass_array $args {segments 8 fingers 16 w 11 l 0.4}]
    foreach key {segments fingers w l} {
        set $key [dict get $options $key]
    }
    if {$segments < 1 || $fingers < 1} {
        error "pass_array: needs at least one segment of one finger"
    }

    set saved_units [units]
    units microns
    set previous [draw::begin_cell $cellname]

    # kit generator geometry: contact column pitch and poly contact row
    set rules $sg13g2::ruleset
    set pitch [expr {$l + 2 * [dict get $rules gate_to_diffcont]}]
    set half [expr {$w / 2.0}]
    set poly_contact [expr {$half + [dict get $rules gate_to_polycont]}]
    set span [expr {$fingers * $pitch / 2.0}]
    set diff_edge [expr {$span + 0.15}]

    # floorplan
    # Tap strips are 1 um wide for the kit deck's NBL.a. The gate lines stay 0.3 um wide, out of
    # the wide-metal spacing rule. Each 10 um bus would carry the whole 10 mA in Metal1 alone at
    # 1 mA/um, and Metal2 runs on top of it.
    set tap_width 1.0
    set tap_gap 0.6
    set bar_width 1.0
    set bar_space 0.8
    set bus_width 10.0
    set gate_low [expr {$poly_contact - 0.105}]
    set gate_high [expr {$gate_low + 0.3}]
    set bus_low [expr {$half + 1.3}]
    set bus_high [expr {$bus_low + $bus_width}]
    set segment_pitch [expr {2 * $diff_edge + 2 * $tap_gap + $tap_width}]
    set first_tap [expr {$bar_width + $bar_space + 0.43}]
    set last_tap [expr {$first_tap + $segments * $segment_pitch}]
    set right_bar [expr {$last_tap + 0.43 + $bar_space}]
    set right_edge [expr {$right_bar + $bar_width}]

    # segments
    for {set segment 0} {$segment < $segments} {incr segment} {
        set center [expr {$first_tap + ($segment + 0.5) * $segment_pitch}]
        box 0 0 0 0
        magic::gencell sg13g2::sg13_hv_pmos segment$segment \
            w $w l $l nf $fingers m 1 guard 0 topc 1 botc 1 \
            conn_gates 1 gate_ring 0 viagate 0 viasrc 100 viadrn 100 \
            doports 0 full_metal 1
        select cell segment$segment
        lassign [box values] x1 y1 x2 y2
        set x [expr {$center - ($x2 - $x1) / 2.0}]
        set y [expr {-($y2 - $y1) / 2.0}]
        move to ${x}um ${y}um
        select clear

        # poly straps joining the finger heads above and below the active
        set poly_x1 [expr {$center - $span + 0.19}]
        set poly_x2 [expr {$center + $span - 0.19}]
        draw::rect poly $poly_x1 [expr {$poly_contact - 0.08}] $poly_x2 [expr {$poly_contact + 0.15}]
        draw::rect poly $poly_x1 [expr {-$poly_contact - 0.15}] $poly_x2 [expr {-$poly_contact + 0.08}]

        # source columns up to the source bus, drain columns down to the drain bus
        # (the kit generator puts a drain in the leftmost column)
        for {set column 0} {$column <= $fingers} {incr column} {
            set x [expr {$center - $span + $column * $pitch}]
            if {$column % 2} {
                draw::rect m2 [expr {$x - 0.1}] [expr {$half - 0.2}] [expr {$x + 0.1}] [expr {$bus_low + 0.5}]
            } else {
                draw::rect m2 [expr {$x - 0.1}] [expr {-$bus_low - 0.5}] [expr {$x + 0.1}] [expr {-$half + 0.2}]
            }
        }
    }

    # n-well ties between and beside the segments, tied to the source bus
    for {set tap 0} {$tap <= $segments} {incr tap} {
        set x [expr {$first_tap + $tap * $segment_pitch}]
        draw::rect hvnsubdiff [expr {$x - 0.5}] [expr {-$half}] [expr {$x + 0.5}] $half
        draw::rect hvnsc [expr {$x - 0.43}] [expr {-$half + 0.07}] [expr {$x + 0.43}] [expr {$half - 0.07}]
        draw::rect via1 [expr {$x - 0.3}] [expr {-$half + 0.2}] [expr {$x + 0.3}] [expr {$half - 0.2}]
        draw::rect m2 [expr {$x - 0.3}] [expr {-$half + 0.2}] [expr {$x + 0.3}] [expr {$bus_low + 0.5}]
    }
    draw::rect nwell [expr {$first_tap - 0.5 - 0.62}] [expr {-$half - 0.62}] \
        [expr {$last_tap + 0.5 + 0.62}] [expr {$half + 0.62}]

    # gate ladder: lines over the poly contacts, bars at both ends
    draw::rect m1 0 $gate_low $right_edge $gate_high
    draw::rect m1 0 [expr {-$gate_high}] $right_edge [expr {-$gate_low}]
    draw::rect m1 0 [expr {-$gate_high}] $bar_width $gate_high
    draw::rect m1 $right_bar [expr {-$gate_high}] $right_edge $gate_high

    # source and drain buses in Metal1 and Metal2
    foreach {low high} [list $bus_low $bus_high [expr {-$bus_high}] [expr {-$bus_low}]] {
        draw::rect m1 0 $low $right_edge $high
        draw::rect m2 0 $low $right_edge $high
        draw::rect via1 0.2 [expr {$low + 0.2}] [expr {$right_edge - 0.2}] [expr {$high - 0.2}]
    }

    # ports at the middle of each bus
    set middle [expr {$right_edge / 2.0}]
    set half_bus [expr {$bus_width / 2.0}]
    draw::port vin m2 [expr {$middle - $half_bus}] $bus_low [expr {$middle + $half_bus}] $bus_high
    draw::port vout m2 [expr {$middle - $half_bus}] [expr {-$bus_high}] [expr {$middle + $half_bus}] [expr {-$bus_low}]
    draw::port gate m1 0 [expr {-$gate_high}] $bar_width $gate_high input

    draw::end_cell $previous
    units {*}$saved_units
}
