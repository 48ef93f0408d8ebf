# Sizing report: printing, the point lines other scripts read, and the verdicts on them
namespace eval report {
    variable out ""
    variable lines {}
    variable misses 0
    # the parts of a whole report, and the load steps a partial run is limited to (all of
    # step::cases when empty)
    variable parts {loop steps startup budget fault}
    variable step_filter {}
}

proc report::open_out {file} {
    variable out
    variable lines
    file mkdir [file dirname $file]
    set out [open $file w]
    set lines {}
}

proc report::close_out {} {
    variable out
    close $out
    set out ""
}

proc report::say {text} {
    variable out
    variable lines
    puts $text
    if {$out ne ""} {
        puts $out $text
    }
    lappend lines $text
}

proc report::lines {} {
    variable lines
    return $lines
}

proc report::misses {} {
    variable misses
    return $misses
}

proc report::device_list {design} {
    set list [list {pass14 pass 0 0 0 0.2 1.4} {pass33 pass 0 0 0 2.1 3.3} {passdrop pass_drop 0 0 0 0 1.4} \
        {follower follower 0 0 0 1.0 0}]
    foreach name {pair boost load mirror out_n out_p second_n second_p steer} {
        set device [dict get $design $name]
        lappend list [list $name [dict get $device type] [dict get $device w] [dict get $device l] \
            [dict get $device ng] [dict get $device vds] 0]
    }
    # drain sweeps of the output devices and the sink, for their currents off the diode's drain
    foreach name {out_n out_p second_n second_p} {
        set device [dict get $design $name]
        lappend list [list ${name}_drain [dict get $device type]_drain [dict get $device w] [dict get $device l] \
            [dict get $device ng] 0 0]
    }
    # the step model's devices: a gate sweep for their capacitances and a grid of gate and
    # drain voltage for their currents, and the pass array's grid
    foreach name {det_n det_hold det_clamp leg up_n up_hold up_clamp up_unit} {
        set device [dict get $design $name]
        lappend list [list $name [dict get $device type] [dict get $device w] [dict get $device l] \
            [dict get $device ng] [dict get $device vds] 0]
        lappend list [list ${name}_grid [dict get $device type]_grid [dict get $device w] [dict get $device l] \
            [dict get $device ng] 0 0]
    }
    set device [dict get $design cmp]
    lappend list [list cmp [dict get $device type] [dict get $device w] [dict get $device l] \
        [dict get $device ng] [dict get $device vds] 0]
    lappend list {pass_grid pass_grid 0 0 0 0 0}
    return $list
}

proc report::hz_list {roots} {
    set text [join [margin::format_roots $roots] ,]
    expr {$text eq "" ? "none" : $text}
}

# the loop at one point: its state, its loop gain and the margin
proc report::evaluate {design corner vin load} {
    set point [loop::point $design $corner $vin $load]
    set gain [loop::gain $design $point]
    set measure [margin::measure_roots [dict get $gain dc] [dict get $gain zeros] [dict get $gain poles]]
    dict create point $point gain $gain measure $measure
}

# one point as one line of name=value fields; EXTRA goes after iload
proc report::point_text {corner vin load evaluated {extra ""}} {
    set point [dict get $evaluated point]
    set gain [dict get $evaluated gain]
    set measure [dict get $evaluated measure]
    format "corner=%s vin=%s iload=%s%s mode=%s poles_hz=%s zeros_hz=%s ugf_hz=%.4g pm_deg=%.2f offset_mv=%.4f follower_ua=%.4g pulldown_ua=%.4g sink_ua=%.4g second_ua=%.4g second_net_ua=%.4g steer=%.4g vout1_v=%.4f vout1_top_v=%.4f vgate_v=%.4f e_up=%.4f e_down=%.4f dc_gain_db=%.1f gm_ota_us=%.4g" \
        $corner $vin $load $extra [dict get $point mode] [hz_list [dict get $gain poles]] [hz_list [dict get $gain zeros]] \
        [dict get $measure ugf_hz] [dict get $measure pm_deg] [expr {1000 * [dict get $point offset]}] \
        [expr {1e6 * [dict get $point follower_current]}] [expr {1e6 * [dict get $point pulldown]}] \
        [expr {1e6 * [dict get $point sink]}] [expr {1e6 * [dict get $point second]}] \
        [expr {1e6 * ([dict get $point second_up] - [dict get $point second_down])}] [dict get $point steer] \
        [dict get $point vout1] [dict get $point v_top] [dict get $point vgate] [dict get $point e_up] \
        [dict get $point e_down] [dict get $measure dc_gain_db] \
        [expr {1e6 * [dict get $point bias gm_input]}]
}

# The thesis's form at one point beside the full model's margin; a form without a single
# unity-gain crossing prints none for its crossover and margin
proc report::thesis_text {design corner vin load evaluated} {
    set form [loop::thesis_form $design [dict get $evaluated point] [dict get $evaluated gain]]
    if {[catch {margin::measure_roots [dict get $form dc] {} [dict get $form poles]} measure]} {
        set ugf none
        set pm none
    } else {
        set ugf [format %.4g [dict get $measure ugf_hz]]
        set pm [format %.2f [dict get $measure pm_deg]]
    }
    set pi [expr {acos(-1)}]
    format "thesis_tf corner=%s vin=%s iload=%s form=%s gm_ota_us=%.5g gm_pass_us=%.5g r_l_kohm=%.5g r_out1_mohm=%.5g r_out2_mohm=%.5g c_l_pf=%.5g c_g_mp_pf=%.5g c_gg_buf_pf=%.5g c_c_pf=%.5g beta=%.5f p1_hz=%.5g p2_hz=%.5g dc_gain_db=%.2f ugf_hz=%s pm_deg=%s model_pm_deg=%.2f" \
        $corner $vin $load [dict get $form form] [expr {1e6 * [dict get $form gm_ota]}] \
        [expr {1e6 * [dict get $form gm_pass]}] [expr {1e-3 * [dict get $form r_load]}] \
        [expr {1e-6 * [dict get $form r_out1]}] [expr {1e-6 * [dict get $form r_out2]}] \
        [expr {1e12 * [dict get $form c_load]}] [expr {1e12 * [dict get $form c_gate_mp]}] \
        [expr {1e12 * [dict get $form c_gate_buffer]}] [expr {1e12 * [dict get $form cc]}] [dict get $form beta] \
        [expr {-[lindex [dict get $form poles] 0 0] / (2 * $pi)}] [expr {-[lindex [dict get $form poles] 1 0] / (2 * $pi)}] \
        [expr {20 * log10([dict get $form dc])}] $ugf $pm [dict get $evaluated measure pm_deg]
}

