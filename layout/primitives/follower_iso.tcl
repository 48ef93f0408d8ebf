# hv NMOS follower in its own p-well: body on the source, n-buried layer and an n-well ring
# tied to the drain around it, and a substrate ring around everything.
proc follower_iso {cellname args} {
    set options [draw::options follower_iso $args {fingers 10 w 10 l 0.5 clearance 1.2}]
    dict with options {}
    if {$fingers % 2 != 0} {
        error "follower_iso: fingers must be even, so that both outer stripes are source"
    }
    set edit [cellname list window]

    draw::enter $cellname
    magic::gencell sg13g2::sg13_hv_nmos device w $w l $l nf $fingers \
        guard 1 conn_gates 1 viagate 100 viasrc 90 viadrn 90
    set device [instance list celldef device]

    # device centred on the origin
    select cell device
    set saved [units]
    units microns
    lassign [select bbox] dx1 dy1 dx2 dy2
    units {*}$saved
    move [expr {-($dx1 + $dx2) / 2.0}]um [expr {-($dy1 + $dy2) / 2.0}]um
    select clear
    set half_x [expr {($dx2 - $dx1) / 2.0}]
    set half_y [expr {($dy2 - $dy1) / 2.0}]

    # stripe pitch from the generator's own port labels, strap heights from its Metal2
    draw::enter $device
    set saved [units]
    units microns
    findlabel D0
    lassign [box values] first_x
    findlabel S1
    lassign [box values] second_x
    units {*}$saved
    draw::enter $cellname
    set pitch [expr {$second_x - $first_x}]
    if {abs($first_x + $fingers / 2.0 * $pitch) > 0.005} {
        error "follower_iso: device not centred on its own origin"
    }
    lassign [draw::span $device allm2 -0.01 0 0.01 [expr {$w / 2.0}]] - - - stripe_top
    lassign [draw::span $device allm2 -0.01 [expr {$w / 2.0}] 0.01 $half_y] - gate_y1 - gate_y2
    set stripes {}
    for {set i 0} {$i <= $fingers} {incr i} {
        lappend stripes [expr {($i - $fingers / 2.0) * $pitch}]
    }

    # rings (nothing may be selected here, because a ring generator goes back to the selected cell)
    select clear
    set inner_x [expr {$half_x + $clearance}]
    set inner_y [expr {$half_y + $clearance}]
    set well ${cellname}_well
    set substrate ${cellname}_sub
    guard_ring_nwell $well box [list -$inner_x -$inner_y $inner_x $inner_y] isolate 1 net d
    draw::enter $cellname
    lassign [draw::extent $well] wx1 wy1 wx2 wy2
    set margin [expr {$clearance + 1.0}]
    guard_ring_sub $substrate box [list [expr {$wx1 - $margin}] [expr {$wy1 - $margin}] \
        [expr {$wx2 + $margin}] [expr {$wy2 + $margin}]]
    draw::enter $cellname
    box 0 0 0 0
    getcell $well child 0 0 parent 0 0
    getcell $substrate child 0 0 parent 0 0
    select clear
    lassign [draw::extent $substrate] x1 y1 x2 y2

    # body: outer stripes (source) to the device's own ptap ring
    set outer [lindex $stripes end]
    lassign [draw::span $device allm1 [expr {$outer + 0.2}] -0.01 $half_x 0.01] - - guard_x2
    set tie_y [expr {min(3.0, $w / 2.0 - 1.0)}]
    draw::rect metal1 -$guard_x2 -$tie_y -$outer $tie_y
    draw::rect metal1 $outer -$tie_y $guard_x2 $tie_y

    # source (even stripes) and drain (odd stripes) straps on Metal3
    set strap_in 0.3
    set strap_out [expr {$stripe_top - 0.3}]
    draw::rect metal3 [lindex $stripes 0] $strap_in $x2 $strap_out
    draw::rect metal3 [lindex $stripes 0] -$strap_out $x2 -$strap_in
    set index 0
    foreach x $stripes {
        if {$index % 2 == 0} {
            draw::rect via2 [expr {$x - 0.1}] [expr {$strap_in + 0.05}] [expr {$x + 0.1}] [expr {$strap_out - 0.05}]
        } else {
            draw::rect via2 [expr {$x - 0.1}] [expr {-$strap_out + 0.05}] [expr {$x + 0.1}] [expr {-$strap_in - 0.05}]
        }
        incr index
    }

    # n-well ring to the drain strap, through Metal2 on its right side
    lassign [draw::span $well allm1 [expr {$inner_x - 0.01}] -0.01 $wx2 0.01] ring_x1 - ring_x2
    set pad_y1 [expr {-$strap_out + 0.1}]
    set pad_y2 [expr {-$strap_in - 0.1}]
    draw::rect metal2 [expr {$ring_x1 - 0.6}] $pad_y1 $ring_x2 $pad_y2
    draw::rect via1 [expr {$ring_x1 + 0.05}] [expr {$pad_y1 + 0.05}] [expr {$ring_x2 - 0.05}] [expr {$pad_y2 - 0.05}]
    draw::rect via2 [expr {$ring_x1 - 0.55}] [expr {$pad_y1 + 0.05}] [expr {$ring_x1 - 0.25}] [expr {$pad_y2 - 0.05}]

    # gate: the generator's upper gate strap out to the left on Metal2
    draw::rect metal2 $x1 $gate_y1 [lindex $stripes 0] $gate_y2

    # ports, on metal of this cell
    draw::port d metal3 [expr {$x2 - 0.5}] -$strap_out $x2 -$strap_in
    draw::port s metal3 [expr {$x2 - 0.5}] $strap_in $x2 $strap_out
    draw::port g metal2 $x1 $gate_y1 [expr {$x1 + 0.5}] $gate_y2
    lassign [draw::span $substrate allm1 $x1 -0.01 [expr {$wx1 - 0.01}] 0.01] vss_x1 - vss_x2
    draw::rect metal1 $vss_x1 -0.5 $vss_x2 0.5
    draw::port vss metal1 $vss_x1 -0.5 $vss_x2 0.5

    if {$edit ne "" && $edit ne "(UNNAMED)" && $edit ne $cellname} {
        draw::enter $edit
    }
}
