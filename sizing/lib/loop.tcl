# Operating point and loop gain of the LDO at one corner, supply and load
namespace eval loop {}

proc loop::fail {message} {
    return -code error "loop: $message"
}

proc loop::current {text} {
    if {![regexp {^([0-9.]+)([munp]?)$} $text -> number unit]} {
        fail "cannot read the current '$text'"
    }
    set scale [dict get {"" 1.0 m 1e-3 u 1e-6 n 1e-9 p 1e-12} $unit]
    return [expr {$number * $scale}]
}

# divider resistance, capacitance and output capacitance of the corner
proc loop::passives {design corner} {
    set units [expr {[dict get $design divider_groups] * [dict get $design divider_units_per_group]}]
    set r_unit [devices::value $corner r_unit]
    set c_unit [devices::value $corner c_res]

    # the input device on the tap, taken at the minimum tail
    set input [devices::at_current $corner pair [expr {[dict get $design tail_min] / 2}]]
    dict create \
        r_group [expr {$r_unit * [dict get $design divider_units_per_group]}] \
        c_group [expr {$c_unit * [dict get $design divider_units_per_group]}] \
        r_divider [expr {$r_unit * $units}] \
        c_divider [expr {$c_unit * $units}] \
        c_out [expr {[devices::value $corner c_cap] * [dict get $design output_units]}] \
        c_input [expr {[dict get $input cgg] + [dict get $input cgsol] + [dict get $input cgdol]}]
}

# Bias of every branch at pass current I_PASS: adaptive tail, outputs, follower and sink.
proc loop::bias {design corner pass_current} {
    set sense [expr {$pass_current / [dict get $design sense_ratio]}]
    set tail [expr {[dict get $design tail_min] + [dict get $design tail_per_sense] * $sense}]
    set pair [devices::at_current $corner pair [expr {$tail / 2}]]
    set boost [devices::at_current $corner boost [expr {$tail / 2}]]
    set diode_current [expr {$tail / 2 * (1 + [dict get $design boost_ratio])}]
    set load [devices::at_current $corner load $diode_current]
    set mirror [devices::at_current $corner mirror $diode_current]
    set main [expr {[dict get $design main_mirror] * $diode_current}]
    set second [expr {[dict get $design second_mirror] * $diode_current}]
    set main_n [devices::at_current $corner out_n $main]
    set main_p [devices::at_current $corner out_p $main]
    # the steering pair's gate on vout1, taken at the pull-down's current
    set steer [devices::at_current $corner steer $main]
    set second_n [devices::at_current $corner second_n $second]
    set second_p [devices::at_current $corner second_p $second]

    # cascoded main output, cascodes equal to the output devices
    set g_main [expr {[dict get $main_n gds] ** 2 / [dict get $main_n gm]
                      + [dict get $main_p gds] ** 2 / [dict get $main_p gm]}]
    set gm_input [expr {[dict get $pair gm] + [dict get $design boost_ratio] * [dict get $boost gm]}]

    dict create sense $sense tail $tail main $main second $second \
        gm_pair [dict get $pair gm] gm_boost [dict get $boost gm] gm_input $gm_input \
        gm_main [expr {[dict get $design main_mirror] * $gm_input}] \
        gm_second [expr {[dict get $design second_mirror] * $gm_input}] \
        g_main $g_main \
        g_second [expr {[dict get $second_n gds] + [dict get $second_p gds]}] \
        c_main [expr {[dict get $main_n cgdol] + [dict get $main_p cgdol] + [dict get $design vout1_wiring]
            + [dict get $steer cgg] + [dict get $steer cgsol] + [dict get $steer cgdol]}] \
        lambda_n [expr {[dict get $main_n gds] / [dict get $main_n id]}] \
        c_second [expr {[dict get $second_n cgdol] + [dict get $second_p cgdol]}] \
        p_load [expr {[dict get $load gm] / ([dict get $load cgg] + [dict get $load cgsol] + [dict get $load cgdol]
            + ([dict get $design main_mirror] + [dict get $design second_mirror]) * ([dict get $load cgg] + [dict get $load cgsol]))}] \
        p_mirror [expr {[dict get $mirror gm] / (2 * ([dict get $mirror cgg] + [dict get $mirror cgsol]) + [dict get $mirror cgdol])}] \
        p_boost [expr {[dict get $boost gm] / (2 * ([dict get $load cgg] + [dict get $load cgsol]) + [dict get $load cgdol])}]
}

