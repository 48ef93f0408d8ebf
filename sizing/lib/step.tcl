# Time-domain model of the LDO's three nodes (vout, the pass gate and vout1) with the two
# transient paths and the start-up comparator, integrated from a solved operating point.
#
# Nodes: vout, gate, vout1; sense_down and out_down of the pull-down's detector; sense_up and
# out_up of the pull-up's detector. Every device current comes from the corner's sweeps:
# the pass array, the follower and the detector devices from grids of gate and drain
# voltage (devices::grid_current), the follower from its gate sweep. The amplifier's outputs
# are its branch currents at the solved point, split by the input pair as a weak-inversion
# pair (tanh of the input error over 2 n Vt, n Vt = id / gm of the pair at its rest), with the
# tail following the sensed pass current at once. The node capacitances are those of the
# sweeps at the solved point, held constant. doc/sizing.md gives the circuits and the reasons.
namespace eval step {
    variable watch {}
    variable nodes {vout gate vout1 sense_down out_down sense_up out_up}
    # local error allowed per step, in volts, and the most steps one run may take
    variable tolerance 2e-4
    variable max_steps 40000
    variable first_step 1e-10
    variable longest_step 2e-7
    # accepted steps between two Jacobians
    variable jacobian_every 4
}

proc step::fail {message} {
    return -code error "step: $message"
}

