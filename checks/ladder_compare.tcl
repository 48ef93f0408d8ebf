# The tap's -3 dB frequency of the rppd_ladder schematic at typical against a distributed RC line
# worked out by hand, and against the sizing script's divider of six RC sections.
set root [file normalize [file join [file dirname [info script]] ..]]
set check_name ladder_compare
source [file join $root checks lib ngspice.tcl]

# A line of 228 sections is close to a distributed one, so 3 % is enough for a sound ladder,
# while a wrong unit size or a doubled capacitance moves the frequency by a factor of 2 or more.
set tolerance 0.03
# The six sections read about 4 % low, so 10 % still holds the model, and a ladder capacitance
# taken with one end grounded (half of it) doubles the frequency.
set sizing_tolerance 0.10
set report build/sizing/report.txt
set schematic schematic/rppd_ladder.spice
set bench bench/ladder_pole.sp
set log ""
set corner {process tt temp 27 vdd 1.8 res typ cap typ}

proc usage {message} {
    fail "$message\nusage: tclsh checks/ladder_compare.tcl ?-schematic FILE? ?-bench FILE? ?-log FILE? ?-report FILE? ?-tolerance FRACTION?"
}

read_options $argv {
    -report    report
    -schematic schematic
    -bench     bench
    -log       log
    -tolerance tolerance
}
if {![string is double -strict $tolerance] || $tolerance <= 0 || $tolerance >= 1} {
    fail "tolerance must be a fraction between 0 and 1, not '$tolerance'"
}
cd $root

# hand figure
# One unit of 1 um by 20 um at typical is rsh L / W_eff plus the model's end resistance
# rzspec / w: 260 x 20 / 1.006 + 35 = 5204.0 ohm. Its capacitance to the body, both ends
# together, is 2 x (0.09 x 10.43 + 0.025 x 21.86) fF = 2.970 fF from the same model card.
# The 228 units make a line of R = 1.18651 Mohm and C = 0.67716 pF from top to ground, and the
# tap sits a = 190/228 of the way up. Driven at top, the tap follows
#     H(s) = sinh(a theta) / sinh(theta),  theta = sqrt(s R C)
# and the -3 dB frequency is where |H| falls to a / sqrt(2).
set units 228
set below 190
set r_line [expr {$units * (260.0 * 20 / 1.006 + 35.0)}]
set c_line [expr {$units * 2.970e-15}]
set fraction [expr {double($below) / $units}]

# |sinh(z)| for z = x (1 + j) with x = sqrt(omega R C / 2)
proc sinh_magnitude {x} {
    set real [expr {sinh($x) * cos($x)}]
    set imaginary [expr {cosh($x) * sin($x)}]
    return [expr {hypot($real, $imaginary)}]
}
proc tap_gain {frequency} {
    global r_line c_line fraction
    set x [expr {sqrt(2 * acos(-1) * $frequency * $r_line * $c_line / 2.0)}]
    return [expr {[sinh_magnitude [expr {$fraction * $x}]] / [sinh_magnitude $x] / $fraction}]
}
# frequency in MHz at which GAIN falls to TARGET, bisected on a log scale from 1 kHz to 1 GHz
proc falls_to {gain target} {
    set low 1e3
    set high 1e9
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {[$gain $middle] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high) / 1e6}]
}
set hand [falls_to tap_gain [expr {1 / sqrt(2)}]]

# bench on the schematic
if {$log eq ""} {
    set log [run_on_schematic [file join build ladder_compare] pole "rppd_ladder schematic at typical" \
        $corner $bench $schematic]
}
set measured [read_figure $log tap_f3db_mhz]

# sizing model from the report's passives at typical
foreach library {poly loop} {
    source [file join $root sizing lib $library.tcl]
}
source [file join $root sizing design.tcl]
if {[catch {open $report r} handle]} {
    fail "no sizing report $report (make sizing)"
}
set report_text [read $handle]
close $handle
if {![regexp -line {^passives corner=typical r_divider_mohm=(\S+) c_divider_pf=(\S+) } $report_text -> r_report c_report]
        || ![string is double -strict $r_report] || ![string is double -strict $c_report]} {
    fail "no passives line at typical in $report"
}
set groups [dict get $design divider_groups]
# the bench has no input device on the tap
set passives [dict create r_group [expr {$r_report * 1e6 / $groups}] \
    c_group [expr {$c_report * 1e-12 / $groups}] c_input 0]
if {[catch {loop::divider $design $passives} polynomials]} {
    fail "the sizing divider does not evaluate: $polynomials"
}
lassign $polynomials numerator denominator
proc model_gain {frequency} {
    global numerator denominator
    set s [list 0.0 [expr {2 * acos(-1) * $frequency}]]
    lassign [poly::eval $numerator $s] a b
    lassign [poly::eval $denominator $s] c d
    return [expr {hypot($a, $b) / hypot($c, $d)}]
}
set model [falls_to model_gain [expr {[model_gain 1.0] / sqrt(2)}]]

set deviation [expr {$measured / $hand - 1}]
puts [format "ladder_compare: R %.5f Mohm, C %.5f pF, tap at %d of %d, by hand %.4f MHz, bench %.4f MHz, %+.2f %%" \
    [expr {$r_line / 1e6}] [expr {$c_line * 1e12}] $below $units $hand $measured [expr {100 * $deviation}]]
if {abs($deviation) > $tolerance} {
    fail [format "the bench is %+.2f %% from the hand figure, more than %.1f %%" \
        [expr {100 * $deviation}] [expr {100 * $tolerance}]]
}
set model_deviation [expr {$model / $measured - 1}]
puts [format "ladder_compare: sizing divider %.4f Mohm, %.4f pF in %d sections, %.4f MHz, %+.2f %% from the bench" \
    $r_report $c_report $groups $model [expr {100 * $model_deviation}]]
if {abs($model_deviation) > $sizing_tolerance} {
    fail [format "the sizing divider is %+.2f %% from the bench, more than %.1f %%" \
        [expr {100 * $model_deviation}] [expr {100 * $sizing_tolerance}]]
}
puts "ladder_compare: within [expr {100 * $tolerance}] % of the hand figure and [expr {100 * $sizing_tolerance}] % of the sizing divider"