proc report::point_line {design corner vin load} {
    point_text $corner $vin $load [evaluate $design $corner $vin $load]
}

# Every change of MODE_OF (a command prefix taking a load in whole microamperes) between the
# loads LOW and HIGH, found by bisection down to 1 uA, as a list of {low high} pairs, each
# low on the old mode and high on the new one.
proc report::bisect {mode_of low high {low_mode ""} {high_mode ""}} {
    if {$low_mode eq ""} {
        set low_mode [{*}$mode_of $low]
    }
    if {$high_mode eq ""} {
        set high_mode [{*}$mode_of $high]
    }
    if {$low_mode eq $high_mode} {
        return {}
    }
    if {$high - $low <= 1} {
        return [list [list $low $high]]
    }
    set middle [expr {($low + $high) / 2}]
    set middle_mode [{*}$mode_of $middle]
    concat [bisect $mode_of $low $middle $low_mode $middle_mode] [bisect $mode_of $middle $high $middle_mode $high_mode]
}

# Of two sides of a boundary, each {pm_deg anything...}, the one with the least margin; the
# first on a tie.
proc report::least {first second} {
    expr {[lindex $second 0] < [lindex $first 0] ? $second : $first}
}

proc report::mode_at {design corner vin microamperes} {
    dict get [loop::point $design $corner $vin ${microamperes}u] mode
}

# The loop at every fixed load of one corner and supply, and at every mode boundary between
# them: the boundary line is the side of the bisected pair with the least margin.
proc report::loop_lines {design corner vin} {
    set fixed {}
    foreach load [dict get $design loads] {
        lappend fixed [list [expr {int(round(1e6 * [loop::current $load]))}] $load]
    }
    set fixed [lsort -integer -index 0 $fixed]
    set previous ""
    foreach entry $fixed {
        lassign $entry microamperes load
        set evaluated [evaluate $design $corner $vin $load]
        say [point_text $corner $vin $load $evaluated]
        say [thesis_text $design $corner $vin $load $evaluated]
        set mode [dict get $evaluated point mode]
        if {$previous ne "" && [lindex $previous 2] ne $mode} {
            lassign $previous from from_load from_mode
            foreach pair [bisect [list report::mode_at $design $corner $vin] $from $microamperes $from_mode $mode] {
                set sides {}
                foreach side $pair {
                    set at [evaluate $design $corner $vin ${side}u]
                    lappend sides [list [dict get $at measure pm_deg] ${side}u $at]
                }
                set low_mode [dict get [lindex $sides 0 2] point mode]
                set high_mode [dict get [lindex $sides 1 2] point mode]
                lassign [least {*}$sides] pm side_load at
                set other [expr {$side_load eq [lindex $sides 0 1] ? [lindex $sides 1] : [lindex $sides 0]}]
                say [point_text $corner $vin $side_load $at \
                    [format " at=boundary between=%s/%s after=%s other_iload=%s other_pm_deg=%.2f other_offset_mv=%.4f" \
                        $low_mode $high_mode $from_load [lindex $other 1] [lindex $other 0] \
                        [expr {1000 * [dict get [lindex $other 2] point offset]}]]]
            }
        }
        set previous [list $microamperes $load $mode]
    }
}

# The whole report, or the PARTS of it that a test needs.
proc report::run {design corners parts} {
    set loads [dict get $design loads]
    set supplies [dict get $design supplies]
    say "# manlo LDO sizing report"
    say [format "design: cc %.2f pF, cc2 %.2f pF, feed-forward %.2f pF, C_out %d x cmim %sx%s um, divider %d x %d rppd %sx%s um, tail %.0f nA + %.2f x I_pass/%d, steering %.3f V below the top of vout1, sink %g x pull-down" \
        [expr {1e12 * [dict get $design cc]}] [expr {1e12 * [dict get $design cc2]}] [expr {1e12 * [dict get $design feedforward_cap]}] \
        [dict get $design output_units] [dict get $design output_unit w] [dict get $design output_unit l] \
        [dict get $design divider_groups] [dict get $design divider_units_per_group] \
        [dict get $design divider_unit w] [dict get $design divider_unit l] \
        [expr {1e9 * [dict get $design tail_min]}] [dict get $design tail_per_sense] [dict get $design sense_ratio] \
        [dict get $design steer_drop] [dict get $design sink_per_pulldown]]
    if {"loop" in $parts} {
        loop_part $design $corners
    }
    transients $design $corners $parts
    if {"budget" in $parts} {
        budgets $design $corners
    }
    if {"fault" in $parts} {
        faults $design $corners
    }
    thesis
}

