# Runs a mirror bench at typical on a stand-in cell and prints its three figures.
set root [file normalize [file join [file dirname [info script]] .. .. ..]]
set check_name mirror_measure
source [file join $root checks lib ngspice.tcl]

lassign [write_option $argv [file join build tests mirror_measure]] write_only folder argv
if {[llength $argv] != 2 || $folder eq ""} {
    fail "usage: tclsh tests/cases/mirror/measure.tcl ?-write FOLDER? BENCH NETLIST"
}
lassign $argv bench netlist
cd $root
foreach file [list $bench $netlist] {
    if {![file readable $file]} {
        fail "no file $file"
    }
}

run_folder $folder {run.log}
write_deck [file join $folder run.sp] "[file rootname [file tail $bench]] on a stand-in cell" \
    {process tt temp 27 vdd 1.8} $bench {} [file normalize $netlist]
if {$write_only} {
    puts "mirror_measure: wrote [file join $folder run.sp]"
    exit 0
}
run_ngspice $folder run.sp run.log
set log [file join $folder run.log]
set error [read_signed_figure $log ratio_error_pct]
set ratio [read_figure $log rout_ratio]
set rout [read_figure $log rout_gohm]
puts [format "mirror_measure: ratio_error_pct = %+.3f, rout_ratio = %.2f, rout_gohm = %.4f" $error $ratio $rout]
