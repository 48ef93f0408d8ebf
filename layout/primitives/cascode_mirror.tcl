# Wide-swing cascoded mirror, 1:ratio in units: cascode row above the mirror row, reference in the middle.
proc cascode_mirror {cellname args} {
    set options [draw::options cascode_mirror $args {polarity n ratio 1 w 10 l 2 wc 10 lc 1 dummies 1}]
    dict with options {}
    switch -- $polarity {
        n { set type sg13_hv_nmos; set rail vss; set ring sub }
        p { set type sg13_hv_pmos; set rail vdd; set ring nwell }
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
    set cascode_dummy [list type $type w $wc l $lc dummy 1]
    set mirror_dummy [list type $type w $w l $l dummy 1]
    set cascode_out [list type $type w $wc l $lc d iout g vcas s out]
    set cascode_ref [list type $type w $wc l $lc d iin g vcas s ref]
    set mirror_out [list type $type w $w l $l d out g iin s $rail]
    set mirror_ref [list type $type w $w l $l d ref g iin s $rail]
    set cascodes [concat [lrepeat $dummies $cascode_dummy] [lrepeat $before $cascode_out] \
                      [list $cascode_ref] [lrepeat $after $cascode_out] [lrepeat $dummies $cascode_dummy]]
    set mirrors [concat [lrepeat $dummies $mirror_dummy] [lrepeat $before $mirror_out] \
                     [list $mirror_ref] [lrepeat $after $mirror_out] [lrepeat $dummies $mirror_dummy]]

    set layout [list [list side top units $cascodes] [list side bottom units $mirrors]]
    set channel [list {iin top} {iout top} {ref top} {out both} {ref bottom} [list $rail bottom]]
    set gates {top {vcas} bottom {iin}}
    rows::draw $cellname $layout $channel $gates {iin iout vcas} $rail $ring
}