proc report::loop_part {design corners} {
    set loads [dict get $design loads]
    set supplies [dict get $design supplies]

    # passives per corner
    foreach corner $corners {
        set name [dict get $corner name]
        set passives [loop::passives $design $name]
        say [format "passives corner=%s r_divider_mohm=%.4f c_divider_pf=%.3f c_out_pf=%.2f" \
            $name [expr {1e-6 * [dict get $passives r_divider]}] [expr {1e12 * [dict get $passives c_divider]}] \
            [expr {1e12 * [dict get $passives c_out]}]]
    }

    # the bias stack that floating class-AB control of the main output would need
    foreach corner $corners {
        set name [dict get $corner name]
        set stack {}
        foreach load {0 10m} {
            set main [dict get [loop::point $design $name 1.4 $load] bias main]
            set n [devices::at_current $name out_n $main]
            set p [devices::at_current $name out_p $main]
            lappend stack $load [expr {1e9 * $main}] [expr {[dict get $n vg] + [dict get $p vg] + [dict get $n vdss]}]
        }
        say [format "classab corner=%s main_at_0_na=%.4g stack_at_0_v=%.3f main_at_10m_na=%.4g stack_at_10m_v=%.3f" \
            $name {*}[lrange $stack 1 2] {*}[lrange $stack 4 5]]
    }

    # loop at every point
    say "## loop"
    foreach corner $corners {
        foreach vin $supplies {
            loop_lines $design [dict get $corner name] $vin
        }
    }

    # the point worked by hand in doc/sizing.md: slow_hot, 3.3 V, no load, or the first corner
    set first [dict get [lindex $corners 0] name]
    set worked [expr {"slow_hot" in [lmap corner $corners {dict get $corner name}] ? "slow_hot" : $first}]
    set point [loop::point $design $worked 3.3 0]
    set pair [devices::at_current $worked pair [expr {[dict get $point tail] / 2}]]
    say [format "balance corner=%s vin=3.3 iload=0 mode=%s vgate_v=%.5f vout1_v=%.5f v_steer_v=%.5f v_load_v=%.5f v_mirror_v=%.5f second_na=%.5g e_up=%.6f e_down=%.6f e_sink=%.6f tail_na=%.5g up_full_na=%.5g down_full_na=%.5g follower_na=%.5g sink_na=%.5g pulldown_na=%.5g steer=%.5g pair_nvt_mv=%.5g x=%.5g offset_mv=%.5g" \
        $worked [dict get $point mode] [dict get $point vgate] [dict get $point vout1] [dict get $point v_steer] \
        [dict get $point v_load] [dict get $point v_mirror] [expr {1e9 * [dict get $point second]}] \
        [dict get $point e_up] [dict get $point e_down] [dict get $point e_sink] [expr {1e9 * [dict get $point tail]}] \
        [expr {1e9 * [dict get $point second] * [dict get $point e_up]}] \
        [expr {1e9 * [dict get $point second] * [dict get $point e_down]}] \
        [expr {1e9 * [dict get $point follower_current]}] [expr {1e9 * [dict get $point sink]}] \
        [expr {1e9 * [dict get $point pulldown]}] [dict get $point steer] \
        [expr {1000 * [dict get $pair id] / [dict get $pair gm]}] [dict get $point x] [expr {1000 * [dict get $point offset]}]]
    set gain [loop::gain $design $point]
    set pass [dict get $point pass]
    say [format "detail corner=%s vin=3.3 iload=0 mode=%s gm_pass_us=%.5g g_out_us=%.5g g_gate_us=%.5g c_out_pf=%.5g c_gate_pf=%.5g miller_pf=%.5g cc_pf=%.5g gm_gate_us=%.5g g_steer_us=%.5g gm_follower_us=%.5g beta=%.5f" \
        $worked [dict get $point mode] [expr {1e6 * [dict get $pass gm]}] \
        [expr {1e6 * ([dict get $pass gds] + 1.0 / [dict get $point passives r_divider])}] \
        [expr {1e6 * [dict get $gain g_gate]}] \
        [expr {1e12 * ([dict get $point passives c_out] + [dict get $point passives c_divider] / 2)}] \
        [expr {1e12 * [dict get $gain c_gate_node]}] \
        [expr {1e12 * ([dict get $pass cgd] + [dict get $pass cgdol] + [dict get $design cc2])}] \
        [expr {1e12 * [dict get $design cc]}] [expr {1e6 * [dict get $gain gm_gate]}] \
        [expr {1e6 * [dict get $gain g_steer]}] [expr {1e6 * [dict get $point follower gm]}] [dict get $gain beta]]

    # the follower's state at 10 mA, and where it leaves the rail
    say "## follower"
    foreach corner $corners {
        set name [dict get $corner name]
        foreach vin $supplies {
            set from none
            foreach load $loads {
                if {![dict get [loop::point $design $name $vin $load] railed]} {
                    set from $load
                    break
                }
            }
            set full [loop::point $design $name $vin 10m]
            say [format "follower corner=%s vin=%s off_rail_from=%s headroom_at_10m_mv=%.0f vout1_at_10m_v=%.3f sink_at_10m_ua=%.3f steer_at_10m=%.3f sink_ratio=1/%.0f" \
                $name $vin $from [expr {1000 * ([dict get $full v_top] - [dict get $full vout1])}] [dict get $full vout1] \
                [expr {1e6 * [dict get $full sink]}] [dict get $full steer] [expr {[dict get $full pass_current] / [dict get $full sink]}]]
        }
    }

    # the plan's sink from the sensed current, for comparison
    say "## study: follower sink copied from the sensed pass current at 1/500"
    set study [dict merge $design {sensed_sink_ratio 0.002}]
    foreach load {0 10u 100u} {
        set point [loop::point $study $first 1.4 $load]
        set gain [loop::gain $study $point]
        if {[catch {margin::measure_roots [dict get $gain dc] [dict get $gain zeros] [dict get $gain poles]} result]} {
            set result [lindex [split $result \n] 0]
        } else {
            set result [format "pm_deg=%.2f" [dict get $result pm_deg]]
        }
        say [format "study corner=%s vin=1.4 iload=%s gate_conductance_us=%.4g loop: %s" \
            $first $load [expr {1e6 * [dict get $gain g_gate]}] $result]
    }

    pass_sizing $design $corners
}

