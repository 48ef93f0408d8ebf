# Error amplifier operating point from the amp_op bench on the ldo schematic against the sizing
# script's solved point, at the locked corners, both supply ends and four loads.
set root [file normalize [file join [file dirname [info script]] ..]]
set check_name amp_op_compare
source [file join $root checks lib ngspice.tcl]
source [file join $root sizing lib corners.tcl]
source [file join $root sizing lib report.tcl]

# The follower and sink currents at no load are tens of picoamperes, where the sizing model and
# the kit differ by far more than 20 %, so a current misses only when it is also 1 nA off.
set current_fraction 0.20
set current_floor_ua 1e-3
set error_limit_mv 1.0
set report build/sizing/report.txt
set netlist build/schematic/ldo.spice
set bench bench/amp_op.sp
set jobs 2
set logs ""
set points {}

proc usage {message} {
    fail "$message\nusage: tclsh checks/amp_op_compare.tcl ?-report FILE? ?-netlist FILE? ?-jobs N? ?-logs DIR? ?-points {{CORNER VIN ILOAD} ...}?"
}

# arguments
read_options $argv {
    -report  report
    -netlist netlist
    -jobs    jobs
    -logs    logs
    -points  points
}
if {![string is integer -strict $jobs] || $jobs < 1} {
    usage "jobs must be a whole number of at least 1, not '$jobs'"
}
cd $root

proc finite {value} {
    expr {[string is double -strict $value] && ![string match -nocase *nan* $value]
        && ![string match -nocase *inf* $value]}
}

proc point_label {point} {
    lassign $point corner vin iload
    return "corner=$corner vin=$vin iload=$iload"
}

# points
if {[llength $points] == 0} {
    foreach entry $corners::locked {
        foreach vin {1.4 3.3} {
            foreach iload {0 100u 1m 10m} {
                lappend points [list [dict get $entry name] $vin $iload]
            }
        }
    }
}
set locked [lmap entry $corners::locked {dict get $entry name}]
foreach point $points {
    if {[llength $point] != 3} {
        usage "a point is {corner vin iload}, not '$point'"
    }
    lassign $point corner vin iload
    if {$corner ni $locked} {
        usage "no locked corner $corner, only [join $locked {, }]"
    }
    if {![finite $vin] || $vin <= 0} {
        usage "vin must be a positive number of volts, not '$vin'"
    }
    set load [spice_number $iload]
    if {$load eq "" || $load < 0} {
        usage "iload must be a load such as 0, 100u or 10m, not '$iload'"
    }
}

# sizing point of every bench point
# Boundary lines repeat a load of the mode table and are not solved points.
if {[catch {report::read_file $report} report_lines]} {
    fail "no sizing report $report (make sizing)"
}
set report_points {}
foreach line $report_lines {
    if {![string match corner=* $line]} {
        continue
    }
    set fields [report::fields $line]
    if {[dict exists $fields at] && [dict get $fields at] eq "boundary"} {
        continue
    }
    lappend report_points $fields
}
set sizing {}
foreach point $points {
    lassign $point corner vin iload
    set load [spice_number $iload]
    set found {}
    foreach fields $report_points {
        if {[dict get $fields corner] ne $corner || ![dict exists $fields vin] || ![dict exists $fields iload]} {
            continue
        }
        set report_vin [dict get $fields vin]
        set report_load [spice_number [dict get $fields iload]]
        if {![finite $report_vin] || $report_load eq ""} {
            continue
        }
        if {abs($report_vin - $vin) < 1e-9 && abs($report_load - $load) <= 1e-9 * $load} {
            lappend found $fields
        }
    }
    if {[llength $found] == 0} {
        fail "no point line for [point_label $point] in $report"
    }
    if {[llength $found] > 1} {
        fail "[llength $found] point lines for [point_label $point] in $report"
    }
    set fields [lindex $found 0]
    foreach key {vout1_v vgate_v follower_ua sink_ua offset_mv} {
        if {![dict exists $fields $key] || ![finite [dict get $fields $key]]} {
            fail "the point line for [point_label $point] in $report has no number $key"
        }
    }
    dict set sizing $point $fields
}

# bench runs
proc point_name {point} {
    join $point _
}

set outputs {}
if {$logs eq ""} {
    foreach {file what} [list $netlist netlist $bench bench] {
        if {![file readable $file]} {
            fail "no $what $file"
        }
    }
    set runs {}
    foreach point $points {
        lassign $point corner vin iload
        set folder [file normalize [file join build amp_op_compare [point_name $point]]]
        run_folder $folder {amp_op.log}
        set deck_corner [dict merge {res typ cap typ} [corners::named $corner] [list vdd $vin]]
        write_deck [file join $folder amp_op.sp] "amp_op bench on the ldo schematic, [point_label $point]" \
            $deck_corner $bench [list iload $iload] [file normalize $netlist]
        lappend runs [list $folder amp_op.sp amp_op.log]
        dict set outputs $point [file join $folder amp_op.log]
    }
    run_ngspice_all $runs $jobs
} else {
    foreach point $points {
        dict set outputs $point [file join $logs [point_name $point].txt]
    }
}

