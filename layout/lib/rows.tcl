# Rows of one-gate kit devices with a routing channel between them, for the matched primitives.
# Every unit drops its drain (left) and source (right) on Metal2 into Metal3 tracks of the channel,
# and its gate pad on Metal2 into Metal3 tracks outside its row. A net on several tracks is joined
# by a Metal4 line beyond the row ends. Dummies are covered in Metal1 and strapped to the tap ring.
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
# its shape: active, Metal1 extent, gate pad and the two Metal2 columns, in the parent's microns.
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
        foreach {name box} [list active [list $ax1 $ay1 $ax2 $ay2] metal1 [list $mx1 $my1 $mx2 $my2] \
                                pad $pad left $left right $right] {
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
    foreach name {active metal1 pad left right} {
        lassign [dict get $shape $name] x1 y1 x2 y2
        dict set placed $name [list [rows::grid [expr {$x + $x1}]] [rows::grid [expr {$y + $y1}]] \
                                   [rows::grid [expr {$x + $x2}]] [rows::grid [expr {$y + $y2}]]]
    }
    return $placed
}

# Draws the rows of cell CELLNAME.
#   rows     top row first; each {side top|bottom units {UNIT ...}}, where side is where the gate
#            pads are (top row: top, second row: bottom), and a unit is
#            {type T w W l L d NET g NET s NET} or {type T w W l L dummy 1}
#   channel  tracks from top to bottom, each {NET top|bottom|both}: which row's columns land on it
#   gates    {top {NET ...} bottom {NET ...}}: gate tracks from the row outwards
#   ports    nets labelled on their first track
#   rail     the dummies' net, which is also the ring's
#   ring     sub or nwell
proc rows::draw {cellname rows channel gates ports rail ring {gap 0.8}} {
    variable track_width
    variable track_pitch
    variable link_width
    variable link_pitch
    variable via
    variable stub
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

    # top row above the channel, bottom row below it
    set clear 0.5
    set channel_top -$clear
    set channel_bottom [expr {$channel_top - ([llength $channel] - 1) * $track_pitch - $track_width}]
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

    # tracks: {net y1 y2 x1 x2}, widened below to every point that lands on them
    set tracks {}
    set number 0
    foreach entry $channel {
        lassign $entry net rowside
        set y2 [expr {$channel_top - $number * $track_pitch}]
        lappend tracks [list $net [expr {$y2 - $track_width}] $y2 $rowside channel]
        incr number
    }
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
                lappend tracks [list $net $y1 [expr {$y1 + $track_width}] top gate]
            } else {
                set y2 [expr {$reach_bottom - $clear - $number * $track_pitch}]
                lappend tracks [list $net [expr {$y2 - $track_width}] $y2 bottom gate]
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

    # tracks over everything that lands on them, ports at their left ends
    set labelled {}
    set number 0
    set rail_track -1
    foreach track $tracks span $spans {
        lassign $track net ty1 ty2
        if {[llength $span] == 0} {
            error "rows: nothing lands on the $net track"
        }
        # a track with one landing is stretched for the Metal3 area rule and its label
        set x1 [tcl::mathfunc::min {*}$span]
        set x2 [tcl::mathfunc::max $x1 {*}$span]
        set x2 [expr {max($x2, $x1 + 2 * $track_width)}]
        draw::rect m3 $x1 $ty1 $x2 $ty2
        if {$net eq $rail} {
            set rail_track $number
        } elseif {$net in $ports && $net ni $labelled} {
            draw::port $net m3 $x1 $ty1 [expr {$x1 + $track_width}] $ty2
            lappend labelled $net
        }
        incr number
    }
    foreach net $ports {
        if {$net ni $labelled && $net ne $rail} {
            error "rows: port $net has no track"
        }
    }

    # dummies under Metal1
    foreach item $placed {
        lassign $item index column side unit shape
        if {[dict exists $unit dummy]} {
            draw::rect m1 {*}[dict get $shape metal1]
        }
    }

    # tap ring around everything (nothing selected, the ring generator goes back to the selected cell)
    select clear
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    select clear
    set margin 1.0
    set box [list [expr {$bx1 - $margin}] [expr {$by1 - $margin}] [expr {$bx2 + $margin}] [expr {$by2 + $margin}]]
    set ring_cell ${cellname}_ring
    if {$ring eq "sub"} {
        guard_ring_sub $ring_cell box $box net $rail
    } else {
        guard_ring_nwell $ring_cell box $box net $rail
    }
    draw::enter $cellname
    box 0 0 0 0
    getcell $ring_cell child 0 0 parent 0 0
    select clear
    # the ring's n-well band starts up to half a contact pitch outside the box
    if {$ring eq "nwell"} {
        lassign $box x1 y1 x2 y2
        draw::rect nwell [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
    }

    # ring band: Metal1 crossing the left side and the bottom side at their middles
    lassign $box x1 y1 x2 y2
    set mid_y [expr {($y1 + $y2) / 2.0}]
    set mid_x [expr {($x1 + $x2) / 2.0}]
    lassign [draw::span $ring_cell allm1 [expr {$x1 - 3}] [expr {$mid_y - 0.01}] $x1 [expr {$mid_y + 0.01}]] band_x1 - band_x2
    lassign [draw::span $ring_cell allm1 [expr {$mid_x - 0.01}] [expr {$y1 - 3}] [expr {$mid_x + 0.01}] $y1] - band_y1 - band_y2
    set band_middle [expr {($band_x1 + $band_x2) / 2.0}]

    # dummies strapped to the ring's nearer side
    foreach item $placed {
        lassign $item index column side unit shape
        if {![dict exists $unit dummy]} {
            continue
        }
        lassign [dict get $shape metal1] mx1 my1 mx2 my2
        set middle [expr {($my1 + $my2) / 2.0}]
        set sy1 [rows::grid [expr {$middle - 0.5}]]
        set sy2 [rows::grid [expr {$middle + 0.5}]]
        if {$column < $columns / 2.0} {
            draw::rect m1 $band_x1 $sy1 $mx2 $sy2
        } else {
            lassign [draw::span $ring_cell allm1 $x2 [expr {$middle - 0.01}] [expr {$x2 + 3}] [expr {$middle + 0.01}]] - - right_x2
            draw::rect m1 $mx1 $sy1 $right_x2 $sy2
        }
    }

    # rail track down to the ring's left side
    if {$rail_track >= 0} {
        lassign [lindex $tracks $rail_track] - ty1 ty2
        set span [lindex $spans $rail_track]
        set tx2 [tcl::mathfunc::max {*}$span]
        set via_x1 [rows::grid [expr {$band_middle - $via / 2.0}]]
        set via_x2 [rows::grid [expr {$band_middle + $via / 2.0}]]
        set middle [expr {($ty1 + $ty2) / 2.0}]
        set vy1 [rows::grid [expr {$middle - $via / 2.0}]]
        set vy2 [rows::grid [expr {$middle + $via / 2.0}]]
        draw::rect via1 $via_x1 $vy1 $via_x2 $vy2
        draw::rect m2 $via_x1 $ty1 [expr {$via_x2 + 1.0}] $ty2
        draw::rect via2 [expr {$via_x2 + 0.4}] $vy1 [expr {$via_x2 + 0.8}] $vy2
        draw::rect m3 [expr {$via_x2 + 0.4}] $ty1 $tx2 $ty2
    }

    # rail port on the ring's bottom side
    set half 0.5
    draw::port $rail m1 [expr {$mid_x - $half}] $band_y1 [expr {$mid_x + $half}] $band_y2

    draw::end_cell $previous
    units {*}$saved_units
}
