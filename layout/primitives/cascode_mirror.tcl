# Wide-swing cascoded mirror, 1:ratio in units: cascode row above the mirror row, reference in the middle.
# The cascodes sit in a well of their own on the output branch's inner node, their body, because at
# 3.3 V and -40 C a cascode's impact-ionisation current leaves through its body, and with the body
# on the rail that current bypasses the cascode and caps the output resistance near the simple mirror's.
# The reference cascode shares the well, since with both cascodes conducting both inner nodes sit at
# the same voltage.
proc cascode_mirror {cellname args} {
    set options [draw::options cascode_mirror $args {polarity n ratio 1 w 10 l 2 wc 20 lc 4 dummies 1}]
    dict with options {}
    switch -- $polarity {
        n {
            set type sg13_hv_nmos
            set rail vss
            set cascode_rings {{kind sub net out} {kind nwell net vdd isolate 1}}
            set mirror_rings {}
        }
        p {
            set type sg13_hv_pmos
            set rail vdd
            set cascode_rings {{kind nwell net out}}
            set mirror_rings {{kind nwell net vdd}}
        }
        default { error "cascode_mirror: polarity is n or p, not $polarity" }
    }
    if {![string is integer -strict $ratio] || $ratio < 1} {
        error "cascode_mirror: ratio is a whole number of output units, not $ratio"
    }
    if {$dummies < 1} {
        error "cascode_mirror: needs at least one dummy column at each end"
    }

    # output units split round the reference
    set before [expr {$ratio / 2}]
    set after [expr {$ratio - $before}]
    set cascode_dummy [list type $type w $wc l $lc dummy out]
    set mirror_dummy [list type $type w $w l $l dummy $rail]
    set cascode_out [list type $type w $wc l $lc d iout g vcas s out]
    set cascode_ref [list type $type w $wc l $lc d iin g vcas s ref]
    set mirror_out [list type $type w $w l $l d out g iin s $rail]
    set mirror_ref [list type $type w $w l $l d ref g iin s $rail]
    set cascodes [concat [lrepeat $dummies $cascode_dummy] [lrepeat $before $cascode_out] \
                      [list $cascode_ref] [lrepeat $after $cascode_out] [lrepeat $dummies $cascode_dummy]]
    set mirrors [concat [lrepeat $dummies $mirror_dummy] [lrepeat $before $mirror_out] \
                     [list $mirror_ref] [lrepeat $after $mirror_out] [lrepeat $dummies $mirror_dummy]]

    set layout [list [list side top units $cascodes rings $cascode_rings] \
                    [list side bottom units $mirrors rings $mirror_rings]]
    set channel [list {iin top} {iout top} {ref top} {out both} {ref bottom} [list $rail bottom]]
    rows::draw $cellname [dict create rows $layout channel $channel split 4 \
        gates {top {vcas} bottom {iin}} outer {kind sub net vss} ports {iin iout vcas vdd vss}]
}
