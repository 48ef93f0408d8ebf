# Sizing report: printing, the point lines other scripts read, and the verdicts on them
namespace eval report {
    variable out ""
    variable lines {}
    variable misses 0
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
    foreach name {pair boost load mirror out_n out_p} {
        set device [dict get $design $name]
        lappend list [list $name [dict get $device type] [dict get $device w] [dict get $device l] \
            [dict get $device ng] [dict get $device vds] 0]
    }
    set device [dict get $design detector]
    lappend list [list detector nmos [dict get $device w] [dict get $device l] [dict get $device ng] 0.6 0]
    return $list
}

proc report::hz_list {roots} {
    set text [join [margin::format_roots $roots] ,]
    expr {$text eq "" ? "none" : $text}
}

# the loop at one point as one line of name=value fields
proc report::point_line {design corner vin load} {
    set point [loop::point $design $corner $vin $load]
    set gain [loop::gain $design $point]
    set measure [margin::measure_roots [dict get $gain dc] [dict get $gain zeros] [dict get $gain poles]]
    format "corner=%s vin=%s iload=%s mode=%s poles_hz=%s zeros_hz=%s ugf_hz=%.4g pm_deg=%.2f follower_ua=%.4g dc_gain_db=%.1f vout1_need_v=%.3f vout1_avail_v=%.3f sink_ua=%.4g second_ua=%.4g gm_ota_us=%.4g" \
        $corner $vin $load [dict get $point mode] [hz_list [dict get $gain poles]] [hz_list [dict get $gain zeros]] \
        [dict get $measure ugf_hz] [dict get $measure pm_deg] [expr {1e6 * [dict get $point follower_current]}] \
        [dict get $measure dc_gain_db] [dict get $point vout1_need] [dict get $point vout1_available] \
        [expr {1e6 * [dict get $point sink]}] [expr {1e6 * [dict get $point second_range]}] \
        [expr {1e6 * [dict get $point bias gm_input]}]
}

