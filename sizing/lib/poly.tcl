# Real polynomials in s (coefficient lists in ascending powers) and complex numbers as {re im}

namespace eval cx {}
namespace eval poly {}

# complex arithmetic
proc cx::add {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar + $br}] [expr {$ai + $bi}]
}

proc cx::sub {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar - $br}] [expr {$ai - $bi}]
}

proc cx::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}

# Smith's division keeps |b|^2 out of the sums, so operands near 1e200 do not overflow.
proc cx::div {a b} {
    lassign $a ar ai
    lassign $b br bi
    if {$br == 0 && $bi == 0} {
        error "cx: division by zero"
    }
    if {abs($br) >= abs($bi)} {
        set ratio [expr {double($bi)/$br}]
        set scale [expr {$br + $bi*$ratio}]
        list [expr {($ar + $ai*$ratio)/$scale}] [expr {($ai - $ar*$ratio)/$scale}]
    } else {
        set ratio [expr {double($br)/$bi}]
        set scale [expr {$br*$ratio + $bi}]
        list [expr {($ar*$ratio + $ai)/$scale}] [expr {($ai*$ratio - $ar)/$scale}]
    }
}

proc cx::abs {a} {
    lassign $a re im
    expr {hypot($re, $im)}
}

# in radians, in (-pi, pi]
proc cx::arg {a} {
    lassign $a re im
    expr {atan2($im, $re)}
}

proc cx::polar {magnitude angle} {
    list [expr {$magnitude*cos($angle)}] [expr {$magnitude*sin($angle)}]
}

# checks
proc poly::finite {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < Inf}
}

proc poly::check {p} {
    if {[llength $p] == 0} {
        error "poly: empty polynomial"
    }
    set result {}
    set index 0
    foreach value $p {
        if {![finite $value]} {
            error "poly: coefficient $index is '$value', not a finite number"
        }
        lappend result [expr {double($value)}]
        incr index
    }
    return $result
}

# Drops trailing zeros but keeps one coefficient, so the zero polynomial is {0.0}.
proc poly::strip {p} {
    set end [expr {[llength $p] - 1}]
    while {$end > 0 && [lindex $p $end] == 0} {
        incr end -1
    }
    lrange $p 0 $end
}

# arithmetic
proc poly::add {p q} {
    set p [check $p]
    set q [check $q]
    set result {}
    for {set k 0} {$k < max([llength $p], [llength $q])} {incr k} {
        set a [expr {$k < [llength $p] ? [lindex $p $k] : 0.0}]
        set b [expr {$k < [llength $q] ? [lindex $q $k] : 0.0}]
        lappend result [expr {$a + $b}]
    }
    strip $result
}

proc poly::mul {p q} {
    set p [check $p]
    set q [check $q]
    set result [lrepeat [expr {[llength $p] + [llength $q] - 1}] 0.0]
    set i 0
    foreach a $p {
        set j 0
        foreach b $q {
            lset result [expr {$i + $j}] [expr {[lindex $result [expr {$i + $j}]] + $a*$b}]
            incr j
        }
        incr i
    }
    strip $result
}

proc poly::scale {p k} {
    set p [check $p]
    if {![finite $k]} {
        error "poly: scale factor '$k' is not a finite number"
    }
    set result {}
    foreach a $p {
        lappend result [expr {$a*$k}]
    }
    strip $result
}

proc poly::trim {p} {
    set p [strip [check $p]]
    if {[llength $p] == 1 && [lindex $p 0] == 0} {
        error "poly: every coefficient is zero"
    }
    return $p
}

proc poly::degree {p} {
    expr {[llength [trim $p]] - 1}
}

proc poly::eval {p s} {
    set p [check $p]
    lassign $s x y
    if {[llength $s] != 2 || ![finite $x] || ![finite $y]} {
        error "poly: '$s' is not a complex number {re im}"
    }
    lrange [horner $p $x $y] 0 1
}

# Value and derivative at x + jy as {re im d_re d_im}, without checks.
proc poly::horner {p x y} {
    set re 0.0
    set im 0.0
    set d_re 0.0
    set d_im 0.0
    for {set k [expr {[llength $p] - 1}]} {$k >= 0} {incr k -1} {
        set next [expr {$d_re*$x - $d_im*$y + $re}]
        set d_im [expr {$d_re*$y + $d_im*$x + $im}]
        set d_re $next
        set next [expr {$re*$x - $im*$y + [lindex $p $k]}]
        set im [expr {$re*$y + $im*$x}]
        set re $next
    }
    list $re $im $d_re $d_im
}

