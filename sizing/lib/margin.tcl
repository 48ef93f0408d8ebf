# Phase and gain margins of a loop gain L(s) = num(s)/den(s), taken with L(0) > 0

namespace eval margin {
    variable pi [expr {acos(-1)}]
}

proc margin::coefficients {what p} {
    if {[llength $p] == 0} {
        error "margin: the $what is empty"
    }
    set index 0
    foreach value $p {
        if {![poly::finite $value]} {
            error "margin: $what coefficient $index is '$value', not a finite number"
        }
        incr index
    }
    if {[catch {poly::trim $p} result]} {
        error "margin: the $what is zero"
    }
    return $result
}

# Log magnitude (nepers) and phase (radians) of L(j omega), as sums over the factors
# (1 - s/r). Each factor stays off the negative real axis for a root off the jw axis, so
# atan2 of every factor is continuous and the sum is already the unwrapped phase.
proc margin::response {dc zeros poles omega} {
    set magnitude [expr {log($dc)}]
    set phase 0.0
    foreach roots [list $zeros $poles] sign {1 -1} {
        foreach root $roots {
            lassign $root a b
            set size [expr {$a*$a + $b*$b}]
            set re [expr {1 - $omega*$b/$size}]
            set im [expr {-$omega*$a/$size}]
            set magnitude [expr {$magnitude + $sign*log(hypot($re, $im))}]
            set phase [expr {$phase + $sign*atan2($im, $re)}]
        }
    }
    if {![poly::finite $magnitude] || ![poly::finite $phase]} {
        error "margin: L is not finite at [format %.4g [expr {$omega/(2*acos(-1))}]] Hz"
    }
    list $magnitude $phase
}

proc margin::measure {num den args} {
    set num [coefficients numerator $num]
    set den [coefficients denominator $den]
    if {[lindex $den 0] == 0} {
        error "margin: pole at s = 0, the denominator has no constant term and L(0) is infinite"
    }
    if {[lindex $num 0] == 0} {
        error "margin: zero at s = 0, the numerator has no constant term and L(0) is 0"
    }
    measure_roots [expr {[lindex $num 0]/[lindex $den 0]}] [poly::roots $num] [poly::roots $den] {*}$args
}

