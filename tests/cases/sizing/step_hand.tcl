# The step model's integrator against the hand formula of one step: a 10 mA/us ramp on the
# output capacitance, with an ideal pull-down that gives the pass array the full 10 mA TAU
# after the ramp starts and nothing before. The lowest vout is then k tau^2 / (2 C_out) below
# its start, at TAU; the integrator must find both within 5 %.
# usage: tclsh step_hand.tcl ?TAU_NS? ?C_OUT_PF? ?STEP_LIBRARY?
proc fail {message} {
    puts "step_hand: FAIL: $message"
    exit 1
}
set root [file normalize [file join [file dirname [info script]] .. .. ..]]
lassign {40 111.5 ""} tau_ns c_pf library
lassign $argv tau_ns c_pf library
foreach {name default} {tau_ns 40 c_pf 111.5} {
    if {[set $name] eq ""} {
        set $name $default
    }
}
if {$library eq ""} {
    set library [file join $root sizing lib step.tcl]
}
if {![file readable $library]} {
    fail "no step library $library"
}
source $library
if {![string is double -strict $tau_ns] || ![string is double -strict $c_pf] || $tau_ns <= 0 || $c_pf <= 0} {
    fail "usage: tclsh step_hand.tcl ?TAU_NS? ?C_OUT_PF?, positive numbers"
}
set tau [expr {$tau_ns * 1e-9}]
set c_out [expr {$c_pf * 1e-12}]
set k 1e4
set start 0.2e-6

# The model reduced to vout alone, the other six nodes standing still. The pass current is
# folded into the load wave: the ramp k t until TAU, then the ramp less the full 10 mA.
proc step::slopes {c y load vin vin_slope} {
    global c_out
    list [expr {-$load / $c_out}] 0 0 0 0 0 0
}
proc step::currents {c y load vin} {
    dict create node [list [expr {-$load}] 0 0 0 0 0 0] pass 0.0 follower 0.0 pulldown 0.0 \
        vout1_leg 0.0 pullup 0.0 comparator 0.0 sink 0.0
}
set at [expr {$start + $tau}]
set wave [list $start 0 $at [expr {$k * $tau}] $at [expr {$k * $tau - 10e-3}] [expr {$start + 1e-6}] 0]
set y0 {1.2 0 0 0 0 0 0}
if {[catch {step::integrate {corner hand vin 1.4} $y0 $wave {0 1.4} [expr {$start + 1.2e-6}] {}} result]} {
    fail "the integrator stopped: $result"
}
lassign [dict get $result low] low when
set found [expr {1000 * (1.2 - $low)}]
set hand [expr {1000 * $k * $tau * $tau / (2 * $c_out)}]
set found_ns [expr {1e9 * ($when - $start)}]
set text [format "undershoot %.2f mV at %.1f ns, by hand k tau^2 / (2 C_out) = %.2f mV at %.1f ns" $found $found_ns $hand $tau_ns]
if {abs($found - $hand) > 0.05 * $hand} {
    fail "the undershoot differs from the hand figure by more than 5 %: $text"
}
if {abs($found_ns - $tau_ns) > 0.05 * $tau_ns} {
    fail "the time of the lowest vout differs from tau by more than 5 %: $text"
}
puts "step_hand: $text; they agree within 5 %"
