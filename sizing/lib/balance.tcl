# DC balance of the pass gate and of vout1 at one point, from the device sweeps.
#
# The first stage splits its current D = tail (1 + boost) / 2 per side as D (1 + x) toward the
# pull-ups and D (1 - x) toward the pull-downs; x is what the input error buys. The second
# output gives m2 D (1 + x) up and m2 D (1 - x) down into the gate, each scaled by its drain
# factor (its drain voltage against that of the diode it copies). The main output's pull-down
# carries m1 D (1 - x). A steering pair, its tail a copy of that pull-down, compares vout1 with
# v_steer = v_top - steer_drop, where v_top = vin - two saturation voltages of the cascoded
# pull-up is the top of vout1's range. The side at v_steer feeds the sink's mirror, so the sink
# is S times the pull-down current times the part f of the tail that side takes, and starves
# while vout1 sits at its top rail. The follower gives its current at vout1 - v_gate.
#
# Off the rail, x is what the cascoded main output needs to hold vout1 (tiny) and vout1 is
# found where the gate's currents balance. On the rail (vout1 = v_top, the least it can be
# there, which gives the largest sink), x is solved from the gate's balance.
namespace eval balance {
    # the largest split the pair can give before one side starves
    variable x_limit 0.999
    # part of the sink's full current from which the sink counts as fully on (heavy mode)
    variable heavy_fraction 0.9
}

proc balance::fail {where message} {
    return -code error "balance: no DC balance at $where: $message"
}

