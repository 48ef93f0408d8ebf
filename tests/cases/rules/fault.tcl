# Builds one cell's GDS in a copy of the project with a planted fault applied.
# Usage: tclsh tests/cases/rules/fault.tcl PATCH CELL DIR
set root [file normalize [file join [file dirname [info script]] .. .. ..]]
cd $root

if {[llength $argv] != 3} {
    puts "usage: tclsh tests/cases/rules/fault.tcl PATCH CELL DIR"
    exit 2
}
lassign $argv patch cell copy
set patch [file normalize $patch]
if {![file exists $patch]} {
    puts "fault: no patch $patch"
    exit 2
}

# a fresh copy each time, so that the patch never lands on an earlier copy
file delete -force $copy
file mkdir $copy
file copy layout Makefile $copy

if {[catch {exec patch -p1 -s -d $copy -i $patch 2>@1} message]} {
    puts "fault: $patch does not apply: $message"
    exit 1
}
puts "fault: applied [file tail $patch] in $copy"

if {[catch {exec make -s -C $copy build/gds/$cell.gds 2>@1} message]} {
    puts "fault: make build/gds/$cell.gds failed in $copy: $message"
    exit 1
}
set gds [file join $copy build gds $cell.gds]
if {![file exists $gds] || [file size $gds] == 0} {
    puts "fault: no GDS written at $gds"
    exit 1
}
puts "fault: built $gds ([file size $gds] bytes)"