proc report::run {design corners} {
    set loads [dict get $design loads]
    set supplies [dict get $design supplies]
    say "# manlo LDO sizing report"
    say [format "design: cc %.2f pF, cc2 %.2f pF, C_out %d x cmim %sx%s um, divider %d x %d rppd %sx%s um, tail %.0f nA + %.2f x I_pass/%d" \
        [expr {1e12 * [dict get $design cc]}] [expr {1e12 * [dict get $design cc2]}] \
        [dict get $design output_units] [dict get $design output_unit w] [dict get $design output_unit l] \
        [dict get $design divider_groups] [dict get $design divider_units_per_group] \
        [dict get $design divider_unit w] [dict get $design divider_unit l] \
        [expr {1e9 * [dict get $design tail_min]}] [dict get $design tail_per_sense] [dict get $design sense_ratio]]

    # passives per corner
    foreach corner $corners {
        set name [dict get $corner name]
        set passives [loop::passives $design $name]
        say [format "passives corner=%s r_divider_mohm=%.4f c_divider_pf=%.3f c_out_pf=%.2f" \
            $name [expr {1e-6 * [dict get $passives r_divider]}] [expr {1e12 * [dict get $passives c_divider]}] \
            [expr {1e12 * [dict get $passives c_out]}]]
    }

    # loop at every point
    say "## loop"
    foreach corner $corners {
        foreach vin $supplies {
            foreach load $loads {
                say [point_line $design [dict get $corner name] $vin $load]
            }
        }
    }

    # small-signal figures of the point worked by hand in doc/sizing.md
    set point [loop::point $design typical 1.4 1m]
    set gain [loop::gain $design $point]
    set bias [dict get $point bias]
    set pass [dict get $point pass]
    set share [expr {[dict get $point follower_current] / [dict get $point sink]}]
    say [format "detail corner=typical vin=1.4 iload=1m mode=%s gm_pass_us=%.5g g_out_us=%.5g g_gate_us=%.5g c_out_pf=%.5g c_gate_pf=%.5g miller_pf=%.5g cc_pf=%.5g gm_gate_us=%.5g beta=%.5f" \
        [dict get $point mode] [expr {1e6 * [dict get $pass gm]}] \
        [expr {1e6 * ([dict get $pass gds] + 1.0 / [dict get $point passives r_divider])}] \
        [expr {1e6 * [dict get $gain g_gate]}] \
        [expr {1e12 * ([dict get $point passives c_out] + [dict get $point passives c_divider] / 2)}] \
        [expr {1e12 * [dict get $gain c_gate_node]}] \
        [expr {1e12 * ([dict get $pass cgd] + [dict get $pass cgdol] + [dict get $design cc2])}] \
        [expr {1e12 * [dict get $design cc]}] \
        [expr {1e6 * ([dict get $bias gm_second] + $share * [dict get $design sink_per_pulldown] * [dict get $bias gm_main] / 2)}] \
        [dict get $gain beta]]

    # hand-over and headroom
    say "## follower"
    foreach corner $corners {
        set name [dict get $corner name]
        foreach vin $supplies {
            set from none
            foreach load $loads {
                if {[dict get [loop::point $design $name $vin $load] mode] eq "heavy"} {
                    set from $load
                    break
                }
            }
            set full [loop::point $design $name $vin 10m]
            say [format "follower corner=%s vin=%s conducts_from=%s headroom_at_10m_mv=%.0f sink_at_10m_ua=%.2f sink_ratio=1/%.0f" \
                $name $vin $from [expr {1000 * ([dict get $full vout1_available] - [dict get $full vout1_need])}] \
                [expr {1e6 * [dict get $full sink]}] [expr {[dict get $full pass_current] / [dict get $full sink]}]]
        }
    }

    # the plan's sink from the sensed current, for comparison
    say "## study: follower sink copied from the sensed pass current at 1/500"
    set study [dict merge $design {sensed_sink_ratio 0.002}]
    foreach load {0 10u 100u} {
        set point [loop::point $study typical 1.4 $load]
        set gain [loop::gain $study $point]
        if {[catch {margin::measure_roots [dict get $gain dc] [dict get $gain zeros] [dict get $gain poles]} result]} {
            set result [lindex [split $result \n] 0]
        } else {
            set result [format "pm_deg=%.2f" [dict get $result pm_deg]]
        }
        say [format "study corner=typical vin=1.4 iload=%s gate_conductance_us=%.4g loop: %s" \
            $load [expr {1e6 * [dict get $gain g_gate]}] $result]
    }

    pass_sizing $design $corners
    transients $design $corners
    budgets $design $corners
    faults $design $corners
    thesis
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

proc report::transients {design corners} {
    say "## load steps"
    set k 1e4
    set path [dict get $design transient]
    foreach corner $corners {
        set name [dict get $corner name]
        set rest [devices::at_current $name detector [dict get $design detector rest]]
        set n_vt [expr {[dict get $rest id] / [dict get $rest gm]}]
        set v_parked [expr {[dict get $path clamp_vt] * $n_vt}]
        set v_rest [expr {[dict get $path rest_vt] * $n_vt}]
        set hold [expr {[dict get $path couple] * $n_vt / [dict get $path hold]}]
        set delay [dict get $path delay]
        set drive [dict get $path pulldown]
        foreach vin [dict get $design supplies] {
            set point [loop::point $design $name $vin 0]
            set start [dict get $point pass_current]
            set c_out [dict get $point passives c_out]
            set c_gate [dict get [loop::gain $design $point] c_gate_node]
            set full [transient::droop $name $vin $c_out $c_gate $drive $k 10e-3 $start $delay]
            set needed [transient::needed_drive $name $vin $c_out $c_gate $k 0.15 $start $delay]

            # release: the pull-up lifts the gate while the load falls from 10 mA
            set heavy [loop::point $design $name $vin 10m]
            set release [transient::droop $name $vin $c_out $c_gate [dict get $path pullup] $k \
                [expr {[dict get $heavy pass_current] - $start}] [dict get $heavy pass_current] $delay -1]
            say [format "step corner=%s vin=%s tau_ns=%.1f c_out_pf=%.2f rest_mv=%.2f undershoot_mv=%.1f parked_mv=%.1f parked_undershoot_mv=%.1f gate_move_mv=%.0f c_gate_pf=%.2f slew_ua=%.1f needed_slew_ua=%.1f overshoot_mv=%.1f" \
                $name $vin [expr {1e9 * [dict get $full tau]}] [expr {1e12 * $c_out}] [expr {1000 * $v_rest}] \
                [expr {1000 * [transient::parked [dict get $full droop] $v_rest]}] \
                [expr {1000 * $v_parked}] [expr {1000 * [transient::parked [dict get $full droop] $v_parked]}] \
                [expr {1000 * [dict get $full gate_move]}] [expr {1e12 * $c_gate}] [expr {1e6 * $drive}] \
                [expr {1e6 * $needed}] [expr {1000 * [dict get $release droop]}]]
            foreach step {10e-6 20e-6 100e-6 1e-3 10e-3} {
                foreach edge {1e-6 10e-6} {
                    set result [transient::slow_step $name $vin $c_out $c_gate $drive $step $edge $start \
                        $delay $v_rest $hold]
                    say [format "small_step corner=%s vin=%s step_ua=%g edge_us=%g fired=%s undershoot_mv=%.1f" \
                        $name $vin [expr {1e6 * $step}] [expr {1e6 * $edge}] \
                        [expr {[dict get $result fired] ? "yes" : "no"}] [expr {1000 * [dict get $result droop]}]]
                }
            }
        }
    }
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

proc report::number {fields key line} {
    if {![dict exists $fields $key]} {
        error "no $key in: $line"
    }
    set value [dict get $fields $key]
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "$key is not a number in: $line"
    }
    return $value
}

# Keys of the pending rows that list a sizing miss; every row must at least carry a key.
proc report::read_pending {file} {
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
        if {[string match manlo:sizing:* $key]} {
            if {[string first * $key] >= 0} {
                error "$file line $number: a sizing row lists one miss, never a pattern: $key"
            }
            if {$key in $keys} {
                error "$file lists $key twice"
            }
            lappend keys $key
        }
    }
    return $keys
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

# Verdicts on a whole report: every point under the margin limit, every budget over its
# limit and every fault whose band stays inside the error limit is a miss. A miss whose key
# stands in LISTED is a listed miss; any other, and a listed key with no miss, fail.
proc report::judge {lines points corner_names listed pm_limit budget_limit error_limit} {
    variable misses
    set misses 0

    # read every line
    set known {# ## design: passives detail follower study pass step small_step branch budget fault thesis}
    set seen {}
    set budgets {}
    set faults {}
    set number 0
    foreach line $lines {
        incr number
        set kind [lindex [split $line] 0]
        if {[string match corner=* $kind]} {
            set fields [fields $line]
            set pm [number $fields pm_deg $line]
            foreach key {corner vin iload mode} {
                text $fields $key $line
            }
            set where "corner=[dict get $fields corner] vin=[dict get $fields vin] iload=[dict get $fields iload]"
            if {$where ni $points} {
                error "report line $number is not a point of the design: $line"
            }
            if {[dict exists $seen $where]} {
                error "report line $number gives $where a second time"
            }
            dict set seen $where $pm
        } elseif {$kind in {budget fault}} {
            set fields [fields $line]
            set corner [text $fields corner $line]
            if {$corner ni $corner_names} {
                error "report line $number names a corner the design does not list: $line"
            }
            if {$kind eq "budget"} {
                set value [number $fields total_ua $line]
                if {[dict exists $budgets $corner]} {
                    error "report line $number gives the budget of corner=$corner a second time"
                }
                dict set budgets $corner $value
            } else {
                set band [list [number $fields low_pct $line] [number $fields high_pct $line]]
                if {[dict exists $faults $corner]} {
                    error "report line $number gives the fault of corner=$corner a second time"
                }
                dict set faults $corner $band
            }
        } elseif {$kind ni $known} {
            error "report line $number cannot be read: '$line'"
        }
    }

    # the whole report
    set absent {}
    foreach point $points {
        if {![dict exists $seen $point]} {
            lappend absent $point
        }
    }
    if {[llength $absent] > 0} {
        error "the report lacks [llength $absent] of [llength $points] points, the first [lindex $absent 0]"
    }
    foreach corner $corner_names {
        foreach {kind table} [list budget $budgets fault $faults] {
            if {![dict exists $table $corner]} {
                error "the report has no $kind line for corner=$corner"
            }
        }
    }

    # misses, each with the key of the pending row that would list it
    set found {}
    set pm_misses 0
    set worst_pm ""
    foreach point $points {
        set pm [dict get $seen $point]
        if {$worst_pm eq "" || $pm < [lindex $worst_pm 0]} {
            set worst_pm [list $pm $point]
        }
        if {$pm < $pm_limit} {
            regexp {^corner=(\S+) vin=(\S+) iload=(\S+)$} $point -> corner vin load
            lappend found manlo:sizing:$corner:$vin:$load [format "pm_deg=%.2f under %.0f at %s" $pm $pm_limit $point]
            incr pm_misses
        }
    }
    set worst_budget ""
    set inside 0
    foreach corner $corner_names {
        set total [dict get $budgets $corner]
        if {$worst_budget eq "" || $total > [lindex $worst_budget 0]} {
            set worst_budget [list $total corner=$corner]
        }
        if {$total > $budget_limit * 1e6} {
            lappend found manlo:sizing:budget:$corner [format "budget total_ua=%.3f over %.0f at corner=%s" \
                $total [expr {$budget_limit * 1e6}] $corner]
        }
        lassign [dict get $faults $corner] low high
        if {$low >= -$error_limit && $high <= $error_limit} {
            lappend found manlo:sizing:fault:$corner [format "fault stays inside ±%.0f %% (%.3f to %.3f %%) at corner=%s" \
                $error_limit $low $high $corner]
            incr inside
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
        if {$key ni $used} {
            puts "UNUSED pending row $key: no miss of this report stands under it"
            incr unused
        }
    }

    puts [format "sizing: %d points, worst pm_deg=%.2f at %s, %d under %.0f" \
        [llength $points] [lindex $worst_pm 0] [lindex $worst_pm 1] $pm_misses $pm_limit]
    puts [format "sizing: worst budget total_ua=%.3f at %s (limit %.0f)" \
        [lindex $worst_budget 0] [lindex $worst_budget 1] [expr {$budget_limit * 1e6}]]
    puts [format "sizing: %d of %d fault bands inside ±%.0f %%" $inside [llength $corner_names] $error_limit]
    if {$misses + $unused > 0} {
        puts [format "sizing: FAIL, %d misses not in the pending list, %d pending rows with no miss" $misses $unused]
    } elseif {$listed_misses > 0} {
        puts "sizing: OPEN, all $listed_misses misses are listed"
    } else {
        puts "sizing: PASS"
    }
    incr misses $unused
}