# square-law width of the reference paper's equation 11 against the kit's model
proc report::pass_sizing {design corners} {
    say "## pass device"
    set pass [dict get $design pass]
    set drawn [expr {[dict get $pass segments] * [dict get $pass fingers] * [dict get $pass w] * 1e-6}]
    set length [expr {[dict get $pass l] * 1e-6}]
    set load 10e-3
    set drop 0.15
    foreach corner $corners {
        set name [dict get $corner name]
        set strong [devices::at_current $name pass33 $load]
        set kp [expr {[dict get $strong gm] ** 2 / (2 * $load * $drawn / $length)}]
        set width_eq11 [expr {2 * $load * $length / ($kp * $drop ** 2)}]
        set at_drop [devices::at_gate $name passdrop $drop]
        set width_model [expr {$load * $drawn / [dict get $at_drop id]}]
        set drawn_drop [dict get [devices::at_current $name passdrop $load] vg]
        say [format "pass corner=%s kp_ua_per_v2=%.2f width_eq11_um=%.0f width_model_um=%.0f ratio=%.2f drawn_um=%.0f drawn_drop_mv=%.1f" \
            $name [expr {1e6 * $kp}] [expr {1e6 * $width_eq11}] [expr {1e6 * $width_model}] \
            [expr {$width_eq11 / $width_model}] [expr {1e6 * $drawn}] [expr {1000 * $drawn_drop}]]
    }
}

# The step model's tables: every load step of step::cases and the start-up at both ramps,
# at every corner and supply end, as PARTS asks.
proc report::transients {design corners parts} {
    set contexts {}
    if {"steps" in $parts} {
        set contexts [steps $design $corners]
    }
    if {"startup" ni $parts} {
        return
    }
    say "## start-up at no load: vin ramped from 0 in 100 us, the step model"
    foreach corner $corners {
        set name [dict get $corner name]
        foreach ramp [dict get $design supplies] {
            # the ramp ends at a supply end, so its context is that of the load steps
            if {![dict exists $contexts $name $ramp]} {
                dict set contexts $name $ramp [step::context $design $name $ramp]
            }
            set r [step::startup [dict get $contexts $name $ramp] $ramp]
            say [format "startup corner=%s ramp_v=%s overshoot_mv=%.2f at_us=%.2f final_pct=%.3f gate_below_vin_mv=%.1f steps=%d" \
                $name $ramp [expr {1000 * [dict get $r overshoot]}] [expr {1e6 * [dict get $r at]}] \
                [dict get $r final_pct] [expr {1000 * [dict get $r gate_below_vin]}] [dict get $r steps]]
        }
    }
}

# the transient paths' thresholds, every load step and the study of the detector's bias;
# returns the step contexts for the start-up
proc report::steps {design corners} {
    variable step_filter
    # where each path fires: the detectors' and the comparator's thresholds from the n Vt of
    # their input devices, and the slowest fall that keeps the pull-down firing
    say "## transient paths"
    set down [dict get $design down]
    set up [dict get $design up]
    set start [dict get $design startup]
    foreach corner $corners {
        set name [dict get $corner name]
        set det [devices::at_current $name det_n [expr {[dict get $down sink_ratio] * [dict get $down rest]}]]
        set upn [devices::at_current $name up_n [dict get $up rest]]
        set cmp [devices::at_current $name cmp [expr {[dict get $start tail] / 2}]]
        set cmp_mv [expr {1000 * [dict get $cmp id] / [dict get $cmp gm] * log([dict get $start ratio])}]
        say [format "paths corner=%s down_fires_mv=%.2f up_fires_mv=%.2f comparator_mv=%.2f comparator_pct=%.3f down_rate_mv_per_us=%.2f up_rate_mv_per_us=%.2f" \
            $name [expr {1000 * [dict get $det id] / [dict get $det gm] * log([dict get $down sink_ratio])}] \
            [expr {1000 * [dict get $upn id] / [dict get $upn gm] * log([dict get $up load_ratio])}] \
            $cmp_mv [expr {$cmp_mv / 10.0 / [dict get $design vref]}] \
            [expr {1e-3 * [dict get $down hold] * (1 - 1.0 / [dict get $down sink_ratio]) / [dict get $down couple]}] \
            [expr {1e-3 * [dict get $up hold] * (1 - 1.0 / [dict get $up load_ratio]) / [dict get $up couple]}]]
    }
    say "## load steps: the step model from the solved operating points"
    set contexts {}
    foreach corner $corners {
        set name [dict get $corner name]
        foreach vin [dict get $design supplies] {
            set c [step::context $design $name $vin]
            dict set contexts $name $vin $c
            foreach case [step::cases] {
                if {[llength $step_filter] > 0 && [lindex $case 0] ni $step_filter} {
                    continue
                }
                set r [step::run_case $c $case]
                say [format "step corner=%s vin=%s name=%s undershoot_mv=%.2f t_min_ns=%.1f overshoot_mv=%.2f follower_peak_ua=%.3f pulldown_peak_ua=%.2f vout1_low_v=%.4f gate_distance_mv=%.1f steps=%d" \
                    $name $vin [dict get $r name] [expr {1000 * [dict get $r undershoot]}] \
                    [expr {1e9 * [dict get $r low_after]}] [expr {1000 * [dict get $r overshoot]}] \
                    [expr {1e6 * [dict get $r follower_peak]}] [expr {1e6 * [dict get $r pulldown_peak]}] \
                    [dict get $r vout1_low] [expr {1000 * [dict get $r gate_distance]}] [dict get $r steps]]
            }
        }
    }
    if {[llength $step_filter] > 0} {
        return $contexts
    }

    # the plan's bias of the pull-down stage, 2 uA, against the chosen one, on the full step
    say "## study: the pull-down detector stage at a 2 uA bias, the full step at 1.4 V"
    set study $design
    dict set study down rest 2e-6
    foreach corner $corners {
        set name [dict get $corner name]
        set r [step::run_case [step::context $study $name 1.4] [lindex [step::cases] 0]]
        say [format "study corner=%s vin=1.4 name=full down_rest_ua=2 undershoot_mv=%.2f" $name [expr {1000 * [dict get $r undershoot]}]]
    }
    return $contexts
}

proc report::budgets {design corners} {
    say "## quiescent current at no load, 1.4 V"
    foreach corner $corners {
        set name [dict get $corner name]
        set branches [budget::branches $design $name 1.4]
        foreach branch $branches {
            say [format "branch corner=%s ua=%.4f %s" $name [expr {1e6 * [lindex $branch 1]}] [lindex $branch 0]]
        }
        say [format "budget corner=%s vin=1.4 total_ua=%.3f limit_ua=20" $name [expr {1e6 * [budget::total $branches]}]]
        if {$name eq "typical"} {
            say [format "budget_thesis corner=typical total_ua=%.3f thesis_table_4_2_at_10ua_load_ua=433.979 (for comparison only)" \
                [expr {1e6 * [budget::total $branches]}]]
        }
    }
}

