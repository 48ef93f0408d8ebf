# Rows of one-gate kit devices with a routing channel between them, for the matched primitives.
# Every unit drops its drain (left) and source (right) on Metal2 into Metal3 tracks of the channel,
# and its gate pad on Metal2 into Metal3 tracks outside its row. A net on several tracks is joined
# by a Metal4 line beyond the row ends. A row may sit in tap rings of its own (its own well), and
# one ring goes round everything. Dummies are covered in Metal1 and strapped to their row's ring.
namespace eval rows {
    variable shapes {}
}

# track and link geometry, um
set rows::track_width 0.5
set rows::track_pitch 0.9
set rows::link_width 0.4
set rows::link_pitch 0.9
set rows::via 0.4
set rows::stub 0.4

# ring spacing, um: space inside each ring, most a ring takes beyond its box, and the space
# between the rings of two rows (nBuLay of two nets, NBL.c)
set rows::ring_margin 1.0
set rows::ring_band {sub 0.7 nwell 1.2}
set rows::ring_space 3.5

proc rows::grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rows::active_types {type} {
    if {[string match *pmos $type]} {
        return hvpdiff,hvpdc,hvpmos
    }
    return hvndiff,hvndc,hvnmos
}

# Places one kit device of one gate so that its active's lower-left corner lands on X Y, and returns
# its shape in the parent's microns: outline, active, Metal1 extent, gate pad and the two Metal2 columns.
proc rows::place {instance type w l side x y} {
    variable shapes
    set top [expr {$side eq "top"}]
    box 0 0 0 0
    magic::gencell sg13g2::$type $instance w $w l $l nf 1 m 1 guard 0 \
        topc $top botc [expr {!$top}] viasrc 100 viadrn 100 viagate 100 doports 0 full_metal 1
    set def [instance list celldef $instance]

    # shape of this kind, relative to the active's lower-left corner
    set kind [list $type $w $l $side]
    if {![dict exists $shapes $kind]} {
        lassign [draw::extent $def] cx1 cy1 cx2 cy2
        lassign [draw::span $def [rows::active_types $type] $cx1 $cy1 $cx2 $cy2] ax1 ay1 ax2 ay2
        lassign [draw::span $def allm1 $cx1 $cy1 $cx2 $cy2] mx1 my1 mx2 my2
        set middle [expr {($ay1 + $ay2) / 2.0}]
        set centre [expr {($ax1 + $ax2) / 2.0}]
        if {$top} {
            set pad [draw::span $def allm2 $ax1 $ay2 $ax2 $cy2]
        } else {
            set pad [draw::span $def allm2 $ax1 $cy1 $ax2 $ay1]
        }
        set left [draw::span $def allm2 $ax1 [expr {$middle - 0.01}] $centre [expr {$middle + 0.01}]]
        set right [draw::span $def allm2 $centre [expr {$middle - 0.01}] $ax2 [expr {$middle + 0.01}]]
        set shape [dict create origin [list [expr {$cx1 - $ax1}] [expr {$cy1 - $ay1}]]]
        foreach {name box} [list outline [list $cx1 $cy1 $cx2 $cy2] active [list $ax1 $ay1 $ax2 $ay2] \
                                metal1 [list $mx1 $my1 $mx2 $my2] pad $pad left $left right $right] {
            lassign $box x1 y1 x2 y2
            dict set shape $name [list [expr {$x1 - $ax1}] [expr {$y1 - $ay1}] \
                                      [expr {$x2 - $ax1}] [expr {$y2 - $ay1}]]
        }
        dict set shapes $kind $shape
    }
    set shape [dict get $shapes $kind]

    select cell $instance
    lassign [dict get $shape origin] ox oy
    move to [rows::grid [expr {$x + $ox}]]um [rows::grid [expr {$y + $oy}]]um
    select clear

    set placed {}
    foreach name {outline active metal1 pad left right} {
        lassign [dict get $shape $name] x1 y1 x2 y2
        dict set placed $name [list [rows::grid [expr {$x + $x1}]] [rows::grid [expr {$y + $y1}]] \
                                   [rows::grid [expr {$x + $x2}]] [rows::grid [expr {$y + $y2}]]]
    }
    return $placed
}