# gate voltage at which grid device NAME carries CURRENT at drain voltage VD, by bisection
proc step::gate_for {corner name current vd {low -0.5} {high 3.38}} {
    if {[devices::grid_current $corner $name $high $vd] < $current} {
        fail [format "%s at %s never carries %.3g A at a drain voltage of %.3f V" $name $corner $current $vd]
    }
    for {set k 0} {$k < 60} {incr k} {
        set middle [expr {($low + $high) / 2}]
        if {[devices::grid_current $corner $name $middle $vd] < $current} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {($low + $high) / 2}
}

# gate-sweep capacitance of a device at CURRENT: its whole gate with both overlaps
proc step::gate_cap {corner name current} {
    set at [devices::at_current $corner $name $current]
    expr {[dict get $at cgg] + [dict get $at cgsol] + [dict get $at cgdol]}
}

# Everything one run needs at CORNER and supply VIN: constants, rest voltages of the
# detectors, capacitances, and the starting points at no load and at full load.
proc step::context {design corner vin} {
    set c [dict create corner $corner vin $vin max_steps [dict get $design step_limit]]
    set rest_point [loop::point $design $corner $vin 0]
    set passives [dict get $rest_point passives]
    set down [dict get $design down]
    set up [dict get $design up]
    set start [dict get $design startup]

    # divider and feedback
    set beta [expr {double([dict get $design divider_tap]) / [dict get $design divider_groups]}]
    dict set c beta $beta
    dict set c vref [dict get $design vref]
    dict set c vout_rest [dict get $design vout]
    dict set c r_div [dict get $passives r_divider]

    # the amplifier at its solved no-load point
    set x_rest [dict get $rest_point x]
    dict set c x_rest $x_rest
    dict set c atanh_rest [expr {0.5 * log((1 + $x_rest) / (1 - $x_rest))}]
    set pair [devices::at_current $corner pair [expr {[dict get $rest_point tail] / 2}]]
    dict set c nvt_pair [expr {[dict get $pair id] / [dict get $pair gm]}]
    foreach key {tail_min tail_per_sense sense_ratio boost_ratio main_mirror second_mirror sink_per_pulldown} {
        dict set c $key [dict get $design $key]
    }
    foreach key {e_up e_down e_sink} {
        dict set c $key [dict get $rest_point $key]
    }
    dict set c steer_below [expr {$vin - [dict get $rest_point v_steer]}]

    # the steering pair's split against vout1 - v_steer, at the pull-down's rest current
    set pulldown [expr {max([dict get $rest_point pulldown], 1e-12)}]
    set table {}
    for {set k -160} {$k <= 160} {incr k} {
        lappend table [balance::steer_fraction $corner steer $pulldown [expr {$k * 0.005}]]
    }
    dict set c steer_table $table

    # pull-down detector: an n-type input on sense_down whose replica sets it to carry
    # sink_ratio times the stage's bias, against a p-type load of the bias on out_down, so that
    # out_down sits low at rest and rises once sense_down has fallen n Vt ln(sink_ratio); the
    # hold follower at its nanoampere bias
    set rest_d [dict get $down rest]
    dict set c rest_d $rest_d
    dict set c hold_d [dict get $down hold]
    dict set c gate_leg [dict get $down gate_leg]
    dict set c vout1_leg [dict get $down vout1_leg]
    dict set c load_gate_d [gate_for $corner up_unit_grid $rest_d 0.6]
    set s_d [gate_for $corner det_n_grid [expr {[dict get $down sink_ratio] * $rest_d}] 0.6]
    set low 0.0
    set high 1.0
    for {set k 0} {$k < 50} {incr k} {
        set middle [expr {($low + $high) / 2}]
        set taken [expr {[devices::grid_current $corner det_n_grid $s_d $middle]
                         + [devices::grid_current $corner det_clamp_grid $middle $middle]}]
        set given [devices::grid_current $corner up_unit_grid [dict get $c load_gate_d] [expr {$vin - $middle}]]
        if {$taken < $given} { set low $middle } else { set high $middle }
    }
    dict set c rest_out_down [expr {($low + $high) / 2}]
    dict set c rest_sense_down $s_d
    dict set c hold_gate_d [expr {$s_d - [gate_for $corner det_hold_grid [dict get $down hold] $s_d]}]

    # pull-up detector: input device at its rest current, node out_up held high by its load
    set rest_u [dict get $up rest]
    dict set c rest_u $rest_u
    dict set c hold_u [dict get $up hold]
    dict set c switch_units [dict get $up switch]
    dict set c copy_ratio [dict get $up copy_ratio]
    dict set c load_gate [gate_for $corner up_unit_grid [expr {[dict get $up load_ratio] * $rest_u}] 0.6]
    set low 0.0
    set high [expr {min($vin, 1.5)}]
    for {set k 0} {$k < 50} {incr k} {
        set middle [expr {($low + $high) / 2}]
        set given [expr {[devices::grid_current $corner up_unit_grid [dict get $c load_gate] $middle]
                         + [devices::grid_current $corner up_clamp_grid $middle $middle]}]
        if {$given < $rest_u} { set low $middle } else { set high $middle }
    }
    set b [expr {$vin - ($low + $high) / 2}]
    set s_u [gate_for $corner up_n_grid $rest_u $b]
    dict set c rest_sense_up $s_u
    dict set c rest_out_up_drop [expr {$vin - $b}]
    dict set c hold_gate_u [expr {$s_u + [gate_for $corner up_hold_grid [dict get $up hold] [expr {$vin - $s_u}]]}]

    # the drain factors of a p-type and an n-type mirror output near its rail, against its
    # drain voltage in 50 mV steps, from the unit devices at about 1 uA
    set p_gate [gate_for $corner up_unit_grid 1e-6 0.6]
    set n_gate [gate_for $corner leg_grid 1e-6 0.6]
    set p_ref [devices::grid_current $corner up_unit_grid $p_gate 0.6]
    set n_ref [devices::grid_current $corner leg_grid $n_gate 0.6]
    set p_table {}
    set n_table {}
    for {set k 0} {$k <= 68} {incr k} {
        lappend p_table [expr {[devices::grid_current $corner up_unit_grid $p_gate [expr {0.05 * $k}]] / $p_ref}]
        lappend n_table [expr {[devices::grid_current $corner leg_grid $n_gate [expr {0.05 * $k}]] / $n_ref}]
    }
    dict set c rail_p $p_table
    dict set c rail_n $n_table

    # start-up comparator on the tap
    dict set c cmp_tail [dict get $start tail]
    dict set c cmp_ratio [dict get $start ratio]
    dict set c cmp_gain [dict get $start gain]
    dict set c cmp_vout1_gain [dict get $start vout1_gain]
    dict set c cmp_down_gain [dict get $start down_gain]
    set cmp [devices::at_current $corner cmp [expr {[dict get $start tail] / 2}]]
    dict set c nvt_cmp [expr {[dict get $cmp id] / [dict get $cmp gm]}]

    # capacitances: the pass array and the follower as the mean of their no-load and full-load
    # values, since the gate sweeps that range in a full step; the rest at the no-load point
    set full_point [loop::point $design $corner $vin 10m]
    set pass {}
    set follower {}
    foreach key {cgg cgs cgd cgsol cgdol} {
        dict set pass $key [expr {([dict get $rest_point pass $key] + [dict get $full_point pass $key]) / 2}]
        dict set follower $key [expr {([dict get $rest_point follower $key] + [dict get $full_point follower $key]) / 2}]
    }
    set bias [dict get $rest_point bias]
    set c_gd [expr {[dict get $pass cgd] + [dict get $pass cgdol]}]
    set c_gs_f [expr {[dict get $follower cgg] + [dict get $follower cgsol] - [dict get $follower cgd]}]
    set c_gd_f [expr {[dict get $follower cgd] + [dict get $follower cgdol]}]
    # a leg's gate as the mean of its capacitance off (1 nA) and at its share of 80 uA, the
    # range its gate sweeps when the pull-down fires
    set leg_off [devices::at_current $corner leg 1e-9]
    set leg_on [devices::at_current $corner leg [expr {80e-6 / [dict get $down gate_leg]}]]
    set leg_cap [expr {([dict get $leg_off cgg] + [dict get $leg_off cgsol] + [dict get $leg_off cgdol]
                        + [dict get $leg_on cgg] + [dict get $leg_on cgsol] + [dict get $leg_on cgdol]) / 2}]
    set leg_drain [dict get $leg_on cgdol]
    set copy_cap [expr {([dict get $pass cgg] + [dict get $pass cgsol] + [dict get $pass cgdol]) / [dict get $up copy_ratio]}]
    # the detector inputs' gate-drain capacitance couples their input to their output
    set det_n [devices::at_current $corner det_n [expr {[dict get $down sink_ratio] * $rest_d}]]
    set up_n [devices::at_current $corner up_n $rest_u]
    set unit [devices::at_current $corner up_unit [expr {[dict get $up load_ratio] * $rest_u}]]
    set unit_cap [expr {[dict get $unit cgg] + [dict get $unit cgsol] + [dict get $unit cgdol]}]
    set caps [dict create \
        vout:ground [expr {[dict get $passives c_out] + [dict get $passives c_divider] / 2}] \
        vout:gate [expr {[dict get $design cc2] + $c_gd}] \
        vout:vout1 [dict get $design cc] \
        vout:sense_down [dict get $down couple] \
        vout:sense_up [dict get $up couple] \
        gate:vin [expr {[dict get $pass cgg] + [dict get $pass cgsol] + [dict get $pass cgdol] - $c_gd + $copy_cap}] \
        gate:vout1 $c_gs_f \
        gate:ground [expr {[dict get $bias c_second] + [dict get $design gate_wiring] + [dict get $down gate_leg] * $leg_drain}] \
        vout1:vin $c_gd_f \
        vout1:ground [expr {[dict get $bias c_main] + [dict get $down vout1_leg] * $leg_drain}] \
        sense_down:ground [expr {[gate_cap $corner det_n $rest_d] - [dict get $det_n cgd] - [dict get $det_n cgdol]
            + [gate_cap $corner det_hold [dict get $down hold]]}] \
        sense_down:out_down [expr {[dict get $det_n cgd] + [dict get $det_n cgdol]}] \
        out_down:ground [expr {([dict get $down gate_leg] + [dict get $down vout1_leg]) * $leg_cap
            + [gate_cap $corner det_clamp $rest_d] + [dict get $design out_wiring]}] \
        out_down:vin [dict get $unit cgdol] \
        sense_up:ground [expr {[gate_cap $corner up_n $rest_u] - [dict get $up_n cgd] - [dict get $up_n cgdol]
            + [gate_cap $corner up_hold [dict get $up hold]]}] \
        sense_up:out_up [expr {[dict get $up_n cgd] + [dict get $up_n cgdol]}] \
        out_up:vin [expr {([dict get $up switch] + 1) * $unit_cap + [gate_cap $corner up_clamp $rest_u] + [dict get $design out_wiring]}]]
    dict set c caps $caps
    # the capacitances that belong to no device the second simulation draws
    dict set c wiring_caps [dict create gate:ground [expr {[dict get $bias c_second] + [dict get $design gate_wiring]}] \
        vout1:ground [dict get $bias c_main] out_down:ground [dict get $design out_wiring] \
        out_up:vin [dict get $design out_wiring]]
    dict set c inverse [capacitance_inverse $caps]

    # starting points: no load, and the full load
    dict set c rest [start_state $design $c $rest_point 0]
    dict set c full [start_state $design $c $full_point 10m]
    return $c
}

# The inverse of the nodal capacitance matrix, and the column that vin's slope drives.
proc step::capacitance_inverse {caps} {
    variable nodes
    set n [llength $nodes]
    set matrix [lrepeat $n [lrepeat $n 0.0]]
    set driven [lrepeat $n 0.0]
    dict for {pair value} $caps {
        lassign [split $pair :] a b
        set i [lsearch -exact $nodes $a]
        if {$i < 0} {
            fail "capacitance $pair names no node of the model"
        }
        lset matrix $i $i [expr {[lindex $matrix $i $i] + $value}]
        if {$b eq "ground"} {
            continue
        }
        if {$b eq "vin"} {
            lset driven $i [expr {[lindex $driven $i] + $value}]
            continue
        }
        set j [lsearch -exact $nodes $b]
        if {$j < 0} {
            fail "capacitance $pair names no node of the model"
        }
        lset matrix $j $j [expr {[lindex $matrix $j $j] + $value}]
        lset matrix $i $j [expr {[lindex $matrix $i $j] - $value}]
        lset matrix $j $i [expr {[lindex $matrix $j $i] - $value}]
    }
    set columns {}
    for {set k 0} {$k < $n} {incr k} {
        set unit [lrepeat $n 0.0]
        lset unit $k 1.0
        lappend columns [solve [decompose $matrix] $unit]
    }
    set inverse {}
    for {set i 0} {$i < $n} {incr i} {
        set row {}
        for {set k 0} {$k < $n} {incr k} {
            lappend row [lindex $columns $k $i]
        }
        lappend inverse $row
    }
    list $inverse $driven
}

# LU decomposition with partial pivoting of a square matrix (list of rows): {lu order}
proc step::decompose {matrix} {
    set n [llength $matrix]
    set order {}
    for {set i 0} {$i < $n} {incr i} {
        lappend order $i
    }
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $pivot $k])} {
                set pivot $i
            }
        }
        if {[lindex $matrix $pivot $k] == 0} {
            fail "singular matrix in the step model"
        }
        if {$pivot != $k} {
            set row [lindex $matrix $k]
            lset matrix $k [lindex $matrix $pivot]
            lset matrix $pivot $row
            set swap [lindex $order $k]
            lset order $k [lindex $order $pivot]
            lset order $pivot $swap
        }
        set diagonal [lindex $matrix $k $k]
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            set factor [expr {[lindex $matrix $i $k] / $diagonal}]
            lset matrix $i $k $factor
            if {$factor == 0} continue
            for {set j [expr {$k + 1}]} {$j < $n} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] - $factor * [lindex $matrix $k $j]}]
            }
        }
    }
    list $matrix $order
}

