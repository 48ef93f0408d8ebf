# LDO sizing: loop poles and margins at every corner, supply and load, pass width,
# transient estimates, current budget and the input-pair fault prediction.
set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {poly margin devices loop transient budget report} {
    source [file join $root sizing lib $library.tcl]
}
source [file join $root sizing design.tcl]

# locked corners
set corners {
    {name typical process tt temp 27}
    {name slow_hot process ss temp 125 res wcs cap wcs}
    {name fast_cold process ff temp -40 res bcs cap bcs}
}
set pm_limit 45.0
set budget_limit 20e-6
set error_limit 2.0

proc usage {message} {
    puts stderr "sizing: $message"
    puts stderr "usage: tclsh sizing/sizing.tcl ?-devices FOLDER? ?-out FILE? ?-set NAME=VALUE ...?\n       tclsh sizing/sizing.tcl -judge FILE"
    exit 2
}

set devices_folder ""
set out [file join $root build sizing report.txt]
set judge ""
if {[llength $argv] % 2} {
    usage "options come in pairs: $argv"
}
foreach {option value} $argv {
    switch -- $option {
        -devices { set devices_folder $value }
        -out     { set out $value }
        -judge   { set judge $value }
        -set     {
            if {![regexp {^([a-z_0-9]+)=(\S+)$} $value -> key setting] || ![dict exists $design $key]} {
                usage "-set needs name=value with a name of sizing/design.tcl, not '$value'"
            }
            dict set design $key $setting
        }
        default  { usage "unknown option $option" }
    }
}

if {[catch {
    if {$judge ne ""} {
        set lines [report::read_file $judge]
        report::judge $lines $pm_limit $budget_limit $error_limit
        exit [expr {[report::misses] > 0 ? 1 : 0}]
    }

    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set devices [report::device_list $design]

    # device data, one ngspice run per corner
    foreach corner $corners {
        set name [dict get $corner name]
        if {$devices_folder eq ""} {
            set folder [file join $root build sizing $name]
            devices::run $folder [devices::deck $corner $devices [file join $root schematic]] \
                [lmap device $devices {lindex $device 0}]
        } else {
            set folder [file join $devices_folder $name]
        }
        devices::load $corner $devices $folder
    }

    report::open_out $out
    report::run $design $corners
    report::judge [report::lines] $pm_limit $budget_limit $error_limit
    report::close_out
} message]} {
    puts stderr "sizing: FAIL: $message"
    exit 1
}
