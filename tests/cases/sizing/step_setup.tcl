# The start that step_sim.tcl and startup_hand.tcl share. The sourcing script sets SCRIPT (its
# own name) and CORNER; this defines fail, reads the two arguments STEP_LIBRARY OUT_FOLDER,
# sources the sizing libraries with the step library given, and runs and loads the corner's
# device data in OUT_FOLDER/devices.
proc fail {message} {
    global script
    puts "$script: FAIL: $message"
    exit 1
}
if {[llength $argv] != 2} {
    fail "usage: tclsh tests/cases/sizing/$script.tcl STEP_LIBRARY OUT_FOLDER"
}
lassign $argv library folder
set root [file normalize [file join [file dirname [info script]] .. .. ..]]
if {![file readable $library]} {
    fail "no step library $library"
}
if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
foreach name {poly margin devices balance loop budget report} {
    source [file join $root sizing lib $name.tcl]
}
source $library
source [file join $root sizing design.tcl]
if {[catch {
    set devices [report::device_list $design]
    set data [file join $folder devices]
    devices::run $data [devices::deck $corner $devices [file join $root schematic]] [lmap d $devices {lindex $d 0}]
    devices::load $corner $devices $data
} message]} {
    fail "no device data: $message"
}