# Operating point at one load: the pass device, the DC balance of the gate and vout1 (see
# balance.tcl), the follower at its solved current, and the OTA's bias.
proc loop::point {design corner vin load} {
    set passives [passives $design $corner]
    set divider_current [expr {[dict get $design vout] / [dict get $passives r_divider]}]
    set pass_current [expr {[current $load] + $divider_current}]
    set pass [devices::at_current $corner pass[vname $vin] $pass_current]
    set bias [bias $design $corner $pass_current]
    set vsg [dict get $pass vg]
    set vgate [expr {$vin - $vsg}]
    set state [balance::solve $design $corner $vin $load $pass_current $vgate]
    set follower [devices::at_gate $corner follower [expr {[dict get $state vout1] - $vgate}]]

    dict merge $state [dict create vin $vin load $load pass_current $pass_current \
        divider_current $divider_current vgate $vgate vsg $vsg \
        follower_current [dict get $state follower] pass $pass follower $follower bias $bias \
        passives $passives]
}

proc loop::vname {vin} {
    return [string map {. ""} $vin]
}

# 3 by 3 determinant of polynomial entries
proc loop::det3 {m} {
    lassign $m row0 row1 row2
    set total {0}
    foreach {i j k sign} {0 1 2 1  0 2 1 -1  1 0 2 -1  1 2 0 1  2 0 1 1  2 1 0 -1} {
        set term [poly::mul [poly::mul [lindex $row0 $i] [lindex $row1 $j]] [lindex $row2 $k]]
        set total [poly::add $total [poly::scale $term $sign]]
    }
    return $total
}

proc loop::det2 {m} {
    lassign $m row0 row1
    poly::add [poly::mul [lindex $row0 0] [lindex $row1 1]] \
        [poly::scale [poly::mul [lindex $row0 1] [lindex $row1 0]] -1]
}

# Divider from vout to the tap as a chain of RC sections, one per group, with the
# feed-forward capacitor across the groups above the tap; returns {num den} of tap/vout.
proc loop::divider {design passives} {
    set r [dict get $passives r_group]
    set c [dict get $passives c_group]
    set groups [dict get $design divider_groups]
    set tap [dict get $design divider_tap]
    set cff [dict get $design feedforward_cap]

    # lower chain, tap to vss, as the admittance y_num/y_den looking down from the tap; each
    # group is its resistor with half its capacitance at either end
    set half [list 0 [expr {$c / 2}]]
    set y_num {1}
    set y_den [list $r]
    set y_num [poly::add $y_num [poly::mul $half $y_den]]
    for {set group 1} {$group < $tap} {incr group} {
        set y_num [poly::add $y_num [poly::mul $half $y_den]]
        set y_den [poly::add $y_den [poly::scale $y_num $r]]
        set y_num [poly::add $y_num [poly::mul $half $y_den]]
    }
    set y_num [poly::add $y_num [poly::mul [list 0 [dict get $passives c_input]] $y_den]]

    # upper groups, vout to tap, each group's resistor with its capacitance split at its ends
    set upper_groups [expr {$groups - $tap}]
    set r_up [expr {$r * $upper_groups}]
    set c_up [expr {$c * $upper_groups}]
    set y_num [poly::add $y_num [poly::mul [list 0 [expr {$c_up / 2}]] $y_den]]
    # tap/vout = y_up / (y_up + y_down), y_up = (1 + s r_up cff) / r_up
    set up_num [list 1 [expr {$r_up * $cff}]]
    set num [poly::mul $up_num $y_den]
    set den [poly::add $num [poly::scale $y_num $r_up]]
    list $num $den
}

