# The step model's start-up at no load run long past the ramp, against the DC balance's level
set script startup_long
set usage "?-step STEP_LIBRARY? CORNER RAMP_V END_S SAMPLE_S ?key=value ...?"
set root [file normalize [file join [file dirname [info script]] .. .. ..]]
proc fail {message} {
    global script
    puts "$script: FAIL: $message"
    exit 1
}

# The end must lie this close to the DC balance's level. A model that counts each output's
# drain factor only once still carries the paths' standing currents, which leave vout 0.27 %
# above that level 5 ms after the ramp at slow_hot, 3.3 V. The lowest comparator threshold is
# 1.14 %, so a hold on a threshold can never pass.
set tolerance_pct 0.5

# arguments
set words $argv
set library [file join $root sizing lib step.tcl]
if {[lindex $words 0] eq "-step"} {
    if {[llength $words] < 2} {
        fail "usage: tclsh tests/cases/sizing/$script.tcl $usage"
    }
    set library [lindex $words 1]
    set words [lrange $words 2 end]
}
if {[llength $words] < 4} {
    fail "usage: tclsh tests/cases/sizing/$script.tcl $usage"
}
lassign $words corner_name ramp end sample
foreach {label value} [list RAMP_V $ramp END_S $end SAMPLE_S $sample] {
    if {![string is double -strict $value] || $value <= 0} {
        fail "$label is '$value', not a positive number"
    }
}
if {$sample > $end} {
    fail "SAMPLE_S $sample is longer than END_S $end"
}
if {$end / $sample > 1000} {
    fail "END_S / SAMPLE_S is [expr {round($end / $sample)}], more than 1000 samples"
}
set overrides {}
foreach setting [lrange $words 4 end] {
    if {![regexp {^([a-z_0-9]+)=(\S+)$} $setting -> key value] || ![string is double -strict $value]} {
        fail "an override is key=number, not '$setting'"
    }
    lappend overrides $key $value
}

set argv [list $library]
set usage STEP_LIBRARY
source [file join [file dirname [info script]] step_setup.tcl]
if {$ramp ni [dict get $design supplies]} {
    fail "RAMP_V is one of the design's supplies ([dict get $design supplies]), not $ramp"
}

# context and overrides
if {[catch {step::context $design $corner_name $ramp} c]} {
    fail "the model did not run: $c"
}
# the design's step limit covers the 1.1 ms of a start-up of make sizing, so it is given for
# every millisecond here
dict set c max_steps [expr {[dict get $design step_limit] * max(1, int(ceil($end / 1e-3)))}]
foreach {key value} $overrides {
    if {![dict exists $c $key] || ![string is double -strict [dict get $c $key]]} {
        fail "no number $key in the model's context"
    }
    dict set c $key $value
    puts "override $key = $value"
}

# DC balance and comparator
if {[catch {loop::point $design $corner_name $ramp 0} point]} {
    fail "no DC balance: $point"
}
set level [expr {[dict get $design vout] + [dict get $point offset] / [dict get $c beta]}]
set threshold_pct [expr {100 * [dict get $c nvt_cmp] * log([dict get $c cmp_ratio]) / [dict get $c vref]}]
puts "corner $corner_name, ramp to $ramp V, run to [format %g [expr {1e6 * $end}]] us after the ramp, step library $library"
puts [format "DC balance at no load: vout %.5f V (x %.5f, input error %.4f mV); comparator threshold %+.3f %%" \
    $level [dict get $point x] [expr {1e3 * [dict get $point offset]}] $threshold_pct]

# start-up as step::startup, run on to END_S after the ramp
lassign [step::startup_start $c $ramp] y0 vin_wave ramp_end
set marks {}
for {set k 1} {$k * $sample <= $end * (1 + 1e-9)} {incr k} {
    lappend marks [expr {$ramp_end + $k * $sample}]
}
if {[catch {step::integrate $c $y0 {0 0} $vin_wave [expr {$ramp_end + $end}] \
        [list $ramp_end {*}$marks] {} Inf 1e-6} result]} {
    fail "the run did not finish: $result"
}

# samples
foreach mark $marks {
    lassign [dict get $result kept $mark] vout gate v1
    puts [format "t %7.1f us after the ramp: vout %.5f V (%+.4f %%), gate %.2f mV below vin, vout1 %.4f V" \
        [expr {1e6 * ($mark - $ramp_end)}] $vout [expr {100 * ($vout / [dict get $design vout] - 1)}] \
        [expr {1e3 * ($ramp - $gate)}] $v1]
}
lassign [dict get $result high] high high_at
puts [format "highest vout %.5f V at %.2f us after the model's start, %d steps" $high [expr {1e6 * $high_at}] [dict get $result steps]]

# The output currents are read from the library's own currents with the split forced to +1
# and -1, so that the factor it applies beyond the DC balance's shows whatever its form.
proc output_factors {c y vin} {
    set quiet [dict merge $c {cmp_gain 0 cmp_vout1_gain 0 vout1_leg 0}]
    set branches [step::currents $c $y 0 $vin]
    set tail [expr {[dict get $c tail_min] + [dict get $c tail_per_sense] * [dict get $branches pass] / [dict get $c sense_ratio]}]
    set d [expr {$tail * (1 + [dict get $c boost_ratio]) / 2}]
    set second [expr {[dict get $c second_mirror] * $d}]
    set main [expr {[dict get $c main_mirror] * $d}]
    set high [step::currents [dict replace $quiet atanh_rest 60.0] $y 0 $vin]
    set low [step::currents [dict replace $quiet atanh_rest -60.0] $y 0 $vin]
    dict create tail $tail second $second main $main \
        up [expr {[dict get $high second] / (2 * $second)}] \
        down [expr {-[dict get $low second] / (2 * $second)}] \
        main_up [expr {[lindex [dict get $high node] 2] / (2 * $main)}] \
        main_down [expr {-[lindex [dict get $low node] 2] / (2 * $main)}]
}

