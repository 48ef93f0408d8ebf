# The start-up model against the charge balance of the gate, by hand: while vin ramps from 0 to
# 3.3 V in 100 us and vout is held at its level, the gate must rise with vin, so the currents
# into it must charge its capacitance to ground and to vout at 33 mV/us, (C_gate,vout +
# C_gate,ground) dvin/dt. Their mean from 60 us to 95 us of the ramp at slow_hot must agree with
# that within 10 %, and the gate must rise at vin's rate within 10 % as well.
set script startup_hand
set usage STEP_LIBRARY
set corner_name slow_hot
source [file join [file dirname [info script]] step_setup.tcl]

set ramp 3.3
set length 100e-6
set start [expr {1.0 / $ramp * $length}]
set from [expr {60e-6 - $start}]
set to [expr {95e-6 - $start}]
set charge 0.0
set previous ""
set gate_from ""
set gate_to ""
proc watch {t y branches} {
    global from to charge previous gate_from gate_to
    if {$previous ne "" && $t > $from && [lindex $previous 0] < $to} {
        set low [expr {max([lindex $previous 0], $from)}]
        set high [expr {min($t, $to)}]
        set current [expr {[dict get $branches second] + [dict get $branches follower] - [dict get $branches sink]
                           - [dict get $branches pulldown] + [dict get $branches pullup] + [dict get $branches comparator]}]
        set charge [expr {$charge + $current * ($high - $low)}]
    }
    if {$gate_from eq "" && $t >= $from} {
        set gate_from [list $t [lindex $y 1]]
    }
    if {$gate_to eq "" && $t >= $to} {
        set gate_to [list $t [lindex $y 1]]
    }
    set previous [list $t]
}

if {[catch {
    set c [step::context $design slow_hot $ramp]
    set step::watch watch
    set result [step::startup $c $ramp]
} message]} {
    fail "the model did not run: $message"
}
if {$gate_from eq "" || $gate_to eq ""} {
    fail "the run never reached the window of 60 us to 95 us"
}
set caps [dict get $c caps]
set slope [expr {$ramp / $length}]
set hand [expr {([dict get $caps vout:gate] + [dict get $caps gate:ground]) * $slope}]
set mean [expr {$charge / ($to - $from)}]
set gate_slope [expr {([lindex $gate_to 1] - [lindex $gate_from 1]) / ([lindex $gate_to 0] - [lindex $gate_from 0])}]
set text [format "mean gate current %.1f nA, by hand (%.3f pF + %.3f pF) x %.1f mV/us = %.1f nA; gate rises %.2f mV/us against vin's %.2f" \
    [expr {1e9 * $mean}] [expr {1e12 * [dict get $caps vout:gate]}] [expr {1e12 * [dict get $caps gate:ground]}] \
    [expr {1e-3 * $slope}] [expr {1e9 * $hand}] [expr {1e-3 * $gate_slope}] [expr {1e-3 * $slope}]]
if {abs($mean - $hand) > 0.1 * $hand} {
    fail "the gate's charge differs from the hand figure by more than 10 %: $text"
}
if {abs($gate_slope - $slope) > 0.1 * $slope} {
    fail "the gate does not follow vin within 10 %: $text"
}
puts "startup_hand: $text; they agree within 10 %"
