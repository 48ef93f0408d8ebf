# The start that step_sim.tcl, startup_hand.tcl and startup_long.tcl share. The sourcing
# script sets SCRIPT (its own name), USAGE (its arguments, STEP_LIBRARY first, optional ones as
# ?NAME?) and CORNER_NAME;
# this defines fail, sources the sizing libraries with the step library given, and loads the
# corner's device data from build/sizing/<corner>, where make sizing leaves it.
proc fail {message} {
    global script
    puts "$script: FAIL: $message"
    exit 1
}
set words [regexp -all -inline {\S+} $usage]
set required [llength [lsearch -all -inline -not -glob $words {\?*}]]
if {[llength $argv] < $required || [llength $argv] > [llength $words]} {
    fail "usage: tclsh tests/cases/sizing/$script.tcl $usage"
}
set library [lindex $argv 0]
set root [file normalize [file join [file dirname [info script]] .. .. ..]]
if {![file readable $library]} {
    fail "no step library $library"
}
if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
foreach name {poly margin devices balance loop budget report corners} {
    source [file join $root sizing lib $name.tcl]
}
source $library
source [file join $root sizing design.tcl]
if {[catch {corners::named $corner_name} corner]} {
    fail $corner
}

# The deck is the one sizing.tcl writes, so that devices::run finds the build's data and runs
# nothing. Without a build it runs the deck there, as make sizing would.
if {[catch {
    set devices [report::device_list $design]
    set data [file join $root build sizing [dict get $corner name]]
    devices::run $data [devices::deck $corner $devices [file join $root schematic]] [lmap d $devices {lindex $d 0}]
    devices::load $corner $devices $data
} message]} {
    fail "no device data: $message"
}