# Grows box A to take in box B
proc rows::cover {a b} {
    if {[llength $a] == 0} {
        return $b
    }
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [list [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}] [expr {max($ax2, $bx2)}] [expr {max($ay2, $by2)}]]
}

proc rows::grow {box by} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $by}] [expr {$y1 - $by}] [expr {$x2 + $by}] [expr {$y2 + $by}]]
}

# Draws a tap ring cell round BOX into the edit cell and returns its outer extent. With
# isolate, nBuLay goes under the box; a plain n-well ring gets n-well over its whole inside.
proc rows::ring {cellname name ring box} {
    set kind [dict get $ring kind]
    set net [dict get $ring net]
    set isolate [expr {[dict exists $ring isolate] && [dict get $ring isolate]}]
    select clear
    if {$kind eq "sub"} {
        guard_ring_sub $name box $box net $net
    } else {
        guard_ring_nwell $name box $box net $net isolate $isolate
    }
    draw::enter $cellname
    box 0 0 0 0
    getcell $name child 0 0 parent 0 0
    select clear
    if {$kind eq "nwell" && !$isolate} {
        # the ring's n-well band starts up to half a contact pitch outside the box
        draw::rect nwell {*}[rows::grow $box 0.5]
    }
    return [draw::extent $name]
}

# Metal1 band of ring cell NAME on its left side at height Y: {x1 x2}
proc rows::left_band {name box y} {
    lassign $box x1
    lassign [draw::span $name allm1 [expr {$x1 - 3}] [expr {$y - 0.01}] $x1 [expr {$y + 0.01}]] band_x1 - band_x2
    return [list $band_x1 $band_x2]
}

proc rows::right_band {name box y} {
    lassign $box - - x2
    lassign [draw::span $name allm1 $x2 [expr {$y - 0.01}] [expr {$x2 + 3}] [expr {$y + 0.01}]] band_x1 - band_x2
    return [list $band_x1 $band_x2]
}