# roots
proc poly::roots {p} {
    set p [trim $p]
    set result {}
    while {[lindex $p 0] == 0} {
        lappend result {0.0 0.0}
        set p [lrange $p 1 end]
    }
    set n [expr {[llength $p] - 1}]
    if {$n == 0} {
        return $result
    }

    # balance with s = scale*z, so the scaled polynomial runs from 1 to +-1
    set scale [expr {pow(abs([lindex $p 0]/[lindex $p end]), 1.0/$n)}]
    set scaled {}
    set k 0
    foreach a $p {
        lappend scaled [expr {$a*pow($scale, $k)/[lindex $p 0]}]
        incr k
    }

    set found {}
    foreach root [aberth $scaled] {
        lappend found [list [expr {[lindex $root 0]*$scale}] [expr {[lindex $root 1]*$scale}]]
    }

    # Newton on the original polynomial
    set polished {}
    foreach cluster [clusters $found] {
        set count [llength $cluster]
        if {$count > 1} {
            set root [multiple $p $cluster]
            if {$root ne ""} {
                lappend polished {*}[lrepeat $count $root]
                continue
            }
        }
        foreach root $cluster {
            lappend polished [newton $p $root]
        }
    }

    concat $result [conjugates $polished]
}

proc poly::derivative {p} {
    set result {}
    for {set k 1} {$k < [llength $p]} {incr k} {
        lappend result [expr {$k*[lindex $p $k]}]
    }
    if {[llength $result] == 0} {
        return {0.0}
    }
    return $result
}

# Newton steps from root while they lower |p|.
proc poly::newton {p root} {
    lassign $root x y
    lassign [horner $p $x $y] re im d_re d_im
    set residual [expr {hypot($re, $im)}]
    for {set step 0} {$step < 50 && $residual > 0} {incr step} {
        if {$d_re == 0 && $d_im == 0} break
        lassign [cx::div [list $re $im] [list $d_re $d_im]] w_re w_im
        set next_x [expr {$x - $w_re}]
        set next_y [expr {$y - $w_im}]
        lassign [horner $p $next_x $next_y] re im d_re d_im
        set next_residual [expr {hypot($re, $im)}]
        if {$next_residual >= $residual} break
        set x $next_x
        set y $next_y
        set residual $next_residual
    }
    list $x $y
}

# Groups roots closer than 1e-3 of their magnitude.
proc poly::clusters {roots} {
    set clusters {}
    foreach root $roots {
        set joined {}
        set rest {}
        foreach cluster $clusters {
            set near 0
            foreach other $cluster {
                set gap [cx::abs [cx::sub $root $other]]
                if {$gap <= 1e-3*max([cx::abs $root], [cx::abs $other])} {
                    set near 1
                    break
                }
            }
            if {$near} {
                lappend joined {*}$cluster
            } else {
                lappend rest $cluster
            }
        }
        set clusters [linsert $rest end [linsert $joined end $root]]
    }
    return $clusters
}

# Newton cannot sharpen an m-fold root and scatters the copies around it, so a cluster
# of m roots is tried as a simple root of the (m-1)th derivative instead. The result is
# kept only if p itself is at rounding level there, otherwise "" is returned.
proc poly::multiple {p cluster} {
    set x 0.0
    set y 0.0
    foreach root $cluster {
        set x [expr {$x + [lindex $root 0]/[llength $cluster]}]
        set y [expr {$y + [lindex $root 1]/[llength $cluster]}]
    }
    set derivative $p
    foreach root [lrange $cluster 1 end] {
        set derivative [derivative $derivative]
    }
    lassign [newton $derivative [list $x $y]] root_x root_y
    if {hypot($root_x - $x, $root_y - $y) > 1e-3*hypot($x, $y)} {
        return ""
    }

    set magnitudes {}
    foreach a $p {
        lappend magnitudes [expr {abs($a)}]
    }
    lassign [horner $p $root_x $root_y] re im
    set bound [lindex [horner $magnitudes [expr {hypot($root_x, $root_y)}] 0.0] 0]
    if {hypot($re, $im) > 64*2.2e-16*$bound} {
        return ""
    }
    list $root_x $root_y
}