proc beyond {total factor} {
    expr {$factor == 0 ? 0.0 : $total / $factor}
}

proc agrees {sum node scale} {
    expr {abs($sum - $node) <= 1e-9 * $scale + 1e-18}
}

# end state
set y [dict get $result state]
lassign $y vout gate v1 sd ad su bu
set branches [step::currents $c $y 0 $ramp]
set node [dict get $branches node]
set factors [output_factors $c $y $ramp]
set x [expr {tanh([dict get $c atanh_rest] + [dict get $c beta] * ($vout - [dict get $c vout_rest]) / (2 * [dict get $c nvt_pair]))}]
set second_up [expr {[dict get $factors second] * (1 + $x) * [dict get $factors up]}]
set second_down [expr {[dict get $factors second] * (1 - $x) * [dict get $factors down]}]
set main_up [expr {[dict get $factors main] * (1 + $x) * [dict get $factors main_up]}]
set main_down [expr {[dict get $factors main] * (1 - $x) * [dict get $factors main_down]}]
set without [step::currents [dict replace $c cmp_vout1_gain 0] $y 0 $ramp]
set comparator_vout1 [expr {[lindex $node 2] - [lindex [dict get $without node] 2]}]
set gate_terms [list $second_up [expr {-$second_down}] [dict get $branches follower] [expr {-[dict get $branches sink]}] \
    [dict get $branches pullup] [expr {-[dict get $branches pulldown]}] [dict get $branches comparator]]
set vout1_terms [list $main_up [expr {-$main_down}] [expr {-[dict get $branches vout1_leg]}] $comparator_vout1]
foreach {label terms index} [list gate $gate_terms 1 vout1 $vout1_terms 2] {
    set sum 0.0
    set scale 0.0
    foreach term $terms {
        set sum [expr {$sum + $term}]
        set scale [expr {$scale + abs($term)}]
    }
    if {![agrees $sum [lindex $node $index] $scale]} {
        fail [format "the terms of %s add up to %.4g A, the model's node current is %.4g A" $label $sum [lindex $node $index]]
    }
}

proc na {value} {
    format %+.4f [expr {1e9 * $value}]
}
puts "end state:"
puts [format "  vout %.5f V (%+.3f %%), gate %.4f V (%.1f mV below vin), vout1 %.4f V, sense_down %.4f V, out_down %.4f V, sense_up %.4f V, out_up %.4f V" \
    $vout [expr {100 * ($vout / [dict get $design vout] - 1)}] $gate [expr {1e3 * ($ramp - $gate)}] $v1 $sd $ad $su $bu]
set leakage [devices::grid_current $corner_name pass_grid 0.0 [expr {$ramp - $vout}]]
puts [format "  vout: pass %.4f nA (%.4f nA of it leakage at zero source-gate voltage), divider %.4f nA, net %s nA" \
    [expr {1e9 * [dict get $branches pass]}] [expr {1e9 * $leakage}] [expr {1e9 * $vout / [dict get $c r_div]}] [na [lindex $node 0]]]
puts [format "  amplifier: tail %.3f nA, split x %.5f (%.5f at rest)" [expr {1e9 * [dict get $factors tail]}] $x [dict get $c x_rest]]
puts [format "  gate: second output up %s nA (drain factor %.5f, rail %.4f), down %s nA (drain factor %.5f, rail %.4f), follower %s nA, sink %s nA, pull-up %s nA, gate legs %s nA, comparator %s nA" \
    [na $second_up] [dict get $c e_up] [beyond [dict get $factors up] [dict get $c e_up]] \
    [na [expr {-$second_down}]] [dict get $c e_down] [beyond [dict get $factors down] [dict get $c e_down]] \
    [na [dict get $branches follower]] [na [expr {-[dict get $branches sink]}]] [na [dict get $branches pullup]] \
    [na [expr {-[dict get $branches pulldown]}]] [na [dict get $branches comparator]]]
puts [format "  vout1: main output up %s nA (rail %.4f), down %s nA (rail %.4f), vout1 legs %s nA, comparator %s nA" \
    [na $main_up] [dict get $factors main_up] [na [expr {-$main_down}]] [dict get $factors main_down] \
    [na [expr {-[dict get $branches vout1_leg]}]] [na $comparator_vout1]]

# verdict
set error_pct [expr {100 * ($vout / $level - 1)}]
set text [format "vout %.5f V at %g us after the ramp, %+.3f %% from the DC balance's %.5f V (comparator threshold %+.3f %%)" \
    $vout [expr {1e6 * $end}] $error_pct $level $threshold_pct]
if {abs($error_pct) > $tolerance_pct} {
    fail "$text; it does not settle within $tolerance_pct %"
}
puts "$script: $text; it settles within $tolerance_pct %"
