# LDO sizing: loop poles and margins at every corner, supply and load, pass width,
# load steps and start-up from the step model, current budget and the input-pair fault
# prediction.
set root [file normalize [file join [file dirname [info script]] ..]]
foreach library {poly margin devices balance loop step budget report corners} {
    source [file join $root sizing lib $library.tcl]
}
set corners $corners::locked
set crossing_corners $corners::crossings
set pm_limit 45.0
set offset_limit 1.0
set budget_limit 20e-6
set error_limit 2.0

proc usage {message} {
    puts stderr "sizing: $message"
    puts stderr "usage: tclsh sizing/sizing.tcl ?-corners locked|crossings? ?-corner NAME? ?-parts PART,...? ?-design FILE? ?-pending FILE? ?-devices FOLDER? ?-jobs N? ?-steps NAME,...? ?-out FILE? ?-set NAME=VALUE ...?\n       tclsh sizing/sizing.tcl ?-corners locked|crossings? ?-corner NAME? ?-parts PART,...? ?-design FILE? ?-pending FILE? -judge FILE\n       PART is one of loop steps startup budget fault"
    exit 2
}

set design_file [file join $root sizing design.tcl]
set pending_file [file join $root signoff pending]
set devices_folder ""
set out ""
set judge ""
set which locked
set only_corner ""
set jobs 3
set step_filter {}
set parts $report::parts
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
        -corners { set which $value }
        -corner  { set only_corner $value }
        -parts   { set parts [split $value ,] }
        -jobs    { set jobs $value }
        -steps   { set step_filter [split $value ,] }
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
switch -- $which {
    locked {
        set options {prefix manlo:sizing kinds {pm offset budget fault step startup}}
        set default_out [file join $root build sizing report.txt]
    }
    crossings {
        # the cross corners are judged on margin, offset, budget, steps and start-up; the fault
        # is printed
        set corners $crossing_corners
        set options {prefix manlo:crossing kinds {pm offset budget step startup}}
        set default_out [file join $root build sizing crossings.txt]
    }
    default { usage "-corners is locked or crossings, not '$which'" }
}
dict set options supplies [dict get $design supplies]
if {$out eq ""} {
    set out $default_out
}

# a run of one corner or of some parts, for the tests of planted designs
if {$only_corner ne ""} {
    set chosen [lsearch -inline -exact -index 1 $corners $only_corner]
    if {$chosen eq ""} {
        usage "-corner $only_corner is not a corner of -corners $which"
    }
    set corners [list $chosen]
}
if {![string is integer -strict $jobs] || $jobs < 1} {
    usage "-jobs needs a whole number of 1 or more, not '$jobs'"
}
if {[llength $parts] == 0 || [llength [lsort -unique $parts]] != [llength $parts]} {
    usage "-parts needs a list of distinct parts, not '[join $parts ,]'"
}
foreach part $parts {
    if {$part ni $report::parts} {
        usage "-parts takes loop, steps, startup, budget and fault, not '$part'"
    }
}
dict set options parts $parts
set step_names [lmap case [step::cases] {lindex $case 0}]
foreach name $step_filter {
    if {$name ni $step_names} {
        usage "-steps takes names of step::cases ([join $step_names {, }]), not '$name'"
    }
}
if {[llength $step_filter] > 0} {
    set report::step_filter $step_filter
    dict set options steps $step_filter
}
dict set options partial [expr {$only_corner ne "" || [llength $parts] < [llength $report::parts] || [llength $step_filter] > 0}]
set corner_names [lmap corner $corners {dict get $corner name}]
set points [expr {"loop" in $parts ? [report::expected_points $design $corners] : {}}]

if {[catch {
    if {$judge ne ""} {
        set lines [report::read_file $judge]
        report::judge $lines $points $corner_names \
            [report::read_pending $pending_file [dict get $options prefix]] $pm_limit $budget_limit $error_limit \
            $offset_limit $options
        exit [expr {[report::misses] > 0 ? 1 : 0}]
    }
    set listed [report::read_pending $pending_file [dict get $options prefix]]

    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set devices [report::device_list $design]

    # device data, one ngspice run per corner, three at a time
    set runs {}
    foreach corner $corners {
        if {$devices_folder eq ""} {
            lappend runs [list [file join $root build sizing [dict get $corner name]] \
                [devices::deck $corner $devices [file join $root schematic]] [lmap device $devices {lindex $device 0}]]
        }
    }
    devices::run_all $runs $jobs
    foreach corner $corners {
        set name [dict get $corner name]
        set folder [file join [expr {$devices_folder eq "" ? [file join $root build sizing] : $devices_folder}] $name]
        devices::load $corner $devices $folder
    }

    report::open_out $out
    report::run $design $corners $parts
    report::close_out
    report::judge [report::lines] $points $corner_names \
        $listed $pm_limit $budget_limit $error_limit $offset_limit $options
} message]} {
    puts stderr "sizing: FAIL: $message"
    exit 1
}
exit [expr {[report::misses] > 0 ? 1 : 0}]
