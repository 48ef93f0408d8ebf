# LDO sizing: loop poles and margins at every corner, supply and load, pass width,
# transient estimates, current budget and the input-pair fault prediction.
set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {poly margin devices loop transient budget report} {
    source [file join $root sizing lib $library.tcl]
}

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
    puts stderr "usage: tclsh sizing/sizing.tcl ?-design FILE? ?-pending FILE? ?-devices FOLDER? ?-out FILE? ?-set NAME=VALUE ...?\n       tclsh sizing/sizing.tcl ?-design FILE? ?-pending FILE? -judge FILE"
    exit 2
}

set design_file [file join $root sizing design.tcl]
set pending_file [file join $root signoff pending]
set devices_folder ""
set out [file join $root build sizing report.txt]
set judge ""
set settings {}
if {[llength $argv] % 2} {
    usage "options come in pairs: $argv"
}
foreach {option value} $argv {
    switch -- $option {
        -design  { set design_file $value }
        -pending { set pending_file $value }
        -devices { set devices_folder $value }
        -out     { set out $value }
        -judge   { set judge $value }
        -set     { lappend settings $value }
        default  { usage "unknown option $option" }
    }
}

if {![file readable $design_file]} {
    usage "no design file $design_file"
}
if {[catch {source $design_file} message] || ![info exists design]} {
    usage "the design file $design_file sets no design: $message"
}
foreach value $settings {
    if {![regexp {^([a-z_0-9]+)=(\S+)$} $value -> key setting] || ![dict exists $design $key]} {
        usage "-set needs name=value with a name of the design file, not '$value'"
    }
    dict set design $key $setting
}
set corner_names [lmap corner $corners {dict get $corner name}]

if {[catch {
    if {$judge ne ""} {
        set lines [report::read_file $judge]
        report::judge $lines [report::expected_points $design $corners] $corner_names \
            [report::read_pending $pending_file] $pm_limit $budget_limit $error_limit
        exit [expr {[report::misses] > 0 ? 1 : 0}]
    }
    set listed [report::read_pending $pending_file]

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
    report::close_out
    report::judge [report::lines] [report::expected_points $design $corners] $corner_names \
        $listed $pm_limit $budget_limit $error_limit
} message]} {
    puts stderr "sizing: FAIL: $message"
    exit 1
}
exit [expr {[report::misses] > 0 ? 1 : 0}]