proc step::solve {decomposed vector} {
    lassign $decomposed lu order
    set n [llength $lu]
    set y {}
    for {set i 0} {$i < $n} {incr i} {
        set sum [lindex $vector [lindex $order $i]]
        for {set j 0} {$j < $i} {incr j} {
            set sum [expr {$sum - [lindex $lu $i $j] * [lindex $y $j]}]
        }
        lappend y $sum
    }
    set x [lrepeat $n 0.0]
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $y $i]
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [expr {$sum - [lindex $lu $i $j] * [lindex $x $j]}]
        }
        lset x $i [expr {$sum / [lindex $lu $i $i]}]
    }
    return $x
}

# The gate voltage at which the pass array carries CURRENT with vout at VOUT.
proc step::pass_gate {c current vout} {
    set vin [dict get $c vin]
    expr {$vin - [gate_for [dict get $c corner] pass_grid $current [expr {$vin - $vout}] 0.0 [expr {min($vin, 3.38)}]]}
}

# Start state at a solved point: vout at its set value, the gate where the pass array's grid
# carries the point's current, vout1 as the balance solved it, the detectors at rest.
proc step::start_state {design c point load} {
    set vout [dict get $c vout_rest]
    set gate [pass_gate $c [dict get $point pass_current] $vout]
    list $vout $gate [dict get $point vout1] [dict get $c rest_sense_down] [dict get $c rest_out_down] [dict get $c rest_sense_up] [expr {[dict get $c vin] - [dict get $c rest_out_up_drop]}]
}

