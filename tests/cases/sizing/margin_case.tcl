# One named case of the sizing math: tclsh margin_case.tcl NAME
set lib [file join [file dirname [info script]] .. .. .. sizing lib]
source [file join $lib poly.tcl]
source [file join $lib margin.tcl]
set pi [expr {acos(-1)}]

proc report {num den} {
    set result [margin::measure $num $den]
    puts [format "pm_deg = %.2f ugf_hz = %.5g crossings = %d" \
        [dict get $result pm_deg] [dict get $result ugf_hz] [dict get $result crossings]]
    set gain_margin [dict get $result gain_margin_db]
    if {$gain_margin ne "none"} {
        set gain_margin [format %.2f $gain_margin]
    }
    puts [format "phase_deg = %.2f dc_gain_db = %.2f gain_margin_db = %s" \
        [dict get $result phase_deg] [dict get $result dc_gain_db] $gain_margin]
    puts "poles_hz = [margin::poles_hz $den]"
    puts "zeros_hz = [margin::zeros_hz $num]"
    return $result
}

# Prints the roots of p and fails if they miss the known ones by more than 1e-9 relative.
proc check_roots {p known} {
    set found [poly::roots $p]
    foreach root $found {
        puts [format "root = %.12g %+.12gj" {*}$root]
    }
    if {[llength $found] != [llength $known]} {
        error "found [llength $found] roots, expected [llength $known]"
    }
    set worst 0.0
    set left $found
    foreach root $known {
        set best 0
        set nearest Inf
        set index 0
        foreach candidate $left {
            set distance [expr {[cx::abs [cx::sub $candidate $root]]/[cx::abs $root]}]
            if {$distance < $nearest} {
                set nearest $distance
                set best $index
            }
            incr index
        }
        set match [lindex $left $best]
        set left [lreplace $left $best $best]
        if {[lindex $root 1] == 0 && [lindex $match 1] != 0} {
            error "real root [lindex $root 0] came out as $match"
        }
        set worst [expr {max($worst, $nearest)}]
    }
    puts [format "worst relative error = %.2e" $worst]
    if {$worst >= 1e-9} {
        error "roots are off by [format %.2e $worst], more than 1e-9"
    }

    # pairs
    foreach root $found {
        lassign $root re im
        if {$im != 0 && [list $re [expr {-$im}]] ni $found} {
            error "root $root has no exact conjugate"
        }
    }
    puts "conjugate pairs exact"
    return $found
}

proc product {factors} {
    set p {1}
    foreach factor $factors {
        set p [poly::mul $p $factor]
    }
    return $p
}

# Hand figures for the loops below, worked in closed form (w in rad/s, f = w/2pi).
#
# two_pole: A = 1000, poles at 1 kHz and 1 MHz. With x = (f/1 kHz)^2, |L| = 1 gives
#   (1 + x)(1 + x/1e6) = 1e6, so x^2 + (1e6 + 1)x - 1e6(1e6 - 1) = 0 and
#   x = (sqrt(5e12 - 2e6 + 1) - 1e6 - 1)/2 = 618033.27 (nearly 1e6/golden ratio).
#   f = 1 kHz * sqrt(x) = 786.15 kHz, phase = -atan(786.15) - atan(0.78615)
#   = -89.927 - 38.173 = -128.10 deg, so PM = 51.90 deg. DC gain 60 dB. The phase
#   only tends to -180 deg, so there is no gain margin.
#
# three_pole_negative: 1000/(1+s)^3. (1 + w^2)^1.5 = 1000 gives w = sqrt(99) = 9.9499,
#   f = 1.58357 Hz. Phase = -3 atan(sqrt(99)) = -3 * 84.2608 = -252.78 deg, so
#   PM = -72.78 deg. The phase is -180 deg at w = tan(60 deg) = sqrt(3), where
#   |L| = 1000/4^1.5 = 125, so the gain margin is -20 log10(125) = -41.94 dB.
#
# two_crossings: 2/((1+s)(1 + s/(Q w0) + s^2/w0^2)), w0 = 100, Q = 100. |L| falls
#   through 1 near w = sqrt(3), where the resonance term is 1 - 6e-4 in |.|^2, so
#   1 + w^2 = 4/(1 - 6e-4) and w = 1.7327 (f = 0.2758 Hz). At w0 the resonance lifts |L| back to
#   about 2/(100 * 0.01) = 2, and with |L| ~ 2/(w |res|) it is 1 again where
#   (1 - y^2)^2 + (y/Q)^2 = 4e-4 (y = w/w0), that is y^2 = 1 -+ sqrt(3e-4), so at
#   f = 15.78 Hz and 16.05 Hz. Three crossings in all.
#
# rhp_zero: 100 (1 - s/1000)/((1 + s)(1 + s/1000)). The zero and the second pole have
#   the same |.|, so |L| = 100/sqrt(1 + w^2) and w = sqrt(9999) = 99.995, f = 15.9147 Hz.
#   The right-half-plane zero adds lag atan(99.995/1000) = 5.7103 deg, as much as the
#   pole at 1000 does, so phase = -89.427 - 2 * 5.7103 = -100.85 deg and PM = 79.15 deg.
#   The zero is at +1000/2pi = +159.2 Hz. Phase -180 deg needs atan(w) = 180 - 2 atan(w/1000),
#   which gives w^2 = 1.002e6 and a gain margin of 10 log10(1 + 1.002e6) - 40 = 20.01 dB.
#
# roots_spread and roots_complex know their roots from the factors they are built of.
# The pair of s^2 + 2 * 0.3 * 1e6 s + 1e12 is -3e5 +- j 1e6 sqrt(1 - 0.09) = -3e5 +- j 953939.2.