proc report::faults {design corners} {
    say "## half-width input pair fault at 1.4 V and 10 mA"
    set coefficients [budget::mismatch]
    foreach corner $corners {
        set name [dict get $corner name]
        set fault [budget::fault $design $name $coefficients]
        set mean [dict get $fault mean_pct]
        set sigma [dict get $fault faulted_sigma_pct]
        say [format "fault corner=%s pair_na=%.2f gate_step_mv=%.3f offset_mv=%.2f mean_pct=%.3f sigma3_pct=%.3f low_pct=%.3f high_pct=%.3f healthy_sigma3_pct=%.3f" \
            $name [dict get $fault pair_na] [dict get $fault gate_step_mv] [dict get $fault offset_mv] $mean [expr {3 * $sigma}] [expr {$mean - 3 * $sigma}] \
            [expr {$mean + 3 * $sigma}] [expr {3 * [dict get $fault sigma_pct]}]]
    }
}

# the reference thesis's figures, printed for comparison only
proc report::thesis {} {
    say "## reference thesis, for comparison only"
    say "thesis table 3.4 (capacitorless LDO, phase margin min/max in degrees): -40C FF 71.37/75.59 TT 75.42/91.29 SS 84.78/103.25; 27C FF 72.32/74.47 TT 73.70/80.96 SS 81.63/102.03; 125C FF 66.94/74.84 TT 74.05/77.33 SS 77.98/90.85"
    say "thesis table 4.2 (capacitorless LDO, quiescent current in uA, scaling circuit included): 10uA 433.979; 100uA 522.977; 1mA 523.953; 10mA 600.883; 100mA 616.594"
}

# the lines of a saved report or of another text file
proc report::read_file {file {what report}} {
    if {![file readable $file]} {
        error "no $what $file"
    }
    set handle [open $file r]
    set text [read $handle]
    close $handle
    split [string trimright $text \n] \n
}

proc report::fields {line} {
    set fields {}
    foreach word [lrange [split $line] 0 end] {
        if {[regexp {^([a-z_0-9]+)=(\S*)$} $word -> key value]} {
            dict set fields $key $value
        }
    }
    return $fields
}

# A field as a finite number, optionally held to LOW and HIGH (either may be empty).
proc report::number {fields key line {low ""} {high ""}} {
    if {![dict exists $fields $key]} {
        error "no $key in: $line"
    }
    set value [dict get $fields $key]
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "$key is not a number in: $line"
    }
    # 1e999 reads as a double and is Inf
    if {abs(double($value)) > 1.7976931348623157e308} {
        error "$key=$value is not a finite number in: $line"
    }
    if {$low ne "" && $value < $low} {
        error [expr {$low == 0 ? "$key=$value is negative in: $line" : "$key=$value lies outside $low to $high in: $line"}]
    }
    if {$high ne "" && $value > $high} {
        error "$key=$value lies outside $low to $high in: $line"
    }
    return $value
}

# Every field of a line that reads as a number must be finite.
proc report::finite_fields {fields line} {
    dict for {key value} $fields {
        if {[string is double -strict $value] || [regexp -nocase {^[-+]?(nan|inf)} $value]} {
            number $fields $key $line
        }
    }
}

# the figures of one line that can never be negative
proc report::not_negative {fields line keys} {
    foreach key $keys {
        number $fields $key $line 0
    }
}

# Keys of the pending rows that list a miss of this kind of run (PREFIX manlo:sizing or
# manlo:crossing), less the rows in OTHERS that another check judges; every row must at
# least carry a key.
proc report::read_pending {file {prefix manlo:sizing} {others {manlo:sizing:second_sim_undershoot}}} {
    set keys {}
    set number 0
    foreach line [read_file $file "pending list"] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^([A-Za-z0-9_*.-]+(:[^\s:]+)+)(\s|$)} $line -> key]} {
            error "$file line $number is not a pending row: $line"
        }
        # rows judged elsewhere, such as the second simulation's undershoot
        if {$key in $others} {
            continue
        }
        if {[string match $prefix:* $key]} {
            if {[string first * $key] >= 0} {
                error "$file line $number: a row of $prefix lists one miss, never a pattern: $key"
            }
            if {$key in $keys} {
                error "$file lists $key twice"
            }
            lappend keys $key
        }
    }
    return $keys
}

# Whether a pending KEY of PREFIX lists a miss of one of PARTS at one of CORNERS, SUPPLIES
# and, for an undershoot, STEPS.
proc report::in_scope {key prefix parts corners supplies steps} {
    set fields [split [string range $key [string length $prefix:] end] :]
    set parts_of {offset loop budget budget fault fault undershoot steps startup_overshoot startup startup_final startup}
    if {[dict exists $parts_of [lindex $fields 0]]} {
        set kind [lindex $fields 0]
        set fields [lrange $fields 1 end]
    } else {
        # a margin miss: corner, supply, load
        set kind pm
    }
    lassign $fields corner vin name
    set part [expr {$kind eq "pm" ? "loop" : [dict get $parts_of $kind]}]
    if {$part ni $parts || $corner ni $corners} {
        return 0
    }
    if {$kind in {budget fault}} {
        return 1
    }
    if {$vin ni $supplies} {
        return 0
    }
    expr {$kind ne "undershoot" || $name in $steps}
}

# the point lines a whole report must hold, as "corner=... vin=... iload=..."
proc report::expected_points {design corners} {
    set points {}
    foreach corner $corners {
        foreach vin [dict get $design supplies] {
            foreach load [dict get $design loads] {
                lappend points "corner=[dict get $corner name] vin=$vin iload=$load"
            }
        }
    }
    return $points
}