# Value of a table of VALUES, the first at FIRST and the rest STEP apart, at X: linear between
# its points and held at its ends.
proc step::lookup {values first step x} {
    set k [expr {($x - $first) / $step}]
    set last [expr {[llength $values] - 1}]
    if {$k <= 0} {
        return [lindex $values 0]
    }
    if {$k >= $last} {
        return [lindex $values $last]
    }
    set i [expr {int($k)}]
    set f0 [lindex $values $i]
    expr {$f0 + ($k - $i) * ([lindex $values [expr {$i + 1}]] - $f0)}
}

# Drain factor of a mirror output of kind KIND (rail_p or rail_n) at drain voltage VDS; the
# table starts at no current at 0 V.
proc step::rail {c kind vds} {
    lookup [dict get $c $kind] 0.0 0.05 $vds
}

# Part of the sink's mirror current that the steering pair passes with vout1 at V1.
proc step::steer {c v1 vin} {
    lookup [dict get $c steer_table] -0.8 0.005 [expr {$v1 - $vin + [dict get $c steer_below]}]
}

# Currents into every node at state Y with the load LOAD and supply VIN, as a dict of the
# node currents (list, in the order of the nodes) and the branch currents worth printing.
proc step::currents {c y load vin} {
    lassign $y vout gate v1 sd ad su bu
    set corner [dict get $c corner]

    # pass array, divider and load
    set pass [devices::grid_current $corner pass_grid [expr {$vin - $gate}] [expr {$vin - $vout}]]
    set i_vout [expr {$pass - $vout / [dict get $c r_div] - $load}]

    # amplifier: the split follows the input error, the tail the sensed pass current
    set tail [expr {[dict get $c tail_min] + [dict get $c tail_per_sense] * $pass / [dict get $c sense_ratio]}]
    set d [expr {$tail * (1 + [dict get $c boost_ratio]) / 2}]
    set x [expr {tanh([dict get $c atanh_rest] + [dict get $c beta] * ($vout - [dict get $c vout_rest]) / (2 * [dict get $c nvt_pair]))}]
    # the outputs' currents at the solved point's drain factors, falling to nothing at their
    # rails as a unit mirror output does; the cascoded main output's devices share its drop
    set second_up [expr {[dict get $c second_mirror] * $d * (1 + $x) * [dict get $c e_up] * [rail $c rail_p [expr {$vin - $gate}]]}]
    set second_down [expr {[dict get $c second_mirror] * $d * (1 - $x) * [dict get $c e_down] * [rail $c rail_n $gate]}]
    set main [expr {[dict get $c main_mirror] * $d}]
    set rail_up [rail $c rail_p [expr {($vin - $v1) / 2}]]
    set rail_down [rail $c rail_n [expr {$v1 / 2}]]
    set main_net [expr {$main * ((1 + $x) * $rail_up - (1 - $x) * $rail_down)}]

    # follower and its steered sink
    set follower [devices::id_at_gate $corner follower [expr {$v1 - $gate}]]
    set sink [expr {[dict get $c sink_per_pulldown] * $main * (1 - $x) * [steer $c $v1 $vin] * [dict get $c e_sink] * $rail_down}]

    # pull-down: detector input, sink and clamp on out_down, the two legs
    set input_d [devices::grid_current $corner det_n_grid $sd $ad]
    set hold_d [devices::grid_current $corner det_hold_grid [expr {$sd - [dict get $c hold_gate_d]}] $sd]
    set load_d [devices::grid_current $corner up_unit_grid [dict get $c load_gate_d] [expr {$vin - $ad}]]
    set clamp_d [devices::grid_current $corner det_clamp_grid $ad $ad]
    set leg_gate [expr {[dict get $c gate_leg] * [devices::grid_current $corner leg_grid $ad $gate]}]
    set leg_vout1 [expr {[dict get $c vout1_leg] * [devices::grid_current $corner leg_grid $ad $v1]}]

    # pull-up: detector input, load and clamp on out_up, the switch through the pass copy
    set input_u [devices::grid_current $corner up_n_grid $su $bu]
    set hold_u [devices::grid_current $corner up_hold_grid [expr {[dict get $c hold_gate_u] - $su}] [expr {$vin - $su}]]
    set load_u [devices::grid_current $corner up_unit_grid [dict get $c load_gate] [expr {$vin - $bu}]]
    set clamp_u [devices::grid_current $corner up_clamp_grid [expr {$vin - $bu}] [expr {$vin - $bu}]]
    set switch [expr {[dict get $c switch_units] * [devices::grid_current $corner up_unit_grid [expr {$vin - $bu}] [expr {$vin - $gate}]]}]
    set copy [expr {[devices::grid_current $corner pass_grid [expr {$vin - $gate}] [expr {$vin - $gate}]] / [dict get $c copy_ratio]}]
    set pullup [expr {min($switch, $copy)}]

    # start-up comparator on the tap
    set z [expr {exp(min(50.0, ([dict get $c beta] * $vout - [dict get $c vref]) / [dict get $c nvt_cmp])) / [dict get $c cmp_ratio]}]
    set fired [expr {[dict get $c cmp_tail] * max(0.0, ($z - 1) / ($z + 1))}]
    set comparator [expr {[dict get $c cmp_gain] * $fired * [rail $c rail_p [expr {$vin - $gate}]]}]
    set comparator_vout1 [expr {[dict get $c cmp_vout1_gain] * $fired * [rail $c rail_p [expr {$vin - $v1}]]}]
    # its third output holds out_down low, so that the pull-down cannot fire while vout is high
    set comparator_down [expr {[dict get $c cmp_down_gain] * $fired * [rail $c rail_n $ad]}]

    set i_gate [expr {$second_up - $second_down + $follower - $sink - $leg_gate + $pullup + $comparator}]
    set i_v1 [expr {$main_net - $leg_vout1 + $comparator_vout1}]
    set i_sd [expr {[dict get $c hold_d] - $hold_d}]
    set i_ad [expr {$load_d - $input_d - $clamp_d - $comparator_down}]
    set i_su [expr {$hold_u - [dict get $c hold_u]}]
    set i_bu [expr {$load_u + $clamp_u - $input_u}]
    dict create node [list $i_vout $i_gate $i_v1 $i_sd $i_ad $i_su $i_bu] \
        pass $pass follower $follower pulldown $leg_gate vout1_leg $leg_vout1 pullup $pullup \
        comparator $comparator sink $sink second [expr {$second_up - $second_down}]
}