# bench figures
proc read_device {log} {
    set file [open $log r]
    set lines [regexp -all -inline -line {^\s*least_margin_device:.*$} [read $file]]
    close $file
    if {[llength $lines] != 1} {
        fail "expected one 'least_margin_device: PATH' line in $log, found [llength $lines]"
    }
    set path [string trim [string range [string trim [lindex $lines 0]] [string length least_margin_device:] end]]
    if {[llength $path] != 1 || $path eq "none"} {
        fail "no least-margin device in $log: '$path'"
    }
    return $path
}

set figures {vout1_v gate_v follower_ua sink_ua second_up_ua second_down_ua tail_ua input_error_mv sat_margin_mv}
set measured {}
foreach point $points {
    set log [dict get $outputs $point]
    set values {}
    foreach figure $figures {
        dict set values $figure [read_signed_figure $log $figure]
    }
    dict set values device [read_device $log]
    dict set measured $point $values
}

# comparison
proc current_difference {bench sizing} {
    set difference [expr {$bench - $sizing}]
    if {$sizing == 0} {
        set relative [expr {$difference == 0 ? 0.0 : ($difference > 0 ? Inf : -Inf)}]
    } else {
        set relative [expr {$difference / abs($sizing)}]
    }
    return [list $difference $relative]
}

puts "amp_op_compare: [llength $points] points, bench outputs against $report"
puts [format "%-20s %-24s %-24s %-29s %-29s %-28s %9s %9s  %s" \
    "" "vout1 V" "gate V" "follower nA" "sink nA" "input error mV" tail margin "least margin"]
puts [format "%-20s %7s %7s %8s %7s %7s %8s %9s %9s %9s %9s %9s %9s %8s %8s %10s %9s %9s" \
    "corner vin iload" bench sizing "diff mV" bench sizing "diff mV" bench sizing "diff %" bench sizing "diff %" \
    bench sizing diff nA mV device]
set misses {}
set worst [dict create follower {} sink {} error {}]
foreach point $points {
    set values [dict get $measured $point]
    set fields [dict get $sizing $point]
    set reasons {}
    set row {}

    foreach {figure key} {vout1_v vout1_v gate_v vgate_v} {
        set bench_value [dict get $values $figure]
        set sizing_value [dict get $fields $key]
        lappend row $bench_value $sizing_value [expr {($bench_value - $sizing_value) * 1000}]
    }

    foreach name {follower sink} {
        set bench_value [dict get $values ${name}_ua]
        set sizing_value [dict get $fields ${name}_ua]
        lassign [current_difference $bench_value $sizing_value] difference relative
        lappend row [expr {$bench_value * 1e3}] [expr {$sizing_value * 1e3}] [expr {100 * $relative}]
        if {abs($difference) > $current_floor_ua} {
            if {abs($difference) > $current_fraction * abs($sizing_value)} {
                lappend reasons [format "%s %+.2f %% (bench %.4g nA, sizing %.4g nA)" \
                    $name [expr {100 * $relative}] [expr {$bench_value * 1e3}] [expr {$sizing_value * 1e3}]]
            }
            set previous [dict get $worst $name]
            if {$previous eq "" || abs($relative) > abs([lindex $previous 0])} {
                dict set worst $name [list $relative $point]
            }
        }
    }

    set bench_value [dict get $values input_error_mv]
    set sizing_value [dict get $fields offset_mv]
    set difference [expr {$bench_value - $sizing_value}]
    lappend row $bench_value $sizing_value $difference
    if {abs($difference) > $error_limit_mv} {
        lappend reasons [format "input error %+.3f mV off (bench %+.4f mV, sizing %+.4f mV)" \
            $difference $bench_value $sizing_value]
    }
    set previous [dict get $worst error]
    if {$previous eq "" || abs($difference) > abs([lindex $previous 0])} {
        dict set worst error [list $difference $point]
    }

    set device [dict get $values device]
    regsub {^n\.xdut\.} $device "" device
    regsub {\.nsg13_hv_[np]mos$} $device "" device
    lassign $point corner vin iload
    puts [format "%-9s %-4s %-5s %7.4f %7.4f %+8.1f %7.4f %7.4f %+8.1f %9.4g %9.4g %+9.2f %9.4g %9.4g %+9.2f %+8.4f %+8.4f %+10.4f %9.4g %9.1f  %s" \
        $corner $vin $iload {*}$row [expr {[dict get $values tail_ua] * 1e3}] [dict get $values sat_margin_mv] $device]
    if {[llength $reasons] > 0} {
        lappend misses "[point_label $point]: [join $reasons {, }]"
    }
}

# largest differences and misses
foreach name {follower sink} {
    set entry [dict get $worst $name]
    if {$entry eq ""} {
        puts "amp_op_compare: largest $name difference beyond 1 nA: none"
    } else {
        puts [format "amp_op_compare: largest %s difference beyond 1 nA: %+.2f %% at %s" \
            $name [expr {100 * [lindex $entry 0]}] [point_label [lindex $entry 1]]]
    }
}
lassign [dict get $worst error] difference point
puts [format "amp_op_compare: largest input error difference: %+.4f mV at %s" $difference [point_label $point]]
foreach miss $misses {
    puts "amp_op_compare: miss: $miss"
}
if {[llength $misses] > 0} {
    puts "amp_op_compare: MISS, [llength $misses] points"
    exit 1
}
puts "amp_op_compare: PASS"
