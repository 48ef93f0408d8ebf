# Second simulation of the fault prediction: the gate-source step of a half-width input device
# at the pair current printed for typical, from two devices side by side
proc fail {message} {
    puts "fault_sim: FAIL: $message"
    exit 1
}
# -write leaves the deck in FOLDER and does not run it
set write_only 0
if {[lindex $argv 0] eq "-write"} {
    set write_only 1
    set argv [lrange $argv 1 end]
}
if {[llength $argv] != 2} {
    fail "usage: tclsh tests/cases/sizing/fault_sim.tcl ?-write? REPORT FOLDER"
}
lassign $argv report folder
if {![file readable $report]} {
    fail "no report $report"
}
set handle [open $report r]
set text [read $handle]
close $handle
if {![regexp -line {^fault corner=typical pair_na=(\S+) gate_step_mv=(\S+) } $text -> pair_na step_mv]} {
    fail "no typical fault line in $report"
}

file mkdir $folder
set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] [file join $folder .spiceinit]
set deck [open [file join $folder fault.sp] w]
puts $deck "* full and half-width input devices at the same current
.lib [file join $models cornerMOShv.lib] mos_tt
.temp 27
vdf df 0 0.5
vdh dh 0 0.5
vfull gf 0 0
vhalf gh 0 0
xfull df gf 0 0 sg13_hv_nmos w=40u l=2u ng=4
xhalf dh gh 0 0 sg13_hv_nmos w=20u l=2u ng=4
.control
set num_threads=1
dc vfull 0 1.2 0.5m vhalf 0 0 1
meas dc full_v find v(gf) when i(vdf)=[expr {-$pair_na * 1e-9}]
destroy all
dc vhalf 0 1.2 0.5m
meas dc half_v find v(gh) when i(vdh)=[expr {-$pair_na * 1e-9}]
.endc
.end"
close $deck
if {$write_only} {
    puts "fault_sim: wrote [file join $folder fault.sp]"
    exit 0
}
set ::env(PDK) ihp-sg13g2
if {[catch {exec sh -c "cd '$folder' && ngspice -b fault.sp > fault.out 2>&1"}]} {
    fail "ngspice failed, see $folder/fault.out"
}
set handle [open [file join $folder fault.out] r]
set out [read $handle]
close $handle
if {![regexp -line {^full_v\s*=\s*(\S+)} $out -> full] || ![regexp -line {^half_v\s*=\s*(\S+)} $out -> half]
        || ![string is double -strict $full] || ![string is double -strict $half]} {
    fail "no full_v and half_v in $folder/fault.out"
}
set simulated [expr {1000 * ($half - $full)}]
set deviation [expr {$step_mv / $simulated - 1}]
set summary [format "report %.3f mV, second simulation %.3f mV (%+.2f %%)" $step_mv $simulated [expr {100 * $deviation}]]
if {abs($deviation) > 0.05} {
    fail "gate steps differ: $summary"
}
puts "fault_sim: gate steps agree: $summary"