# Draws the rows of cell CELLNAME from SPEC:
#   rows     top row first; each {side top|bottom units {UNIT ...} ?rings {RING ...}?}, where side
#            is where the gate pads are (top row: top, second row: bottom), a unit is
#            {type T w W l L d NET g NET s NET} or {type T w W l L dummy NET}, and the rings go
#            round the row, its gate tracks and its part of the channel, innermost first, each
#            {kind sub|nwell net NET ?isolate 1?}
#   channel  tracks from top to bottom, each {NET top|bottom|both}: which row's columns land on it
#   split    how many channel tracks belong to the top row's rings (default all)
#   gates    {top {NET ...} bottom {NET ...}}: gate tracks from the row outwards
#   outer    the ring round everything, {kind sub net NET}
#   ports    nets labelled on their first track, or on a ring of that net
# Dummies strap to the innermost ring of their row, or to the outer ring, which must be on their net.
# A track on a ring's net inside that ring (or anywhere, for the outer ring) is tied to the ring.
proc rows::draw {cellname spec {gap 0.8}} {
    variable track_width
    variable track_pitch
    variable link_width
    variable link_pitch
    variable via
    variable stub
    variable ring_margin
    variable ring_band
    variable ring_space
    set rows [dict get $spec rows]
    set channel [dict get $spec channel]
    set gates [dict get $spec gates]
    set outer [dict get $spec outer]
    set ports [dict get $spec ports]
    set split [llength $channel]
    if {[dict exists $spec split]} {
        set split [dict get $spec split]
    }
    set saved_units [units]
    units microns
    set previous [draw::begin_cell $cellname]

    # column pitch from the widest unit, every unit centred in its column
    set widest 0
    set columns [llength [dict get [lindex $rows 0] units]]
    foreach row $rows {
        if {[llength [dict get $row units]] != $columns} {
            error "rows: every row needs $columns units"
        }
        foreach unit [dict get $row units] {
            set widest [expr {max($widest, [dict get $unit l] + 0.68)}]
        }
    }
    set pitch [rows::grid [expr {$widest + $gap}]]

    # Rows with rings of their own are kept apart by both rows' rings and the space between them
    set rings_of {}
    set apart 0
    foreach row $rows {
        set row_rings {}
        if {[dict exists $row rings]} {
            set row_rings [dict get $row rings]
        }
        lappend rings_of $row_rings
        foreach ring $row_rings {
            set apart [expr {$apart + $ring_margin + [dict get $ring_band [dict get $ring kind]]}]
        }
    }
    if {$apart > 0} {
        set apart [expr {$apart + $ring_space}]
    }

    # channel tracks: the top row's part, then the space, then the bottom row's part
    set clear 0.5
    set tracks {}
    set y2 -$clear
    set number 0
    foreach entry $channel {
        lassign $entry net rowside
        if {$number == $split && $number > 0} {
            set y2 [expr {$y2 - $apart + $track_pitch - $track_width}]
        }
        lappend tracks [list $net [expr {$y2 - $track_width}] $y2 $rowside channel [expr {$number < $split ? 0 : 1}]]
        set y2 [expr {$y2 - $track_pitch}]
        incr number
    }
    set channel_bottom [expr {$y2 + $track_pitch - $track_width}]

    # units
    set placed {}
    set index 0
    foreach row $rows {
        set side [dict get $row side]
        set column 0
        foreach unit [dict get $row units] {
            set type [dict get $unit type]
            set w [dict get $unit w]
            set l [dict get $unit l]
            set x [rows::grid [expr {$column * $pitch + ($widest - $l - 0.68) / 2.0}]]
            if {$index == 0} {
                set y 0
            } else {
                set y [expr {$channel_bottom - $clear - $w}]
            }
            set shape [rows::place row${index}_$column $type $w $l $side $x $y]
            lappend placed [list $index $column $side $unit $shape]
            incr column
        }
        incr index
    }

    # gate tracks outside the rows
    set reach_top -1e9
    set reach_bottom 1e9
    foreach item $placed {
        lassign $item index column side unit shape
        lassign [dict get $shape pad] - py1 - py2
        set reach_top [expr {max($reach_top, $py2)}]
        set reach_bottom [expr {min($reach_bottom, $py1)}]
    }
    foreach {side nets} $gates {
        set number 0
        foreach net $nets {
            if {$side eq "top"} {
                set y1 [expr {$reach_top + $clear + $number * $track_pitch}]
                lappend tracks [list $net $y1 [expr {$y1 + $track_width}] top gate 0]
            } else {
                set y2 [expr {$reach_bottom - $clear - $number * $track_pitch}]
                lappend tracks [list $net [expr {$y2 - $track_width}] $y2 bottom gate 1]
            }
            incr number
        }
    }
    set spans [lrepeat [llength $tracks] {}]

    # columns and gate stubs down (or up) to their tracks
    foreach item $placed {
        lassign $item index column side unit shape
        if {[dict exists $unit dummy]} {
            continue
        }
        set rowside [expr {$index == 0 ? "top" : "bottom"}]
        foreach {terminal net} [list left [dict get $unit d] right [dict get $unit s] pad [dict get $unit g]] {
            set kind [expr {$terminal eq "pad" ? "gate" : "channel"}]
            set found -1
            set number 0
            foreach track $tracks {
                lassign $track tnet ty1 ty2 tside tkind
                if {$tnet eq $net && $tkind eq $kind && $tside in [list $rowside both]} {
                    set found $number
                    break
                }
                incr number
            }
            if {$found < 0} {
                error "rows: no $kind track for $net of row $index"
            }
            lassign [lindex $tracks $found] - ty1 ty2
            lassign [dict get $shape $terminal] x1 y1 x2 y2
            if {$terminal eq "pad"} {
                set middle [expr {($x1 + $x2) / 2.0}]
                set x1 [rows::grid [expr {$middle - $stub / 2.0}]]
                set x2 [rows::grid [expr {$middle + $stub / 2.0}]]
            }
            if {$ty2 < $y1} {
                draw::rect m2 $x1 $ty1 $x2 $y1
            } else {
                draw::rect m2 $x1 $y2 $x2 $ty2
            }
            set middle [expr {($ty1 + $ty2) / 2.0}]
            draw::rect via2 $x1 [rows::grid [expr {$middle - $via / 2.0}]] $x2 [rows::grid [expr {$middle + $via / 2.0}]]
            lset spans $found [concat [lindex $spans $found] $x1 $x2]
        }
    }

    # Metal4 links beyond the row ends, alternately left and right
    set left_edge [expr {-$gap}]
    set right_edge [expr {$columns * $pitch}]
    set joined {}
    set side left
    set count {left 0 right 0}
    foreach track $tracks {
        set net [lindex $track 0]
        if {$net in $joined} {
            continue
        }
        set members {}
        set number 0
        foreach other $tracks {
            if {[lindex $other 0] eq $net} {
                lappend members $number
            }
            incr number
        }
        lappend joined $net
        if {[llength $members] < 2} {
            continue
        }
        set step [dict get $count $side]
        dict incr count $side
        if {$side eq "left"} {
            set x [expr {$left_edge - $link_width / 2.0 - $step * $link_pitch}]
            set side right
        } else {
            set x [expr {$right_edge + $link_width / 2.0 + $step * $link_pitch}]
            set side left
        }
        set x1 [rows::grid [expr {$x - $link_width / 2.0}]]
        set x2 [rows::grid [expr {$x + $link_width / 2.0}]]
        set low 1e9
        set high -1e9
        foreach member $members {
            lassign [lindex $tracks $member] - ty1 ty2
            set low [expr {min($low, $ty1)}]
            set high [expr {max($high, $ty2)}]
            set middle [expr {($ty1 + $ty2) / 2.0}]
            draw::rect via3 $x1 [rows::grid [expr {$middle - $via / 2.0}]] $x2 [rows::grid [expr {$middle + $via / 2.0}]]
            lset spans $member [concat [lindex $spans $member] $x1 $x2]
        }
        draw::rect m4 $x1 $low $x2 $high
    }

    # track extents; a track with one landing is stretched for the Metal3 area rule and its label
    set extents {}
    foreach track $tracks span $spans {
        lassign $track net ty1 ty2
        if {[llength $span] == 0} {
            error "rows: nothing lands on the $net track"
        }
        set x1 [tcl::mathfunc::min {*}$span]
        set x2 [tcl::mathfunc::max $x1 {*}$span]
        set x2 [expr {max($x2, $x1 + 2 * $track_width)}]
        lappend extents [list $x1 $ty1 $x2 $ty2]
    }

    # dummies under Metal1
    foreach item $placed {
        lassign $item index column side unit shape
        if {[dict exists $unit dummy]} {
            draw::rect m1 {*}[dict get $shape metal1]
        }
    }

    # each row's rings round its units, gate tracks and part of the channel
    set drawn {}
    set index 0
    foreach row_rings $rings_of {
        set region {}
        foreach item $placed {
            lassign $item row - - - shape
            if {$row == $index} {
                set region [rows::cover $region [dict get $shape outline]]
            }
        }
        foreach track $tracks extent $extents {
            if {[lindex $track 5] == $index} {
                set region [rows::cover $region $extent]
            }
        }
        set number 0
        foreach ring $row_rings {
            set name ${cellname}_row${index}_ring$number
            set box [rows::grow $region $ring_margin]
            set region [rows::ring $cellname $name $ring $box]
            lappend drawn [list $name $box [dict get $ring net] $index]
            incr number
        }
        incr index
    }

    # outer ring round everything
    select clear
    select top cell
    set everything [box values]
    select clear
    foreach extent $extents {
        set everything [rows::cover $everything $extent]
    }
    set box [rows::grow $everything $ring_margin]
    rows::ring $cellname ${cellname}_ring $outer $box
    lappend drawn [list ${cellname}_ring $box [dict get $outer net] outer]

    # dummies strapped to the nearer side of their ring
    foreach item $placed {
        lassign $item index column side unit shape
        if {![dict exists $unit dummy]} {
            continue
        }
        set net [dict get $unit dummy]
        set target {}
        foreach ring $drawn {
            lassign $ring name box ring_net row
            if {$row eq $index || $row eq "outer"} {
                set target $ring
                break
            }
        }
        lassign $target name box ring_net
        if {$ring_net ne $net} {
            error "rows: a dummy on $net in row $index would strap to the ring on $ring_net"
        }
        lassign [dict get $shape metal1] mx1 my1 mx2 my2
        set middle [expr {($my1 + $my2) / 2.0}]
        set sy1 [rows::grid [expr {$middle - 0.5}]]
        set sy2 [rows::grid [expr {$middle + 0.5}]]
        if {$column < $columns / 2.0} {
            lassign [rows::left_band $name $box $middle] band_x1
            draw::rect m1 $band_x1 $sy1 $mx2 $sy2
        } else {
            lassign [rows::right_band $name $box $middle] - band_x2
            draw::rect m1 $mx1 $sy1 $band_x2 $sy2
        }
    }

    # tracks, each tied to a ring on its net through a via stack on the ring's left band
    set labelled {}
    foreach track $tracks extent $extents {
        lassign $track net ty1 ty2 - - row
        lassign $extent x1 ty1 x2 ty2
        set tied 0
        foreach ring $drawn {
            lassign $ring name box ring_net ring_row
            if {$ring_net ne $net || ($ring_row ne "outer" && $ring_row != $row)} {
                continue
            }
            set middle [expr {($ty1 + $ty2) / 2.0}]
            lassign [rows::left_band $name $box $middle] band_x1 band_x2
            set band_middle [expr {($band_x1 + $band_x2) / 2.0}]
            set via_x1 [rows::grid [expr {$band_middle - $via / 2.0}]]
            set via_x2 [rows::grid [expr {$band_middle + $via / 2.0}]]
            set vy1 [rows::grid [expr {$middle - $via / 2.0}]]
            set vy2 [rows::grid [expr {$middle + $via / 2.0}]]
            draw::rect via1 $via_x1 $vy1 $via_x2 $vy2
            draw::rect m2 $via_x1 $ty1 [expr {$via_x2 + 1.0}] $ty2
            draw::rect via2 [expr {$via_x2 + 0.4}] $vy1 [expr {$via_x2 + 0.8}] $vy2
            set x1 [expr {min($x1, $via_x2 + 0.4)}]
            set tied 1
            break
        }
        draw::rect m3 $x1 $ty1 $x2 $ty2
        if {!$tied && $net in $ports && $net ni $labelled} {
            draw::port $net m3 $x1 $ty1 [expr {$x1 + $track_width}] $ty2
            lappend labelled $net
        }
    }

    # ring nets labelled on the outermost ring of each, on its bottom side
    foreach ring [lreverse $drawn] {
        lassign $ring name box net
        if {$net ni $ports || $net in $labelled} {
            continue
        }
        lassign $box x1 y1 x2 y2
        set mid_x [expr {($x1 + $x2) / 2.0}]
        lassign [draw::span $name allm1 [expr {$mid_x - 0.01}] [expr {$y1 - 3}] [expr {$mid_x + 0.01}] $y1] - band_y1 - band_y2
        draw::port $net m1 [expr {$mid_x - 0.5}] $band_y1 [expr {$mid_x + 0.5}] $band_y2
        lappend labelled $net
    }
    foreach net $ports {
        if {$net ni $labelled} {
            error "rows: port $net has no track or ring"
        }
    }

    draw::end_cell $previous
    units {*}$saved_units
}
