# Common-centroid hv NMOS pair: rows of ABBA and BAAB units sharing one source, dummies at the row ends.
proc diff_pair_cc {cellname args} {
    set options [draw::options diff_pair_cc $args {w 10 l 2 units 4 rows 2 dummies 1}]
    dict with options {}
    if {$rows ni {1 2}} {
        error "diff_pair_cc: rows is 1 or 2, not $rows"
    }
    set per_row [expr {2 * $units / $rows}]
    if {2 * $units % $rows || $per_row % 4} {
        error "diff_pair_cc: $units units a side in $rows rows do not make whole ABBA groups"
    }
    if {$dummies < 1} {
        error "diff_pair_cc: needs at least one dummy column at each end"
    }

    # ABBA along the first row, BAAB along the second
    set dummy [list type sg13_hv_nmos w $w l $l dummy vss]
    set layout {}
    for {set row 0} {$row < $rows} {incr row} {
        set units_of_row [lrepeat $dummies $dummy]
        for {set position 0} {$position < $per_row} {incr position} {
            set side [expr {($position % 4 == 0 || $position % 4 == 3) == ($row == 0) ? 1 : 2}]
            lappend units_of_row [list type sg13_hv_nmos w $w l $l d d$side g g$side s s]
        }
        lappend units_of_row {*}[lrepeat $dummies $dummy]
        lappend layout [list side [expr {$row == 0 ? "top" : "bottom"}] units $units_of_row]
    }

    # Each side has one row on the near drain track and one on the far one, so both sides see
    # the same drain wiring; with one row the second drain is the farther.
    if {$rows == 2} {
        set channel {{d1 top} {d2 top} {s both} {d1 bottom} {d2 bottom}}
        set gates {top {g1 g2} bottom {g2 g1}}
    } else {
        set channel {{d1 top} {d2 top} {s top}}
        set gates {top {g1 g2}}
    }
    rows::draw $cellname [dict create rows $layout channel $channel gates $gates \
        outer {kind sub net vss} ports {g1 g2 d1 d2 s vss}]
}
