# The dropout, line and load benches on the LDO schematic at the three locked corners, judged
# against their rows. signoff refuses these decks because they set vin themselves.
set root [file normalize [file join [file dirname [info script]] ..]]
set check_name supply_sweeps
source [file join $root checks lib ngspice.tcl]

# bench, figure, unit, limit (at most), stretch
set rows {
    {dropout dropout_mv mV 200 0}
    {line line_reg_mv_per_v mV/V 10 0}
    {load load_reg_mv_per_ma mV/mA 1 1}
}
set corners {
    typical   {process tt temp 27 vdd 1.8 res typ cap typ}
    slow_hot  {process ss temp 125 vdd 1.4 res wcs cap wcs}
    fast_cold {process ff temp -40 vdd 3.3 res bcs cap bcs}
}
set netlist build/schematic/ldo.spice
set logs ""
set folder build/supply_sweeps

proc usage {message} {
    fail "$message\nusage: tclsh checks/supply_sweeps.tcl ?-netlist FILE? ?-folder DIR? ?-logs DIR?"
}

read_options $argv {
    -netlist netlist
    -folder  folder
    -logs    logs
}
cd $root

# one run per bench and corner, or the outputs written earlier as DIR/BENCH_CORNER.txt
set unmet {}
foreach row $rows {
    lassign $row bench figure unit limit stretch
    set worst ""
    foreach {corner settings} $corners {
        if {$logs eq ""} {
            set log [run_on_schematic $folder ${bench}_$corner "$bench bench on the LDO schematic at $corner" \
                $settings bench/$bench.sp $netlist]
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
