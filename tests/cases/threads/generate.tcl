# Writes the decks of the sizing device data and of write_deck without running them.
# Usage: tclsh tests/cases/threads/generate.tcl devices DEVICES_TCL FOLDER
#        tclsh tests/cases/threads/generate.tcl benches FOLDER BENCH ?BENCH ...?
proc fail {message} {
    puts "generate: FAIL: $message"
    exit 1
}
set root [file normalize [file join [file dirname [info script]] .. .. ..]]
if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set argv [lassign $argv kind]

switch -- $kind {
    devices {
        if {[llength $argv] != 2} {
            fail "usage: tclsh tests/cases/threads/generate.tcl devices DEVICES_TCL FOLDER"
        }
        lassign $argv devices_file folder
        if {![file readable $devices_file]} {
            fail "no devices file $devices_file"
        }

        # the locked corners and the device list of sizing/design.tcl
        if {[catch {
            source [file join $root sizing lib corners.tcl]
            set corners $corners::locked
            source $devices_file
            source [file join $root sizing lib report.tcl]
            source [file join $root sizing design.tcl]
            set devices [report::device_list $design]
        } message]} {
            fail "the sizing libraries do not load: $message"
        }
        file mkdir $folder
        foreach corner $corners {
            if {[catch {devices::deck $corner $devices [file join $root schematic]} deck]} {
                fail $deck
            }
            set path [file join $folder [dict get $corner name].sp]
            set handle [open $path w]
            puts -nonewline $handle $deck
            close $handle
            puts "generate: wrote $path"
        }
    }
    benches {
        if {[llength $argv] < 2} {
            fail "usage: tclsh tests/cases/threads/generate.tcl benches FOLDER BENCH ?BENCH ...?"
        }
        set argv [lassign $argv folder]
        set check_name generate
        source [file join $root checks lib ngspice.tcl]
        file mkdir $folder
        foreach bench $argv {
            if {![file readable $bench]} {
                fail "no bench $bench"
            }
            set path [file join $folder [file tail $bench]]
            write_deck $path "[file rootname [file tail $bench]] at typical" {process tt temp 27 vdd 1.8} $bench {} ""
            puts "generate: wrote $path"
        }
    }
    default {
        fail "the first argument is devices or benches, not '$kind'"
    }
}