# Slopes of every node: the inverse capacitance matrix times the node currents and the
# current that vin's slope drives through the capacitances to vin.
proc step::slopes {c y load vin vin_slope} {
    lassign [dict get $c inverse] inverse driven
    set currents [dict get [currents $c $y $load $vin] node]
    set total {}
    foreach i $currents cv $driven {
        lappend total [expr {$i + $cv * $vin_slope}]
    }
    set result {}
    foreach row $inverse {
        set sum 0.0
        foreach a $row b $total {
            set sum [expr {$sum + $a * $b}]
        }
        lappend result $sum
    }
    return $result
}

# Value and slope at time T of a piecewise-linear wave given as {t0 v0 t1 v1 ...}, constant
# outside it; the slope on a corner is the slope after it.
proc step::wave {points t} {
    set previous ""
    foreach {tk vk} $points {
        if {$t < $tk} {
            if {$previous eq ""} {
                return [list $vk 0.0]
            }
            lassign $previous tp vp
            set slope [expr {($vk - $vp) / ($tk - $tp)}]
            return [list [expr {$vp + $slope * ($t - $tp)}] $slope]
        }
        set previous [list $tk $vk]
    }
    list [lindex $points end] 0.0
}

# Integrates the model from state Y0 with the load and vin as piecewise-linear waves, by the
# second-order Rosenbrock method ROS2 with a Jacobian from differences of the slopes and a
# step chosen from the embedded first-order error. It runs to END, and on until vout has
# passed its lowest point and risen 1 mV above it; MARKS are times whose states are kept.
# A run that has not got there within max_steps stops with an error.
proc step::integrate {c y0 load_wave vin_wave end marks {watch {}} {window Inf} {longest ""}} {
    variable tolerance
    variable max_steps
    variable first_step
    variable longest_step
    variable jacobian_every
    if {$longest eq ""} {
        set longest $longest_step
    }
    if {[dict exists $c max_steps]} {
        set max_steps [dict get $c max_steps]
    }
    set gamma [expr {1 + 1 / sqrt(2.0)}]
    set n [llength $y0]
    set breaks {}
    foreach {t v} $load_wave { lappend breaks $t }
    foreach {t v} $vin_wave { lappend breaks $t }
    lappend breaks {*}$marks
    set breaks [lsort -real -unique $breaks]

    set t 0.0
    set y $y0
    set h $first_step
    set steps 0
    set kept {}
    set low [list [lindex $y 0] 0.0]
    set high [list [lindex $y 0] 0.0]
    set follower_peak 0.0
    set pulldown_peak 0.0
    set v1_low [lindex $y 2]
    set window_low Inf
    set window_high -Inf
    set columns {}
    set age $jacobian_every
    set refused 0
    # every step tried counts, accepted or refused
    set count [list apply {{} {
        upvar steps steps max_steps max_steps c c t t y y low low h h
        if {[incr steps] > $max_steps} {
            step::fail [format "the run at %s, %s V does not settle within %d steps (t = %.3f us, vout %.4f V, lowest %.4f V, step %.3g s)" \
                [dict get $c corner] [dict get $c vin] $max_steps [expr {1e6 * $t}] [lindex $y 0] [lindex $low 0] $h]
        }
    }}]
    while {1} {
        if {$t >= $end && [lindex $y 0] >= [lindex $low 0] + 1e-3} {
            break
        }
        {*}$count
        # land on the next corner of the waves or the next mark
        set h [expr {min($h, $longest)}]
        foreach b $breaks {
            if {$b > $t + 1e-15} {
                if {$t + $h > $b} {
                    set h [expr {$b - $t}]
                }
                break
            }
        }
        lassign [wave $load_wave $t] load
        lassign [wave $vin_wave $t] vin vin_slope
        set f0 [slopes $c $y $load $vin $vin_slope]
        # Jacobian by forward differences, kept for jacobian_every steps unless a step was
        # refused (ROS2 keeps its order with any matrix, so an older Jacobian costs only
        # step length)
        if {$age >= $jacobian_every || $refused} {
            set age 0
            set refused 0
            set columns {}
        }
        incr age
        for {set j 0} {$j < $n && [llength $columns] < $n} {incr j} {
            set shifted $y
            lset shifted $j [expr {[lindex $y $j] + 1e-6}]
            set fj [slopes $c $shifted $load $vin $vin_slope]
            set column {}
            foreach a $fj b $f0 {
                lappend column [expr {($a - $b) / 1e-6}]
            }
            lappend columns $column
        }
        while {1} {
            set matrix {}
            for {set i 0} {$i < $n} {incr i} {
                set row {}
                for {set j 0} {$j < $n} {incr j} {
                    lappend row [expr {($i == $j ? 1.0 : 0.0) - $gamma * $h * [lindex $columns $j $i]}]
                }
                lappend matrix $row
            }
            set lu [decompose $matrix]
            set k1 [solve $lu $f0]
            set y1 {}
            foreach a $y b $k1 {
                lappend y1 [expr {$a + $h * $b}]
            }
            lassign [wave $load_wave [expr {$t + $h}]] load1
            lassign [wave $vin_wave [expr {$t + $h}]] vin1 vin_slope1
            # a trial state outside a device's data is a step too long: shorter, until the
            # step is too short to mean anything, and then the error stands
            if {[catch {slopes $c $y1 $load1 $vin1 $vin_slope1} f1]} {
                if {$h < 1e-15} {
                    return -code error $f1
                }
                set h [expr {$h / 4}]
                {*}$count
                continue
            }
            set rhs {}
            foreach a $f1 b $k1 {
                lappend rhs [expr {$a - 2 * $b}]
            }
            set k2 [solve $lu $rhs]
            set error 0.0
            set next {}
            foreach a $y b1 $k1 b2 $k2 {
                lappend next [expr {$a + 1.5 * $h * $b1 + 0.5 * $h * $b2}]
                set error [expr {max($error, abs(0.5 * $h * ($b1 + $b2)))}]
            }
            set ratio [expr {$error / $tolerance}]
            if {$ratio <= 1.0} {
                break
            }
            set h [expr {$h * max(0.2, 0.9 / sqrt($ratio))}]
            set refused 1
            {*}$count
        }
        set t [expr {$t + $h}]
        set y $next
        set branches [currents $c $y $load1 $vin1]
        set follower_peak [expr {max($follower_peak, [dict get $branches follower])}]
        set pulldown_peak [expr {max($pulldown_peak, [dict get $branches pulldown])}]
        set v1_low [expr {min($v1_low, [lindex $y 2])}]
        if {[lindex $y 0] < [lindex $low 0]} {
            set low [list [lindex $y 0] $t]
        }
        if {[lindex $y 0] > [lindex $high 0]} {
            set high [list [lindex $y 0] $t]
        }
        if {$t >= $window} {
            set window_low [expr {min($window_low, [lindex $y 0])}]
            set window_high [expr {max($window_high, [lindex $y 0])}]
        }
        foreach mark $marks {
            if {abs($t - $mark) < 1e-14} {
                dict set kept $mark $y
            }
        }
        if {$watch ne ""} {
            {*}$watch $t $y $branches
        }
        set h [expr {$h * min(4.0, max(0.2, 0.9 / sqrt(max($ratio, 1e-6))))}]
    }
    foreach mark $marks {
        if {![dict exists $kept $mark]} {
            fail [format "the run at %s, %s V never landed on its mark at %.3f us" [dict get $c corner] [dict get $c vin] [expr {1e6 * $mark}]]
        }
    }
    dict create end $t state $y steps $steps low $low high $high follower_peak $follower_peak \
        pulldown_peak $pulldown_peak vout1_low $v1_low kept $kept window_low $window_low window_high $window_high
}

