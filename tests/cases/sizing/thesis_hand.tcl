# Holds the thesis's two loop forms in a sizing report to the points worked by hand in
# doc/sizing.md (section "The thesis's loop forms"), within 2 %
set tolerance 0.02
set pi [expr {acos(-1)}]

proc fail {message} {
    puts "thesis_hand: FAIL: $message"
    exit 1
}

proc near {what value hand} {
    global tolerance
    if {![string is double -strict $value]} {
        fail "$what is '$value', not a number"
    }
    set deviation [expr {$value / $hand - 1}]
    if {abs($deviation) > $tolerance} {
        fail [format "%s is %.5g, the hand figure %.5g (%+.1f %%)" $what $value $hand [expr {100 * $deviation}]]
    }
    puts [format "%s %.5g against %.5g by hand (%+.2f %%)" $what $value $hand [expr {100 * $deviation}]]
}

proc form_line {lines prefix} {
    foreach line $lines {
        if {[string match "$prefix*" $line]} {
            set fields {}
            foreach word [split $line] {
                if {[regexp {^([a-z_0-9]+)=(\S*)$} $word -> key value]} {
                    dict set fields $key $value
                }
            }
            return $fields
        }
    }
    fail "no line starting '$prefix'"
}

proc field {fields key} {
    if {![dict exists $fields $key]} {
        fail "no $key"
    }
    dict get $fields $key
}

if {[llength $argv] != 1} {
    fail "usage: tclsh tests/cases/sizing/thesis_hand.tcl REPORT"
}
source [file join [file dirname [info script]] .. .. .. sizing lib report.tcl]
if {[catch {report::read_file [lindex $argv 0]} lines]} {
    fail $lines
}

# Each point: the form, its values as printed, and the poles, DC gain (times the divider's
# 0.83333), crossover and margin worked from them by hand. The crossover is the root of
# (1 + f^2/p1^2)(1 + f^2/p2^2) = A^2, a quadratic in f^2, and the margin 180° less both
# poles' phase there.
set points {
    {thesis_tf corner=slow_hot vin=3.3 iload=0 } 2.9 {
        gm_ota_us 0.20438 gm_pass_us 16.627 r_l_kohm 1167.5 r_out2_mohm 414.7 c_l_pf 111.53 c_g_mp_pf 1.2509
    } {p1_hz 1222.28 p2_hz 306.806 gain 1371.07 ugf_hz 22657.5 pm_deg 3.8637}
    {thesis_tf corner=typical vin=1.4 iload=10m } 2.10 {
        gm_ota_us 13.065 gm_pass_us 31901 r_l_kohm 0.041327 r_out1_mohm 2087.2 c_l_pf 101.41 c_gg_buf_pf 0.09976 c_c_pf 2
    } {p1_hz 1.00373e9 p2_hz 28.9193 gain 29959.1 ugf_hz 866396 pm_deg 89.952}
}
foreach {prefix form values hand} $points {
    set fields [form_line $lines $prefix]
    set where [string trim [string range $prefix 10 end]]
    if {[field $fields form] ne $form} {
        fail "$where gives equation [field $fields form], the hand point is of equation $form"
    }
    dict for {key value} $values {
        near "$where $key" [field $fields $key] $value
    }
    foreach key {p1_hz p2_hz ugf_hz pm_deg} {
        near "$where $key" [field $fields $key] [dict get $hand $key]
    }
    set db [field $fields dc_gain_db]
    if {![string is double -strict $db]} {
        fail "$where dc_gain_db is '$db', not a number"
    }
    near "$where DC gain" [expr {10 ** ($db / 20.0)}] [dict get $hand gain]
}
puts [format "thesis_hand: both forms agree with the hand figures within %g %%" [expr {100 * $tolerance}]]