proc case_two_pole {} {
    set omega1 [expr {2*$::pi*1e3}]
    set omega2 [expr {2*$::pi*1e6}]
    report 1000 [product [list [list 1 [expr {1/$omega1}]] [list 1 [expr {1/$omega2}]]]]
}

proc case_three_pole_negative {} {
    report 1000 {1 3 3 1}
}

proc case_positive_feedback {} {
    report -100 {1 1}
}

proc case_two_crossings {} {
    report 2 [product {{1 1} {1 1e-4 1e-4}}]
}

proc case_no_crossing {} {
    report 0.5 {1 1}
}

proc case_pole_at_origin {} {
    report 1000 {0 1 1}
}

proc case_garbled {} {
    report 1000 {1 2.2.1 1}
}

proc case_not_finite {} {
    report 1000 {1 Inf}
}

proc case_roots_spread {} {
    set known {}
    set factors {}
    foreach root {1 1e3 2e6 1e9 3e10} {
        lappend factors [list $root 1]
        lappend known [list -$root 0.0]
    }
    check_roots [product $factors] $known
}

proc case_roots_complex {} {
    set im [expr {1e6*sqrt(1 - 0.09)}]
    check_roots [product {{1e12 6e5 1} {1e3 1} {1e8 1}}] \
        [list {-1e3 0.0} {-1e8 0.0} [list -3e5 $im] [list -3e5 -$im]]
}

proc case_roots_degree8 {} {
    set im [expr {1e5*sqrt(1 - 0.01)}]
    check_roots [product {{1 1} {1e2 1} {1e4 1} {1e6 1} {-1e8 1} {1e10 1} {1e10 2e4 1}}] \
        [list {-1 0.0} {-1e2 0.0} {-1e4 0.0} {-1e6 0.0} {1e8 0.0} {-1e10 0.0} \
            [list -1e4 $im] [list -1e4 -$im]]
}

proc case_rhp_zero {} {
    set num {100 -0.1}
    set result [report $num [product {{1 1} {1 1e-3}}]]
    set omega [expr {2*$::pi*[dict get $result ugf_hz]}]
    foreach zero [poly::roots $num] {
        set factor [cx::sub {1.0 0.0} [cx::div [list 0.0 $omega] $zero]]
        puts [format "zero_phase_deg = %.4f" [expr {[cx::arg $factor]*180/$::pi}]]
    }
}

if {$argc != 1 || [info procs case_[lindex $argv 0]] eq ""} {
    set names {}
    foreach name [lsort [info procs case_*]] {
        lappend names [string range $name 5 end]
    }
    puts stderr "usage: tclsh [info script] NAME, NAME one of: [join $names {, }]"
    exit 2
}
if {[catch {case_[lindex $argv 0]} message]} {
    puts stderr $message
    exit 1
}