# Part of TAIL that the side of a pair at the lower gate takes, the other gate being DV
# higher (DV = vout1 - v_steer), from the sweep of DEVICE: the common source is found by
# bisection where both sides together carry the tail.
proc balance::steer_fraction {corner device tail dv} {
    set low [expr {max($dv, 0.0) - 1.0}]
    set high [expr {1.6 + min($dv, 0.0)}]
    set total_low [expr {[devices::id_at_gate $corner $device $low] + [devices::id_at_gate $corner $device [expr {$low - $dv}]]}]
    set total_high [expr {[devices::id_at_gate $corner $device $high] + [devices::id_at_gate $corner $device [expr {$high - $dv}]]}]
    if {!($total_low < $tail && $total_high > $tail)} {
        error [format "the steering pair cannot carry a tail of %.3g A in its sweep at %s" $tail $corner]
    }
    for {set k 0} {$k < 60} {incr k} {
        set middle [expr {($low + $high) / 2}]
        set total [expr {[devices::id_at_gate $corner $device $middle] + [devices::id_at_gate $corner $device [expr {$middle - $dv}]]}]
        if {$total < $tail} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set a [devices::id_at_gate $corner $device $low]
    set b [devices::id_at_gate $corner $device [expr {$low - $dv}]]
    expr {$b / ($a + $b)}
}

# Drain factor of a cascoded output: the device's own factor, its excess divided by the
# cascode's gain (CASCODE is gds / gm of the output device).
proc balance::cascoded {corner sweep current vds reference cascode} {
    expr {1 + ([devices::drain_factor $corner $sweep $current $vds $reference] - 1) * $cascode}
}

# Input error that splits a pair of tail TAIL as (1 + x) : (1 - x), from the pair's sweep.
proc balance::offset {corner tail x} {
    if {$x == 0} {
        return 0.0
    }
    set up [devices::at_current $corner pair [expr {$tail / 2 * (1 + $x)}]]
    set down [devices::at_current $corner pair [expr {$tail / 2 * (1 - $x)}]]
    expr {[dict get $up vg] - [dict get $down vg]}
}

# The state at one point. PASS_CURRENT and VGATE come from the pass device's sweep. Every
# failure names the point.
proc balance::solve {design corner vin load pass_current vgate} {
    if {[catch {state $design $corner $vin $load $pass_current $vgate} result]} {
        if {![string match "balance: no DC balance at *" $result]} {
            set result "balance: no DC balance at corner=$corner vin=$vin iload=$load: $result"
        }
        return -code error $result
    }
    return $result
}

proc balance::state {design corner vin load pass_current vgate} {
    variable x_limit
    variable heavy_fraction
    set where "corner=$corner vin=$vin iload=$load"

    set tail [expr {[dict get $design tail_min] + [dict get $design tail_per_sense] * $pass_current / [dict get $design sense_ratio]}]
    set d [expr {$tail * (1 + [dict get $design boost_ratio]) / 2}]
    set m1 [dict get $design main_mirror]
    set m2 [dict get $design second_mirror]
    set s [dict get $design sink_per_pulldown]
    set v_load [dict get [devices::at_current $corner load $d] vg]
    set v_mirror [dict get [devices::at_current $corner mirror $d] vg]
    set main_p [devices::at_current $corner out_p [expr {$m1 * $d}]]
    set main_n [devices::at_current $corner out_n [expr {$m1 * $d}]]
    set headroom [expr {2 * [dict get $main_p vdss]}]
    set v_top [expr {$vin - $headroom}]
    set v_steer [expr {$v_top - [dict get $design steer_drop]}]

    # drain factors of the second output and the sink at the gate's voltage
    set e_up [devices::drain_factor $corner second_p_drain [expr {$m2 * $d}] [expr {$vin - $vgate}] $v_load]
    set e_down [devices::drain_factor $corner second_n_drain [expr {$m2 * $d}] $vgate $v_mirror]
    if {[dict get $design second_n_cascode]} {
        # a cascode on the second output's pull-down divides its drain factor's excess by the
        # cascode's gain
        set second_n [devices::at_current $corner second_n [expr {$m2 * $d}]]
        set e_down [expr {1 + ($e_down - 1) * [dict get $second_n gds] / [dict get $second_n gm]}]
    }
    set e_sink [devices::drain_factor $corner out_n_drain [expr {$m1 * $d}] $vgate $v_mirror]
    # the cascoded main output: its drain factor less by the cascode's gain
    set cascode_n [expr {[dict get $main_n gds] / [dict get $main_n gm]}]
    set cascode_p [expr {[dict get $main_p gds] / [dict get $main_p gm]}]

    # every current at vout1 = V1 and split X
    set up_full [expr {$m2 * $d * $e_up}]
    set down_full [expr {$m2 * $d * $e_down}]
    set currents [list apply {{corner d m1 s vgate v_mirror v_steer e_sink cascode_n up_full down_full x v1} {
        set e_pd [balance::cascoded $corner out_n_drain [expr {$m1 * $d}] $v1 $v_mirror $cascode_n]
        set pulldown [expr {$m1 * $d * (1 - $x) * $e_pd}]
        set f [balance::steer_fraction $corner steer $pulldown [expr {$v1 - $v_steer}]]
        set follower [devices::id_at_gate $corner follower [expr {$v1 - $vgate}]]
        set sink [expr {$s * $pulldown * $f * $e_sink}]
        set up [expr {$up_full * (1 + $x)}]
        set down [expr {$down_full * (1 - $x)}]
        dict create pulldown $pulldown f $f follower $follower sink $sink up $up down $down \
            net [expr {$up - $down + $follower - $sink}] e_pd $e_pd
    }} $corner $d $m1 $s $vgate $v_mirror $v_steer $e_sink $cascode_n $up_full $down_full]

    # off the rail, x holds the main output's pull-up and pull-down equal at V1
    set heavy_x [list apply {{corner d m1 vin v_load v_mirror cascode_n cascode_p v1} {
        set e_pd [balance::cascoded $corner out_n_drain [expr {$m1 * $d}] $v1 $v_mirror $cascode_n]
        set e_pu [balance::cascoded $corner out_p_drain [expr {$m1 * $d}] [expr {$vin - $v1}] $v_load $cascode_p]
        expr {($e_pd - $e_pu) / ($e_pd + $e_pu)}
    }} $corner $d $m1 $vin $v_load $v_mirror $cascode_n $cascode_p]

    set at_top [{*}$currents [{*}$heavy_x $v_top] $v_top]
    if {[dict get $at_top net] >= 0} {
        # off the rail: the gate's net current rises with vout1, so bisect between the top and
        # a point below both the gate and the top, where the follower is off
        set low [expr {max(0.05, min($vgate, $v_top) - 0.3)}]
        set high $v_top
        set at_low [{*}$currents [{*}$heavy_x $low] $low]
        if {[dict get $at_low net] > 0} {
            fail $where [format "the gate takes %.3g A more than the sink can carry even with vout1 at %.3f V" [dict get $at_low net] $low]
        }
        while {$high - $low > 1e-6} {
            set middle [expr {($low + $high) / 2}]
            if {[dict get [{*}$currents [{*}$heavy_x $middle] $middle] net] < 0} {
                set low $middle
            } else {
                set high $middle
            }
        }
        set v1 [expr {($low + $high) / 2}]
        set x [{*}$heavy_x $v1]
        set state [{*}$currents $x $v1]
        set railed 0
    } else {
        # on the rail: the gate's balance is linear in x but for the steering pair's tail,
        # which follows the pull-down; a few rounds settle it
        set v1 $v_top
        set x 0.0
        for {set round 0} {$round < 8} {incr round} {
            set state [{*}$currents $x $v1]
            set sink_full [expr {[dict get $state sink] / (1 - $x)}]
            set next [expr {($down_full + $sink_full - $up_full - [dict get $state follower])
                            / ($up_full + $down_full + $sink_full)}]
            if {$next >= $x_limit} {
                fail $where [format "the first stage would need a split of %.4f, all its current on one side" $next]
            }
            set x $next
        }
        set state [{*}$currents $x $v1]
        if {abs([dict get $state net]) > 1e-3 * [dict get $state up] + 1e-15} {
            fail $where [format "the gate's currents do not settle (net %.3g A)" [dict get $state net]]
        }
        set railed 1
    }

    # the steering pair's signal: d(sink)/d(vout1), negative, so the gate sees it in the
    # follower's sense
    set step 1e-3
    set f_above [balance::steer_fraction $corner steer [dict get $state pulldown] [expr {$v1 + $step - $v_steer}]]
    set f_below [balance::steer_fraction $corner steer [dict get $state pulldown] [expr {$v1 - $step - $v_steer}]]
    set g_steer [expr {$s * [dict get $state pulldown] * $e_sink * ($f_below - $f_above) / (2 * $step)}]

    if {$railed} {
        set mode light
    } elseif {[dict get $state f] < $heavy_fraction} {
        set mode handover
    } else {
        set mode heavy
    }
    dict create mode $mode railed $railed x $x offset [offset $corner $tail $x] tail $tail d $d \
        vout1 $v1 v_top $v_top v_steer $v_steer headroom $headroom v_load $v_load v_mirror $v_mirror \
        follower [dict get $state follower] sink [dict get $state sink] pulldown [dict get $state pulldown] \
        steer [dict get $state f] g_steer $g_steer second_up [dict get $state up] second_down [dict get $state down] \
        second [expr {$m2 * $d}] e_up $e_up e_down $e_down e_sink $e_sink
}