# Loop gain at one point: forward path by nodal analysis, times the OTA's mirror poles and
# the divider. Returns {dc zeros poles} with the roots of every factor found apart.
proc loop::gain {design point} {
    set pass [dict get $point pass]
    set follower [dict get $point follower]
    set bias [dict get $point bias]
    set passives [dict get $point passives]
    set cc [dict get $design cc]
    set cc2 [dict get $design cc2]

    set gm_pass [dict get $pass gm]
    set c_gd [expr {[dict get $pass cgd] + [dict get $pass cgdol]}]
    set c_gate [expr {[dict get $pass cgg] + [dict get $pass cgsol] + [dict get $pass cgdol] - $c_gd}]
    set g_out [expr {[dict get $pass gds] + 1.0 / [dict get $passives r_divider]}]
    set c_out [expr {[dict get $passives c_out] + [dict get $passives c_divider] / 2}]

    set gm_f [dict get $follower gm]
    set g_f [dict get $follower gds]
    set c_gs_f [expr {[dict get $follower cgg] + [dict get $follower cgsol] - [dict get $follower cgd]}]
    set c_gd_f [expr {[dict get $follower cgd] + [dict get $follower cgdol]}]

    # a sink copied from the sensed pass current grows as the gate falls, a negative conductance
    set sensed_sink 0.0
    if {[dict exists $design sensed_sink_ratio]} {
        set sensed_sink [expr {[dict get $design sensed_sink_ratio] * $gm_pass}]
    }
    # the sink: its output conductance, the part f of the pull-down's signal it copies, and the
    # steering pair's transconductance from vout1
    set sink [dict get $point sink]
    set g_sink [expr {$sink * [dict get $bias lambda_n]}]
    set sink_gm [expr {[dict get $point steer] * [dict get $point e_sink] * [dict get $design sink_per_pulldown] * [dict get $bias gm_main] / 2}]
    set g_steer [dict get $point g_steer]
    set g_gate [expr {[dict get $bias g_second] + $gm_f + $g_f + $g_sink - $sensed_sink}]
    set c_gate_node [expr {$c_gate + $c_gd + $cc2 + $c_gs_f + [dict get $bias c_second] + [dict get $design gate_wiring]}]
    set miller [expr {$c_gd + $cc2}]

    if {![dict get $point railed]} {
        # nodes vout, gate, vout1; vout1 drives the gate through the follower and through the
        # steering pair, both in the same sense
        set y [list \
            [list [list $g_out [expr {$c_out + $miller + $cc}]] [list $gm_pass [expr {-$miller}]] [list 0 [expr {-$cc}]]] \
            [list [list 0 [expr {-$miller}]] [list $g_gate $c_gate_node] [list [expr {-$gm_f - $g_steer}] [expr {-$c_gs_f}]]] \
            [list [list 0 [expr {-$cc}]] [list 0 [expr {-$c_gs_f}]] \
                  [list [dict get $bias g_main] [expr {[dict get $bias c_main] + $cc + $c_gs_f + $c_gd_f}]]]]
        set inject [list 0 [expr {[dict get $bias gm_second] + $sink_gm}] [dict get $bias gm_main]]
        set den [det3 $y]
        set replaced [list \
            [lreplace [lindex $y 0] 0 0 [list [lindex $inject 0]]] \
            [lreplace [lindex $y 1] 0 0 [list [lindex $inject 1]]] \
            [lreplace [lindex $y 2] 0 0 [list [lindex $inject 2]]]]
        set num [det3 $replaced]
    } else {
        # nodes vout and gate; the railed main output holds vout1 and cc at vin, and the
        # starved sink still copies its part f of the pull-down's signal
        set y [list \
            [list [list $g_out [expr {$c_out + $miller + $cc}]] [list $gm_pass [expr {-$miller}]]] \
            [list [list 0 [expr {-$miller}]] [list $g_gate $c_gate_node]]]
        set inject [list 0 [expr {[dict get $bias gm_second] + $sink_gm}]]
        set den [det2 $y]
        set num [det2 [list \
            [lreplace [lindex $y 0] 0 0 [list [lindex $inject 0]]] \
            [lreplace [lindex $y 1] 0 0 [list [lindex $inject 1]]]]]
    }

    # the OTA's own poles: boost diodes, first-stage loads, and the mirror that turns half the
    # signal round (pole-zero pair an octave apart)
    set p_load [dict get $bias p_load]
    set p_mirror [dict get $bias p_mirror]
    set p_boost [dict get $bias p_boost]
    set gm_pair [dict get $bias gm_pair]
    set gm_boost [expr {[dict get $bias gm_input] - $gm_pair}]
    set ota_num [poly::mul [list [expr {$gm_pair + $gm_boost}] [expr {$gm_pair / $p_boost}]] \
        [list 1 [expr {0.5 / $p_mirror}]]]
    set ota_den [poly::mul [poly::mul [list [expr {$gm_pair + $gm_boost}] [expr {($gm_pair + $gm_boost) / $p_boost}]] \
        [list 1 [expr {1.0 / $p_load}]]] [list 1 [expr {1.0 / $p_mirror}]]]

    lassign [divider $design $passives] beta_num beta_den

    # L = -beta * vout / v_fb, with v_fb the amplifier's inverting input
    set factors [list [list $num $den] [list $ota_num $ota_den] [list $beta_num $beta_den]]
    set dc -1.0
    set zeros {}
    set poles {}
    foreach factor $factors {
        lassign $factor n d
        set n [poly::trim $n]
        set d [poly::trim $d]
        set dc [expr {$dc * [lindex $n 0] / [lindex $d 0]}]
        if {[llength $n] > 1} {
            lappend zeros {*}[poly::roots $n]
        }
        if {[llength $d] > 1} {
            lappend poles {*}[poly::roots $d]
        }
    }
    dict create dc $dc zeros $zeros poles $poles beta [expr {[lindex $beta_num 0] / [lindex $beta_den 0]}] \
        c_gate $c_gate c_gate_node $c_gate_node g_gate $g_gate gm_gate [lindex $inject 1] g_steer $g_steer
}

