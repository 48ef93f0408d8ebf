# Substrate guard ring: ptap contacts under a closed Metal1 ring around an inner box
proc guard_ring_sub {cellname args} {
    set options [draw::options guard_ring_sub $args {net vss} box]

    # contact rules: Cont 0.16, space 0.18, Activ enclosure 0.07
    set pitch 340
    set square 300
    set width 500

    set frame [draw::ring_frame [dict get $options box] $width $pitch]
    set previous [draw::begin_cell $cellname]

    draw::ring_band m1 $frame $width
    lassign [draw::ring_band ptap $frame $width] x1 y1 x2 y2
    draw::ring_contacts ptapc $frame $pitch $square

    draw::port [dict get $options net] m1 [draw::um $x1] [draw::um $y1] \
        [draw::um $x2] [draw::um [expr {$y1 + $width}]]
    draw::end_cell $previous
}
