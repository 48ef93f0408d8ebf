# N-well guard ring; with isolate 1 nBuLay under the whole box cuts the p-well inside off the substrate
proc guard_ring_nwell {cellname args} {
    set options [draw::options guard_ring_nwell $args {isolate 0 net vdd} box]
    if {[dict get $options isolate] ni {0 1}} {
        error "guard_ring_nwell: isolate is 0 or 1, not [dict get $options isolate]"
    }

    # contact rules: Cont 0.16, space 0.18, Activ enclosure 0.07
    set pitch 340
    set square 300
    set width 500
    # Magic draws nBuLay under every tapped NWell, so the band is 1 um wide (NBL.a)
    set well 1000

    set frame [draw::ring_frame [dict get $options box] $well $pitch]
    set previous [draw::begin_cell $cellname]

    lassign [draw::ring_band nwell $frame $well] x1 y1 x2 y2
    if {[dict get $options isolate]} {
        draw::rect dnwell [draw::um $x1] [draw::um $y1] [draw::um $x2] [draw::um $y2]
    }
    draw::ring_band m1 $frame $width
    lassign [draw::ring_band ntap $frame $width] x1 y1 x2 y2
    draw::ring_contacts ntapc $frame $pitch $square

    draw::port [dict get $options net] m1 [draw::um $x1] [draw::um $y1] \
        [draw::um $x2] [draw::um [expr {$y1 + $width}]]
    draw::end_cell $previous
}
