# The dropout, line and load benches on the LDO schematic at the three locked corners, judged
# against their rows. signoff refuses these decks because they set vin themselves.
set root [file normalize [file join [file dirname [info script]] ..]]
set check_name supply_sweeps
source [file join $root checks lib ngspice.tcl]
source [file join $root sizing lib corners.tcl]

# bench, figure, unit, limit (at most), stretch, and the vin the bench sets, given to the deck as vdd
set rows {
    {dropout dropout_mv mV 200 0 1.8}
    {line line_reg_mv_per_v mV/V 10 0 3.3}
    {load load_reg_mv_per_ma mV/mA 1 1 1.8}
}
set netlist build/schematic/ldo.spice
set logs ""
set folder build/supply_sweeps
set jobs 2

proc usage {message} {
    fail "$message\nusage: tclsh checks/supply_sweeps.tcl ?-netlist FILE? ?-folder DIR? ?-logs DIR? ?-jobs N?"
}

read_options $argv {
    -netlist netlist
    -folder  folder
    -logs    logs
    -jobs    jobs
}
if {![string is integer -strict $jobs] || $jobs < 1} {
    usage "jobs must be a whole number of at least 1, not '$jobs'"
}
cd $root
set corners [lmap entry $corners::locked {dict get $entry name}]

# every bench at every corner, JOBS at a time, or the outputs written earlier as DIR/BENCH_CORNER.txt
if {$logs eq ""} {
    set inputs [list $netlist schematic]
    foreach row $rows {
        lappend inputs bench/[lindex $row 0].sp bench
    }
    foreach {file what} $inputs {
        if {![file readable $file]} {
            fail "no $what $file"
        }
    }
    run_folder $folder {}
    set runs {}
    foreach row $rows {
        lassign $row bench - - - - vin
        foreach corner $corners {
            set name ${bench}_$corner
            file delete -force [file join $folder $name.log]
            set settings [dict merge {res typ cap typ} [corners::named $corner] [list vdd $vin]]
            write_deck [file join $folder $name.sp] "$bench bench on the LDO schematic at $corner" \
                $settings bench/$bench.sp {} [file normalize $netlist]
            lappend runs [list $folder $name.sp $name.log]
        }
    }
    run_ngspice_all $runs $jobs
}

set unmet {}
foreach row $rows {
    lassign $row bench figure unit limit stretch
    set worst ""
    foreach corner $corners {
        if {$logs eq ""} {
            set log [file join $folder ${bench}_$corner.log]
        } else {
            set log [file join $logs ${bench}_$corner.txt]
        }
        set value [read_signed_figure $log $figure]
        if {$value < 0} {
            fail "$figure in $log is negative: $value"
        }
        if {$stretch} {
            set verdict "stretch, printed only"
        } elseif {$value > $limit} {
            set verdict "NOT MET"
            lappend unmet [format "%s %.4g %s at %s, more than %g" $figure $value $unit $corner $limit]
        } else {
            set verdict met
        }
        puts [format "supply_sweeps: %s at %s: %.4g %s (at most %g): %s" $figure $corner $value $unit $limit $verdict]
        if {$worst eq "" || $value > [lindex $worst 0]} {
            set worst [list $value $corner]
        }
    }
    puts [format "supply_sweeps: %s worst %.4g %s at %s" $figure [lindex $worst 0] $unit [lindex $worst 1]]
}

if {[llength $unmet]} {
    fail [join $unmet "; "]
}
puts "supply_sweeps: PASS"