# The reference thesis's loop forms (chapter 3.4) with our values: equation 2.9 while the
# main output sits on its rail, equation 2.10 once the follower conducts. Both are two real
# poles over a DC gain, the poles in the order of the thesis's factors. The gain is taken
# with the divider's DC ratio, which the thesis leaves out, so that the margin compares with
# the full model's.
proc loop::thesis_form {design point gain} {
    set pass [dict get $point pass]
    set bias [dict get $point bias]
    set passives [dict get $point passives]
    set follower [dict get $point follower]

    set gm_pass [dict get $pass gm]
    set r_load [expr {1.0 / ([dict get $pass gds] + 1.0 / [dict get $passives r_divider])}]
    set c_load [expr {[dict get $passives c_out] + [dict get $passives c_divider] / 2}]
    set c_gate_mp [expr {[dict get $pass cgg] + [dict get $pass cgsol] + [dict get $pass cgdol]}]
    set c_gate_buffer [expr {[dict get $follower cgg] + [dict get $follower cgsol] + [dict get $follower cgdol]}]
    set r_out1 [expr {1.0 / [dict get $bias g_main]}]
    set r_out2 [expr {1.0 / [dict get $gain g_gate]}]
    set cc [dict get $design cc]

    if {[dict get $point railed]} {
        set form 2.9
        set gm_ota [dict get $bias gm_second]
        set dc [expr {$gm_ota * $gm_pass * $r_load * $r_out2}]
        set p1 [expr {1.0 / ($c_load * $r_load)}]
        set p2 [expr {1.0 / ($c_gate_mp * $r_out2)}]
    } else {
        set form 2.10
        set gm_ota [dict get $bias gm_main]
        set dc [expr {$gm_ota * $gm_pass * $r_load * $r_out1}]
        set p1 [expr {$gm_pass * $cc / ($c_gate_buffer * $c_load)}]
        set p2 [expr {1.0 / ($gm_pass * $cc * $r_out1 * $r_load)}]
    }
    dict create form $form gm_ota $gm_ota gm_pass $gm_pass r_load $r_load r_out1 $r_out1 r_out2 $r_out2 \
        c_load $c_load c_gate_mp $c_gate_mp c_gate_buffer $c_gate_buffer cc $cc beta [dict get $gain beta] \
        dc [expr {$dc * [dict get $gain beta]}] poles [list [list [expr {-$p1}] 0.0] [list [expr {-$p2}] 0.0]]
}
