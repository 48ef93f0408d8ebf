# Runs the pair bench at typical on a stand-in pair whose side 1 gate is lowered by SHIFT volts.
set root [file normalize [file join [file dirname [info script]] .. .. ..]]
set check_name pair_measure
source [file join $root checks lib ngspice.tcl]

lassign [write_option $argv [file join build tests pair_measure]] write_only folder argv
lassign $argv shift netlist
if {[llength $argv] < 1 || [llength $argv] > 2 || ![string is double -strict $shift] || $folder eq ""} {
    fail "usage: tclsh tests/cases/pair/measure.tcl ?-write FOLDER? SHIFT_V ?NETLIST?"
}
if {$netlist eq ""} {
    set netlist tests/cases/pair/fake_pair.spice
}
cd $root
if {![file readable $netlist]} {
    fail "no pair netlist $netlist"
}

run_folder $folder {run.log}
write_deck [file join $folder run.sp] "pair bench on a stand-in pair" {process tt temp 27 vdd 1.8} bench/pair.sp \
    [list pair_shift $shift] [file normalize $netlist]
if {$write_only} {
    puts "pair_measure: wrote [file join $folder run.sp]"
    exit 0
}
run_ngspice $folder run.sp run.log
set offset [read_signed_figure [file join $folder run.log] offset_mv]
puts [format "pair_measure: offset_mv = %.3f for a shift of %+.1f mV" $offset [expr {1000 * $shift}]]