proc report::text {fields key line} {
    if {![dict exists $fields $key] || [dict get $fields $key] eq ""} {
        error "no $key in: $line"
    }
    dict get $fields $key
}

# Verdicts on a whole report. A point under the margin limit, a point whose systematic input
# offset is OFFSET_LIMIT mV or more in either sign, a budget over its limit and a fault whose
# band stays inside the error limit are misses (OPTIONS: prefix of the keys, and the kinds
# judged, of pm offset budget fault). A miss whose key stands in LISTED is a listed miss; any
# other, and a listed key with no miss, fail. Besides every fixed point of POINTS, the report
# must hold a boundary line wherever two neighbouring fixed loads of a corner and supply are
# in different modes, chained from the first mode to the second, and both sides of every
# boundary are judged. Every point carries one thesis form. A figure that is not finite, a
# margin outside ±180°, a negative current, undershoot or overshoot and a fault band upside
# down stop the verdict.
proc report::judge {lines points corner_names listed pm_limit budget_limit error_limit {offset_limit 1.0}
                    {options {prefix manlo:sizing kinds {pm offset budget fault}}}} {
    variable misses
    set misses 0
    set prefix [dict get $options prefix]
    set parts [expr {[dict exists $options parts] ? [dict get $options parts] : $report::parts}]
    set partial [expr {[dict exists $options partial] && [dict get $options partial]}]
    # a kind is judged only where its part was run
    set kinds {}
    foreach kind [dict get $options kinds] {
        if {[dict get {pm loop offset loop budget budget fault fault step steps startup startup} $kind] in $parts} {
            lappend kinds $kind
        }
    }

    # read every line
    set known {# ## design: passives classab balance detail follower study pass paths budget_thesis thesis}
    set supplies [expr {[dict exists $options supplies] ? [dict get $options supplies] : {1.4 3.3}}]
    set undershoot_limit [expr {[dict exists $options undershoot_limit] ? [dict get $options undershoot_limit] : 150.0}]
    set startup_limit [expr {[dict exists $options startup_limit] ? [dict get $options startup_limit] : 150.0}]
    set final_limit [expr {[dict exists $options final_limit] ? [dict get $options final_limit] : 2.0}]
    set step_names [expr {[dict exists $options steps] ? [dict get $options steps] : [lmap case [step::cases] {lindex $case 0}]}]
    set steps {}
    set startups {}
    set seen {}
    set boundaries {}
    set budgets {}
    set faults {}
    set forms {}
    set number 0
    foreach line $lines {
        incr number
        set kind [lindex [split $line] 0]
        finite_fields [fields $line] $line
        if {[string match corner=* $kind]} {
            set fields [fields $line]
            set pm [number $fields pm_deg $line -180 180]
            set offset [number $fields offset_mv $line]
            not_negative $fields $line {follower_ua pulldown_ua sink_ua second_ua}
            foreach key {corner vin iload mode} {
                text $fields $key $line
            }
            set load [dict get $fields iload]
            if {[catch {loop::current $load}]} {
                error "report line $number has a load that cannot be read: $line"
            }
            set base "corner=[dict get $fields corner] vin=[dict get $fields vin]"
            if {[dict exists $fields at]} {
                if {[dict get $fields at] ne "boundary"} {
                    error "report line $number is at an unknown kind of point: $line"
                }
                set between [text $fields between $line]
                if {![regexp {^([a-z]+)/([a-z]+)$} $between -> from to] || $from eq $to} {
                    error "report line $number has a garbled between field: $line"
                }
                set after [text $fields after $line]
                if {"$base iload=$after" ni $points} {
                    error "report line $number is a boundary after a load the design does not list: $line"
                }
                set where "$base between=$between"
                if {[dict exists $boundaries $where]} {
                    error "report line $number gives $where a second time"
                }
                # the far side of the boundary, a microampere away
                set other_load [text $fields other_iload $line]
                if {[catch {loop::current $other_load}]} {
                    error "report line $number has a far-side load that cannot be read: $line"
                }
                set far [list [number $fields other_pm_deg $line -180 180] [number $fields other_offset_mv $line] $other_load]
                dict set boundaries $where [list $pm $offset $after $load $from $to $far]
            } else {
                set where "$base iload=$load"
                if {$where ni $points} {
                    error "report line $number is not a point of the design: $line"
                }
                if {[dict exists $seen $where]} {
                    error "report line $number gives $where a second time"
                }
                dict set seen $where [list $pm $offset [dict get $fields mode]]
            }
        } elseif {$kind eq "step"} {
            set fields [fields $line]
            set corner [text $fields corner $line]
            set vin [text $fields vin $line]
            set name [text $fields name $line]
            if {$corner ni $corner_names || $vin ni $supplies || $name ni $step_names} {
                error "report line $number is not a step of the design: $line"
            }
            set value [number $fields undershoot_mv $line 0]
            not_negative $fields $line {overshoot_mv follower_peak_ua pulldown_peak_ua}
            if {[dict exists $steps "$corner:$vin:$name"]} {
                error "report line $number gives the step $corner:$vin:$name a second time"
            }
            dict set steps "$corner:$vin:$name" $value
        } elseif {$kind eq "startup"} {
            set fields [fields $line]
            set corner [text $fields corner $line]
            set ramp [text $fields ramp_v $line]
            if {$corner ni $corner_names || $ramp ni $supplies} {
                error "report line $number is not a start-up of the design: $line"
            }
            set values [list [number $fields overshoot_mv $line 0] [number $fields final_pct $line]]
            if {[dict exists $startups "$corner:$ramp"]} {
                error "report line $number gives the start-up $corner:$ramp a second time"
            }
            dict set startups "$corner:$ramp" $values
        } elseif {$kind eq "thesis_tf"} {
            set fields [fields $line]
            set where "corner=[text $fields corner $line] vin=[text $fields vin $line] iload=[text $fields iload $line]"
            if {$where ni $points} {
                error "report line $number is a thesis form at no point of the design: $line"
            }
            if {[dict exists $forms $where]} {
                error "report line $number gives the thesis form at $where a second time"
            }
            set form [text $fields form $line]
            if {$form ni {2.9 2.10}} {
                error "report line $number has a form that is neither equation 2.9 nor 2.10: $line"
            }
            foreach key {gm_ota_us gm_pass_us r_l_kohm r_out1_mohm r_out2_mohm c_l_pf c_g_mp_pf c_gg_buf_pf c_c_pf beta p1_hz p2_hz} {
                if {[number $fields $key $line 0] == 0} {
                    error "report line $number has $key=0: $line"
                }
            }
            number $fields dc_gain_db $line
            number $fields model_pm_deg $line -180 180
            # a form without one unity-gain crossing has no margin
            foreach {key low high} {ugf_hz 0 {} pm_deg -180 180} {
                if {[text $fields $key $line] ne "none"} {
                    number $fields $key $line $low $high
                }
            }
            dict set forms $where [list $form $number]
        } elseif {$kind in {budget fault branch}} {
            set fields [fields $line]
            set corner [text $fields corner $line]
            if {$corner ni $corner_names} {
                error "report line $number names a corner the design does not list: $line"
            }
            if {$kind eq "branch"} {
                number $fields ua $line 0
            } elseif {$kind eq "budget"} {
                set value [number $fields total_ua $line 0]
                if {[dict exists $budgets $corner]} {
                    error "report line $number gives the budget of corner=$corner a second time"
                }
                dict set budgets $corner $value
            } else {
                set band [list [number $fields low_pct $line] [number $fields high_pct $line]]
                if {[lindex $band 0] > [lindex $band 1]} {
                    error "report line $number has a fault band whose low end lies above its high end: $line"
                }
                if {[dict exists $faults $corner]} {
                    error "report line $number gives the fault of corner=$corner a second time"
                }
                dict set faults $corner $band
            }
        } elseif {$kind ni $known} {
            error "report line $number cannot be read: '$line'"
        }
    }

    # the whole report: every fixed point, and the boundaries their modes call for
    set absent {}
    foreach point $points {
        if {![dict exists $seen $point]} {
            lappend absent $point
        }
    }
    if {[llength $absent] > 0} {
        error "the report lacks [llength $absent] of [llength $points] points, the first [lindex $absent 0]"
    }

    # one thesis form at every point, equation 2.9 exactly where the main output sits on its
    # rail
    set form_count {2.9 0 2.10 0}
    foreach point $points {
        if {![dict exists $forms $point]} {
            error "the report has no thesis form at $point"
        }
        lassign [dict get $forms $point] form line_number
        set mode [lindex [dict get $seen $point] 2]
        if {($form eq "2.9") != ($mode eq "light")} {
            error "report line $line_number gives equation $form at $point, whose mode is $mode"
        }
        dict incr form_count $form
    }
    set groups {}
    foreach point $points {
        regexp {^(corner=\S+ vin=\S+) iload=(\S+)$} $point -> base load
        dict lappend groups $base [list [loop::current $load] $load [lindex [dict get $seen $point] 2]]
    }
    set used_boundaries {}
    dict for {base entries} $groups {
        set entries [lsort -real -index 0 $entries]
        for {set k 1} {$k < [llength $entries]} {incr k} {
            lassign [lindex $entries $k-1] low low_load low_mode
            lassign [lindex $entries $k] high high_load high_mode
            if {$low_mode eq $high_mode} {
                continue
            }
            set chain {}
            dict for {where boundary} $boundaries {
                if {[string match "$base between=*" $where] && [lindex $boundary 2] eq $low_load} {
                    set at [loop::current [lindex $boundary 3]]
                    if {$at < $low || $at > $high} {
                        error "the boundary $where lies outside $low_load to $high_load"
                    }
                    lappend chain [list $at [lindex $boundary 4] [lindex $boundary 5]]
                    lappend used_boundaries $where
                }
            }
            set mode $low_mode
            foreach link [lsort -real -index 0 $chain] {
                if {[lindex $link 1] ne $mode} {
                    error "the boundaries of $base after $low_load do not chain from $low_mode to $high_mode"
                }
                set mode [lindex $link 2]
            }
            if {$mode ne $high_mode} {
                error "the report lacks the boundary of $base between $low_mode at $low_load and $high_mode at $high_load"
            }
        }
    }
    dict for {where boundary} $boundaries {
        if {$where ni $used_boundaries} {
            error "the report has a boundary $where where its fixed loads show no change"
        }
    }
    foreach corner $corner_names {
        foreach {kind table} [list budget $budgets fault $faults] {
            if {$kind in $parts && ![dict exists $table $corner]} {
                error "the report has no $kind line for corner=$corner"
            }
        }
        foreach vin $supplies {
            foreach name $step_names {
                if {"steps" in $parts && ![dict exists $steps "$corner:$vin:$name"]} {
                    error "the report has no step line for corner=$corner vin=$vin name=$name"
                }
            }
            if {"startup" in $parts && ![dict exists $startups "$corner:$vin"]} {
                error "the report has no startup line for corner=$corner ramp_v=$vin"
            }
        }
    }

    # misses, each with the key of the pending row that would list it
    set found {}
    set pm_misses 0
    set offset_misses 0
    set worst_pm ""
    set worst_offset ""
    set judged {}
    foreach point $points {
        regexp {^corner=(\S+) vin=(\S+) iload=(\S+)$} $point -> corner vin load
        lappend judged $point "$corner:$vin:$load" [lrange [dict get $seen $point] 0 1]
    }
    dict for {where boundary} $boundaries {
        regexp {^corner=(\S+) vin=(\S+) between=(\S+)$} $where -> corner vin between
        lappend judged "$where iload=[lindex $boundary 3]" "$corner:$vin:$between" [lrange $boundary 0 1]
        lassign [lindex $boundary 6] far_pm far_offset far_load
        lappend judged "$where iload=$far_load (far side)" "$corner:$vin:$between:far" [list $far_pm $far_offset]
    }
    foreach {point tail values} $judged {
        lassign $values pm offset
        if {$worst_pm eq "" || $pm < [lindex $worst_pm 0]} {
            set worst_pm [list $pm $point]
        }
        if {$worst_offset eq "" || abs($offset) > abs([lindex $worst_offset 0])} {
            set worst_offset [list $offset $point]
        }
        if {$pm < $pm_limit && "pm" in $kinds} {
            lappend found $prefix:$tail [format "pm_deg=%.2f under %.0f at %s" $pm $pm_limit $point]
            incr pm_misses
        }
        if {abs($offset) >= $offset_limit && "offset" in $kinds} {
            lappend found $prefix:offset:$tail [format "offset_mv=%.4f not within ±%g at %s" $offset $offset_limit $point]
            incr offset_misses
        }
    }
    set worst_budget ""
    set inside 0
    foreach corner $corner_names {
        if {"budget" in $parts} {
            set total [dict get $budgets $corner]
            if {$worst_budget eq "" || $total > [lindex $worst_budget 0]} {
                set worst_budget [list $total corner=$corner]
            }
            if {$total > $budget_limit * 1e6 && "budget" in $kinds} {
                lappend found $prefix:budget:$corner [format "budget total_ua=%.3f over %.0f at corner=%s" \
                    $total [expr {$budget_limit * 1e6}] $corner]
            }
        }
        if {"fault" ni $parts} {
            continue
        }
        lassign [dict get $faults $corner] low high
        if {$low >= -$error_limit && $high <= $error_limit && "fault" in $kinds} {
            lappend found $prefix:fault:$corner [format "fault stays inside ±%.0f %% (%.3f to %.3f %%) at corner=%s" \
                $error_limit $low $high $corner]
            incr inside
        }
    }

    # every load step against the undershoot limit, and every start-up against its two limits;
    # a value just at a limit meets it
    set worst_step ""
    set step_misses 0
    dict for {where value} $steps {
        if {$worst_step eq "" || $value > [lindex $worst_step 0]} {
            set worst_step [list $value $where]
        }
        if {$value > $undershoot_limit && "step" in $kinds} {
            lappend found $prefix:undershoot:$where [format "undershoot_mv=%.2f over %g at %s" $value $undershoot_limit $where]
            incr step_misses
        }
    }
    set worst_startup ""
    set worst_final ""
    set startup_misses 0
    dict for {where values} $startups {
        lassign $values overshoot final
        if {$worst_startup eq "" || $overshoot > [lindex $worst_startup 0]} {
            set worst_startup [list $overshoot $where]
        }
        if {$worst_final eq "" || abs($final) > abs([lindex $worst_final 0])} {
            set worst_final [list $final $where]
        }
        if {$overshoot > $startup_limit && "startup" in $kinds} {
            lappend found $prefix:startup_overshoot:$where [format "startup overshoot_mv=%.2f over %g at %s" $overshoot $startup_limit $where]
            incr startup_misses
        }
        if {abs($final) > $final_limit && "startup" in $kinds} {
            lappend found $prefix:startup_final:$where [format "startup final_pct=%.3f not within ±%g at %s" $final $final_limit $where]
            incr startup_misses
        }
    }

    # listed or not
    set listed_misses 0
    set used {}
    foreach {key miss} $found {
        if {$key in $listed} {
            puts "listed miss $miss ($key)"
            lappend used $key
            incr listed_misses
        } else {
            puts "MISS $miss"
            incr misses
        }
    }
    set unused 0
    foreach key $listed {
        # a partial run cannot see the misses of the parts and corners it left out
        if {$partial && ![in_scope $key $prefix $parts $corner_names $supplies $step_names]} {
            continue
        }
        if {$key ni $used} {
            puts "UNUSED pending row $key: no miss of this report stands under it"
            incr unused
        }
    }

    set name [lindex [split $prefix :] end]
    if {"loop" in $parts} {
        puts [format "%s: %d points and %d boundaries, worst pm_deg=%.2f at %s, %d under %.0f" $name \
            [llength $points] [dict size $boundaries] [lindex $worst_pm 0] [lindex $worst_pm 1] $pm_misses $pm_limit]
        puts [format "%s: %d thesis forms, %d of equation 2.9 and %d of equation 2.10" $name \
            [dict size $forms] [dict get $form_count 2.9] [dict get $form_count 2.10]]
        puts [format "%s: worst offset_mv=%.4f at %s, %d at ±%g or more" $name \
            [lindex $worst_offset 0] [lindex $worst_offset 1] $offset_misses $offset_limit]
    }
    if {"budget" in $parts} {
        puts [format "%s: worst budget total_ua=%.3f at %s (limit %.0f)" $name \
            [lindex $worst_budget 0] [lindex $worst_budget 1] [expr {$budget_limit * 1e6}]]
    }
    if {"fault" in $kinds} {
        puts [format "%s: %d of %d fault bands inside ±%.0f %%" $name $inside [llength $corner_names] $error_limit]
    }
    if {[dict size $steps] > 0} {
        puts [format "%s: %d steps, worst undershoot_mv=%.2f at %s, %s" $name [dict size $steps] \
            [lindex $worst_step 0] [lindex $worst_step 1] \
            [expr {"step" in $kinds ? [format "%d over %g" $step_misses $undershoot_limit] : "not judged here"}]]
    }
    if {[dict size $startups] > 0} {
        puts [format "%s: %d start-ups, worst overshoot_mv=%.2f at %s, worst final_pct=%.3f at %s, %s" $name \
            [dict size $startups] [lindex $worst_startup 0] [lindex $worst_startup 1] [lindex $worst_final 0] \
            [lindex $worst_final 1] [expr {"startup" in $kinds ? "$startup_misses misses" : "not judged here"}]]
    }
    if {$misses + $unused > 0} {
        puts [format "%s: FAIL, %d misses not in the pending list, %d pending rows with no miss" $name $misses $unused]
    } elseif {$partial} {
        puts "$name: PARTIAL, $listed_misses listed misses in [join $parts {, }] at [join $corner_names {, }]"
    } elseif {$listed_misses > 0} {
        puts "$name: OPEN, all $listed_misses misses are listed"
    } else {
        puts "$name: PASS"
    }
    incr misses $unused
}