# The load-step cases of one corner and supply: name, starting point, load wave and the time
# 2 us after the last edge, whose gate voltage is compared with the final one. Every edge
# starts at 0.2 us, after a short rest that shows the model at rest.
proc step::cases {} {
    set rest 0.2e-6
    set list {}
    lappend list [list full rest [list $rest 0 [expr {$rest + 1e-6}] 10e-3] [expr {$rest + 3e-6}] 10e-3]
    foreach wait {1e-6 10e-6} {
        set second [expr {$rest + 1e-6 + $wait}]
        lappend list [list repeat_[format %g [expr {1e6 * $wait}]]us full \
            [list $rest 10e-3 [expr {$rest + 1e-6}] 0 $second 0 [expr {$second + 1e-6}] 10e-3] \
            [expr {$second + 3e-6}] 10e-3]
    }
    foreach load {10e-6 20e-6 100e-6 1e-3} {
        foreach edge {1e-6 10e-6} {
            set name [format "small_%gu_%gus" [expr {1e6 * $load}] [expr {1e6 * $edge}]]
            lappend list [list $name rest [list $rest 0 [expr {$rest + $edge}] $load] \
                [expr {$rest + $edge + 2e-6}] $load]
        }
    }
    return $list
}

# One case: the undershoot below the set value over the whole run, when its lowest point
# fell (after the start of the last edge), the highest vout, the follower's and the
# pull-down's peak currents, the lowest vout1, and the gate's distance from its final value
# 2 us after the last edge.
proc step::run_case {c case} {
    lassign $case name from load_wave mark final_load
    set result [integrate $c [dict get $c $from] $load_wave [list 0 [dict get $c vin]] $mark [list $mark]]
    set last_edge [lindex $load_wave end-3]
    set final_gate [pass_gate $c [expr {$final_load + [dict get $c vout_rest] / [dict get $c r_div]}] [dict get $c vout_rest]]
    set set_value [dict get $c vout_rest]
    dict create name $name \
        undershoot [expr {$set_value - [lindex [dict get $result low] 0]}] \
        low_after [expr {[lindex [dict get $result low] 1] - $last_edge}] \
        overshoot [expr {[lindex [dict get $result high] 0] - $set_value}] \
        follower_peak [dict get $result follower_peak] pulldown_peak [dict get $result pulldown_peak] \
        vout1_low [dict get $result vout1_low] \
        gate_distance [expr {[lindex [dict get $result kept] 1 1] - $final_gate}] \
        steps [dict get $result steps]
}