# Aberth-Ehrlich iteration from starting points on the circles of the Newton polygon.
proc poly::aberth {c} {
    set n [expr {[llength $c] - 1}]
    set pi [expr {acos(-1)}]

    # upper hull of (k, log|c_k|)
    set hull {}
    for {set k 0} {$k <= $n} {incr k} {
        if {[lindex $c $k] == 0} continue
        set v3 [expr {log(abs([lindex $c $k]))}]
        while {[llength $hull] >= 2} {
            lassign [lindex $hull end-1] k1 v1
            lassign [lindex $hull end] k2 v2
            if {($v2 - $v1)*($k - $k1) > ($v3 - $v1)*($k2 - $k1)} break
            set hull [lrange $hull 0 end-1]
        }
        lappend hull [list $k $v3]
    }

    # starting points
    set roots {}
    for {set i 0} {$i < [llength $hull] - 1} {incr i} {
        lassign [lindex $hull $i] k1 v1
        lassign [lindex $hull $i+1] k2 v2
        set count [expr {$k2 - $k1}]
        set radius [expr {exp(($v1 - $v2)/$count)}]
        for {set j 0} {$j < $count} {incr j} {
            set angle [expr {2*$pi*$j/$count + 2*$pi*$i/$n + 0.7}]
            lappend roots [cx::polar $radius $angle]
        }
    }

    # The stop is the rounding level of Horner's rule at each root, the best the data allow.
    set magnitudes {}
    foreach a $c {
        lappend magnitudes [expr {abs($a)}]
    }
    set done [lrepeat $n 0]
    set left $n
    for {set iteration 0} {$iteration < 500 && $left > 0} {incr iteration} {
        for {set i 0} {$i < $n} {incr i} {
            if {[lindex $done $i]} continue
            lassign [lindex $roots $i] x y
            lassign [horner $c $x $y] re im d_re d_im
            set bound [lindex [horner $magnitudes [expr {hypot($x, $y)}] 0.0] 0]
            if {hypot($re, $im) <= 8e-16*$bound} {
                lset done $i 1
                incr left -1
                continue
            }
            if {$d_re == 0 && $d_im == 0} {
                set ratio [list $re $im]
            } else {
                set ratio [cx::div [list $re $im] [list $d_re $d_im]]
            }
            set sum {0.0 0.0}
            for {set j 0} {$j < $n} {incr j} {
                if {$j != $i} {
                    set sum [cx::add $sum [cx::div {1.0 0.0} [cx::sub [lindex $roots $i] [lindex $roots $j]]]]
                }
            }
            set denominator [cx::sub {1.0 0.0} [cx::mul $ratio $sum]]
            if {[lindex $denominator 0] != 0 || [lindex $denominator 1] != 0} {
                set ratio [cx::div $ratio $denominator]
            }
            lset roots $i [cx::sub [lindex $roots $i] $ratio]
            if {[cx::abs $ratio] <= 1e-16*[cx::abs [lindex $roots $i]]} {
                lset done $i 1
                incr left -1
            }
        }
    }
    if {$left > 0} {
        error "poly: root finder did not converge for $left of $n roots"
    }
    return $roots
}

# Real roots get an imaginary part of exactly 0 and complex roots come out in exact
# conjugate pairs, sorted by magnitude. A multiple real root can still show as a close
# pair with q near 0.5, because its own sensitivity is eps^(1/m).
proc poly::conjugates {roots} {
    set tolerance 1e-7
    set real {}
    set upper {}
    set lower {}
    foreach root $roots {
        lassign $root x y
        set ratio [expr {$y/max(hypot($x, $y), 1e-300)}]
        if {abs($ratio) <= $tolerance} {
            lappend real $x
        } elseif {$ratio > 0} {
            lappend upper [list $ratio $x $y]
        } else {
            lappend lower [list [expr {-$ratio}] $x $y]
        }
    }

    # unmatched roots nearest the axis are taken as real
    set upper [lsort -real -index 0 $upper]
    set lower [lsort -real -index 0 $lower]
    while {[llength $upper] > [llength $lower]} {
        lappend real [lindex $upper 0 1]
        set upper [lrange $upper 1 end]
    }
    while {[llength $lower] > [llength $upper]} {
        lappend real [lindex $lower 0 1]
        set lower [lrange $lower 1 end]
    }

    set result {}
    foreach x $real {
        lappend result [list [expr {abs($x)}] $x 0.0]
    }
    foreach root $upper {
        lassign $root - x y
        set best 0
        set distance Inf
        set index 0
        foreach other $lower {
            set gap [expr {hypot([lindex $other 1] - $x, [lindex $other 2] + $y)}]
            if {$gap < $distance} {
                set distance $gap
                set best $index
            }
            incr index
        }
        lassign [lindex $lower $best] - other_x other_y
        set lower [lreplace $lower $best $best]
        set x [expr {($x + $other_x)/2}]
        set y [expr {($y - $other_y)/2}]
        lappend result [list [expr {hypot($x, $y)}] $x $y] [list [expr {hypot($x, $y)}] $x [expr {-$y}]]
    }

    set sorted {}
    foreach entry [lsort -real -index 0 $result] {
        lappend sorted [lrange $entry 1 2]
    }
    return $sorted
}
