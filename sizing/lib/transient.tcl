# Load-step estimates of the transient paths on the pass gate
namespace eval transient {}

# source-gate voltage the pass device needs for CURRENT
proc transient::vsg {corner vin current} {
    dict get [devices::at_current $corner pass[loop::vname $vin] $current] vg
}

# Full step: the pull-down conducts DELAY after vout starts to fall and then moves the gate
# with current DRIVE until the pass device carries the load of that moment. The deficit of the
# ramp k t until then, over C_OUT, is the undershoot k tau^2 / (2 C_out). A SENSE of -1 is a
# release from START, where the excess charge gives the overshoot in the same way.
proc transient::droop {corner vin c_out c_gate drive k step start delay {sense 1}} {
    set tau $delay
    for {set iteration 0} {$iteration < 100} {incr iteration} {
        set reached [expr {$start + $sense * min($k * $tau, $step)}]
        set move [expr {abs([vsg $corner $vin $reached] - [vsg $corner $vin $start])}]
        set next [expr {$delay + $c_gate * $move / $drive}]
        if {abs($next - $tau) < 1e-13} break
        set tau $next
    }
    set edge [expr {$step / $k}]
    if {$tau <= $edge} {
        set charge [expr {$k * $tau * $tau / 2}]
    } else {
        set charge [expr {$step * ($tau - $edge / 2)}]
    }
    dict create tau $tau gate_move $move droop [expr {$charge / $c_out}]
}

# A detector still V_PARKED from conduction sees nothing until vout has fallen that far, which
# adds its own time to tau: the droop grows to (sqrt(V_parked) + sqrt(droop))^2.
proc transient::parked {droop v_parked} {
    expr {(sqrt($v_parked) + sqrt($droop)) ** 2}
}

# Gate current that keeps the full step's undershoot at LIMIT.
proc transient::needed_drive {corner vin c_out c_gate k limit start delay} {
    set tau [expr {sqrt(2 * $c_out * $limit / $k)}]
    set left [expr {$tau - $delay}]
    if {$left <= 0} {
        return Inf
    }
    set move [expr {[vsg $corner $vin [expr {$start + $k * $tau}]] - [vsg $corner $vin $start]}]
    expr {$c_gate * $move / $left}
}

# Small steps: the detection node is a high-pass of time constant HOLD_TAU, so a slow fall of
# vout reaches it only in part, and it fires once it has seen a fall of V_FIRE. The fall is
# followed in steps of at most 1 ns until the detector fires or 20 us after the ramp; without
# a firing the result is the fall at that time, since the loop's own help is left out.
proc transient::slow_step {corner vin c_out c_gate drive step edge start delay v_fire hold_tau} {
    set dt [expr {min(1e-9, $edge / 1000)}]
    set k [expr {$step / $edge}]
    set charge 0.0
    set detected 0.0
    set t 0.0
    set end [expr {$edge + 20e-6}]
    while {$t < $end} {
        set load [expr {min($k * $t, $step)}]
        set fall [expr {$load * $dt / $c_out}]
        set charge [expr {$charge + $load * $dt}]
        set detected [expr {$detected + $fall - $detected * $dt / $hold_tau}]
        set t [expr {$t + $dt}]
        if {$detected >= $v_fire} {
            # from here the full-step model: delay, then the gate slews to the load
            set reached [expr {$start + min($k * ($t + $delay), $step)}]
            set move [expr {[vsg $corner $vin $reached] - [vsg $corner $vin $start]}]
            set late [expr {$delay + $c_gate * $move / $drive}]
            set more [expr {$late * min($k * ($t + $late / 2), $step)}]
            return [dict create fired 1 at $t droop [expr {($charge + $more) / $c_out}]]
        }
    }
    dict create fired 0 at $t droop [expr {$charge / $c_out}]
}