# Start-up at no load: vin ramped from 0 to RAMP in 100 us. The model starts where vin has
# reached 1.0 V, with vout there too, the gate and vout1 pulled to ground by the amplifier
# (the pass array fully on, the most charge the gate must then move) and the detectors at
# their rest; it runs 1 ms past the ramp. Returns the overshoot above the set value, the
# largest error of the last 50 us in percent, and the gate's distance below vin at the end of
# the ramp.
# The start of a start-up to RAMP: {initial state, vin wave, end of the ramp, time skipped}.
# The ramp runs from 0 in 100 us, and the model starts where it reaches 1.0 V.
proc step::startup_start {c ramp} {
    set length 100e-6
    set start [expr {1.0 / $ramp * $length}]
    set vin0 1.0
    set y0 [list $vin0 0.0 0.0 [dict get $c rest_sense_down] [dict get $c rest_out_down] \
        [dict get $c rest_sense_up] [expr {$vin0 - [dict get $c rest_out_up_drop]}]]
    set ramp_end [expr {$length - $start}]
    list $y0 [list 0 $vin0 $ramp_end $ramp] $ramp_end $start
}

proc step::startup {c ramp} {
    lassign [startup_start $c $ramp] y0 vin_wave ramp_end start
    set end [expr {100e-6 + 1e-3}]
    set result [integrate $c $y0 {0 0} $vin_wave [expr {$end - $start}] [list $ramp_end] $::step::watch \
        [expr {$end - $start - 50e-6}] 1e-6]
    set set_value [dict get $c vout_rest]
    set error [expr {max(abs([dict get $result window_low] - $set_value), abs([dict get $result window_high] - $set_value))}]
    set sign [expr {abs([dict get $result window_high] - $set_value) >= abs([dict get $result window_low] - $set_value) ? 1 : -1}]
    dict create overshoot [expr {max(0.0, [lindex [dict get $result high] 0] - $set_value)}] \
        at [expr {$start + [lindex [dict get $result high] 1]}] \
        final_pct [expr {100.0 * $sign * $error / $set_value}] \
        gate_below_vin [expr {$ramp - [lindex [dict get $result kept] 1 1]}] \
        steps [dict get $result steps]
}