# The same from L(0) and the roots, for a loop built of factors whose roots are known apart.
proc margin::measure_roots {dc zeros poles args} {
    variable pi

    # options
    set fmin 1e-3
    set fmax 1e12
    set per_decade 200
    if {[llength $args] % 2} {
        error "margin: option '[lindex $args end]' has no value"
    }
    foreach {option value} $args {
        switch -- $option {
            -fmin       { set fmin $value }
            -fmax       { set fmax $value }
            -per_decade { set per_decade $value }
            default     { error "margin: unknown option '$option'" }
        }
    }
    if {![poly::finite $fmin] || ![poly::finite $fmax] || $fmin <= 0 || $fmax <= $fmin} {
        error "margin: the sweep needs 0 < fmin < fmax, got $fmin to $fmax Hz"
    }
    if {![string is integer -strict $per_decade] || $per_decade < 10} {
        error "margin: per_decade must be an integer of 10 or more, got '$per_decade'"
    }

    # loop at DC
    if {![poly::finite $dc] || $dc == 0} {
        error "margin: L(0) = $dc is not a finite, non-zero number"
    }
    foreach root [concat $zeros $poles] {
        if {[lindex $root 0] == 0 && [lindex $root 1] == 0} {
            error "margin: a pole or zero at s = 0"
        }
    }
    if {$dc < 0} {
        error "margin: L(0) = [format %.4g $dc] is negative, a positive feedback loop\
            (L must be taken with the feedback sign removed, so L(0) > 0)"
    }
    # sweep
    set steps [expr {int(ceil(log10(double($fmax)/$fmin)*$per_decade))}]
    set frequencies {}
    set samples {}
    for {set k 0} {$k <= $steps} {incr k} {
        set f [expr {$k == $steps ? double($fmax) : $fmin*pow(10.0, double($k)/$per_decade)}]
        lappend frequencies $f
        lappend samples [response $dc $zeros $poles [expr {2*$pi*$f}]]
    }

    # unity-gain crossings, refined on |L|
    set crossings {}
    set rising {}
    for {set k 1} {$k <= $steps} {incr k} {
        set before [expr {[lindex $samples $k-1 0] >= 0}]
        set after [expr {[lindex $samples $k 0] >= 0}]
        if {$before == $after} continue
        set low [lindex $frequencies $k-1]
        set high [lindex $frequencies $k]
        while {$high - $low > 1e-9*$low} {
            set middle [expr {sqrt($low*$high)}]
            set above [expr {[lindex [response $dc $zeros $poles [expr {2*$pi*$middle}]] 0] >= 0}]
            if {$above == $before} {
                set low $middle
            } else {
                set high $middle
            }
        }
        lappend crossings [expr {sqrt($low*$high)}]
        lappend rising $after
    }
    set peak -Inf
    foreach sample $samples {
        set peak [expr {max($peak, [lindex $sample 0])}]
    }
    if {[llength $crossings] == 0} {
        error "margin: no unity-gain crossing from $fmin to $fmax Hz\
            (|L| peaks at [format %.2f [expr {20*$peak/log(10)}]] dB)"
    }
    if {[llength $crossings] > 1} {
        set list {}
        foreach f $crossings {
            lappend list [format %.4g $f]
        }
        error "margin: more than one unity-gain crossing, [llength $crossings] crossings\
            at [join $list {, }] Hz"
    }
    if {[lindex $rising 0]} {
        error "margin: |L| rises through 1 at [format %.4g [lindex $crossings 0]] Hz\
            and stays above 1 up to $fmax Hz"
    }
    set ugf [lindex $crossings 0]
    set phase [lindex [response $dc $zeros $poles [expr {2*$pi*$ugf}]] 1]

    # first phase crossing of -180 degrees, refined on the phase
    set gain_margin none
    for {set k 1} {$k <= $steps} {incr k} {
        if {[lindex $samples $k 1] > -$pi} continue
        set low [lindex $frequencies $k-1]
        set high [lindex $frequencies $k]
        while {$high - $low > 1e-9*$low} {
            set middle [expr {sqrt($low*$high)}]
            if {[lindex [response $dc $zeros $poles [expr {2*$pi*$middle}]] 1] > -$pi} {
                set low $middle
            } else {
                set high $middle
            }
        }
        set magnitude [lindex [response $dc $zeros $poles [expr {$pi*($low + $high)}]] 0]
        set gain_margin [expr {-20*$magnitude/log(10)}]
        break
    }

    dict create \
        pm_deg [expr {180 + $phase*180/$pi}] \
        phase_deg [expr {$phase*180/$pi}] \
        ugf_hz $ugf \
        dc_gain_db [expr {20*log10($dc)}] \
        gain_margin_db $gain_margin \
        crossings [llength $crossings]
}

# Roots as signed frequencies in Hz, minus in the left half plane and plus on the jw axis
# or right of it. A complex pair is one entry with its q, for example -1.592e+05(q=0.707).
proc margin::frequencies {what p} {
    format_roots [poly::roots [coefficients $what $p]]
}

proc margin::format_roots {roots} {
    variable pi
    set entries {}
    foreach root $roots {
        lassign $root a b
        if {$b < 0} continue
        set size [expr {hypot($a, $b)/(2*$pi)}]
        set text [format %+.4g [expr {$a < 0 ? -$size : $size}]]
        if {$b > 0} {
            if {$a == 0} {
                append text (q=inf)
            } else {
                append text [format (q=%.3g) [expr {hypot($a, $b)/(2*abs($a))}]]
            }
        }
        lappend entries [list $size $text]
    }
    set result {}
    foreach entry [lsort -real -index 0 $entries] {
        lappend result [lindex $entry 1]
    }
    return $result
}

proc margin::poles_hz {den} {
    frequencies denominator $den
}

proc margin::zeros_hz {num} {
    frequencies numerator $num
}
