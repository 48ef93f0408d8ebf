# Capacitance of one rppd unit to its body: sizing device deck, a second simulation and the model card
proc fail {message} {
    puts "rppd_unit: FAIL: $message"
    exit 1
}
# -write leaves both decks in OUT_FOLDER and runs neither
set write_only 0
if {[lindex $argv 0] eq "-write"} {
    set write_only 1
    set argv [lrange $argv 1 end]
}
if {[llength $argv] != 2} {
    fail "usage: tclsh tests/cases/sizing/rppd_unit.tcl ?-write? DEVICES_TCL OUT_FOLDER"
}
lassign $argv devices_file folder
if {![file readable $devices_file]} {
    fail "no devices file $devices_file"
}
set root [file normalize [file join [file dirname [info script]] .. .. ..]]
set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
set models [file join $kit models]
set tolerance 0.05

# sizing deck at typical
if {[catch {source $devices_file} message]} {
    fail "$devices_file does not load: $message"
}

proc read_file {file what} {
    if {[catch {devices::read_text $file $what} text]} {
        fail $text
    }
    return $text
}
set corner {name typical process tt temp 27}
if {[catch {devices::deck $corner {} [file join $root schematic]} deck]} {
    fail $deck
}
if {$write_only} {
    file mkdir [file join $folder sizing]
    set handle [open [file join $folder sizing devices.sp] w]
    puts -nonewline $handle $deck
    close $handle
} elseif {[catch {
    devices::run [file join $folder sizing] $deck {}
    devices::read_printed [file join $folder sizing devices.out] c_res
} c_sizing]} {
    fail $c_sizing
}

# second deck
# Each end has its own source of the same amplitude, so no current flows along the unit and
# both sources feed only the capacitance to the body, which is tied straight to ground.
set second [file join $folder second]
file mkdir $second
file copy -force [file join $kit .spiceinit] [file join $second .spiceinit]
set frequency 100e3
set handle [open [file join $second rppd.sp] w]
puts $handle "* rppd unit with both ends on their own ac sources
.lib [file join $models cornerRES.lib] res_typ
.temp 27
va end1 0 dc 0 ac 1
vb end2 0 dc 0 ac 1
xunit end1 end2 0 rppd w=1u l=20u
.control
set num_threads=1
ac lin 1 $frequency $frequency
let c_second = -imag(i(va) + i(vb)) / (2 * pi * $frequency)
print c_second
.endc
.end"
close $handle
if {$write_only} {
    puts "rppd_unit: wrote [file join $folder sizing devices.sp] and [file join $second rppd.sp]"
    exit 0
}
set ::env(PDK) ihp-sg13g2
if {[catch {exec sh -c "cd '$second' && ngspice -b rppd.sp > rppd.out 2>&1"}]} {
    fail "ngspice failed on $second/rppd.sp, see $second/rppd.out"
}
set log [read_file [file join $second rppd.out] "ngspice output"]
if {[regexp -line -nocase {^.*(error:|simulation\(s\) aborted).*$} $log line]} {
    fail "ngspice reported an error in $second/rppd.out: [string trim $line]"
}
set values [regexp -all -line -inline {^\s*c_second\s*=\s*(\S+)\s*$} $log]
if {[llength $values] != 2} {
    fail "expected one 'c_second = number' line in $second/rppd.out, found [expr {[llength $values] / 2}]"
}
set c_second [lindex $values 1]
if {![string is double -strict $c_second] || [string match -nocase *nan* $c_second]
        || [string match -nocase *inf* $c_second] || $c_second <= 0} {
    fail "c_second in $second/rppd.out is not a positive number: '$c_second'"
}

# hand figure from the model card
# r3_cmc puts a fixed capacitance Cf = ca * a + cp * p between each end and the body, with ca
# per um^2 and cp per um. The subcircuit gives a and p in m^2 and m, so they are scaled by 1e12
# and 1e6 below. Both ends driven together see
#     C = m * (ca * (a1 + a2) + cp * (p1 + p2))
# and the rppd subcircuit gives each end half the body, a = (l + lhead) * w / 2 and
# p = l + lhead + w. For w=1u l=20u that is 2 * (0.09 * 10.43 + 0.025 * 21.86) fF = 2.97 fF.

# SPICE statements of TEXT, continuation lines joined and comments dropped
proc statements {text} {
    set result {}
    foreach line [split $text \n] {
        set line [string trim [lindex [split $line ";"] 0]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+" && [llength $result] > 0} {
            lset result end "[lindex $result end] [string range $line 1 end]"
        } else {
            lappend result $line
        }
    }
    return $result
}

proc evaluate {expression} {
    global parameters
    set tcl [regsub -all {\m[A-Za-z_]\w*\M} $expression {$parameters(&)}]
    if {[catch {expr "double($tcl)"} value]} {
        fail "cannot evaluate '$expression' of the rppd model card: $value"
    }
    return $value
}

set corner_text [read_file [file join $models cornerRES.lib] "kit library"]
if {![regexp -nocase {\n\.lib\s+res_typ\s*\n(.*?)\n\.endl\s+res_typ} $corner_text -> section]} {
    fail "no res_typ section in $models/cornerRES.lib"
}
array set parameters {}
foreach {- name value} [regexp -all -inline {\.param\s+(\w+)\s*=\s*(\S+)} $section] {
    set parameters($name) [evaluate $value]
}

set card [read_file [file join $models resistors_mod.lib] "kit library"]
if {![regexp {\n\.subckt rppd 1 2 bn\s*\n(.*?)\n\.ends rppd} $card -> body]} {
    fail "no rppd subcircuit in $models/resistors_mod.lib"
}

# subcircuit parameters are evaluated in order, with the unit's size set by the instance
set parameters(w) 1e-6
set parameters(l) 20e-6
set instance ""
set model ""
foreach statement [statements $body] {
    switch -glob -nocase -- $statement {
        .param* {
            foreach {- name value} [regexp -all -inline {(\w+)=(\S+)} $statement] {
                if {$name ni {w l}} {
                    set parameters($name) [evaluate $value]
                }
            }
        }
        nr1* { set instance $statement }
        {.model res_rppd *} { set model $statement }
    }
}

set figures {}
foreach {name text} [list a1 $instance a2 $instance p1 $instance p2 $instance m $instance ca $model cp $model] {
    if {![regexp -nocase "\\m$name=(\\S+)" $text -> value]} {
        fail "no $name= in the rppd subcircuit of $models/resistors_mod.lib"
    }
    dict set figures $name [evaluate $value]
}
dict with figures {
    set c_hand [expr {$m * ($ca * ($a1 + $a2) * 1e12 + $cp * ($p1 + $p2) * 1e6)}]
}

# verdict
set deviation [expr {$c_sizing / $c_second - 1}]
set hand_sizing [expr {$c_sizing / $c_hand - 1}]
set hand_second [expr {$c_second / $c_hand - 1}]
puts [format "rppd_unit: sizing deck %.4f fF, second simulation %.4f fF, deviation %+.2f %%" \
    [expr {$c_sizing * 1e15}] [expr {$c_second * 1e15}] [expr {100 * $deviation}]]
puts [format "rppd_unit: model card by hand %.4f fF (a1 %.2f um2, p1 %.2f um), sizing deck %+.2f %%, second simulation %+.2f %%" \
    [expr {$c_hand * 1e15}] [expr {[dict get $figures a1] * 1e12}] [expr {[dict get $figures p1] * 1e6}] \
    [expr {100 * $hand_sizing}] [expr {100 * $hand_second}]]
if {abs($deviation) > $tolerance} {
    fail [format "the sizing deck is %+.2f %% from the second simulation" [expr {100 * $deviation}]]
}
foreach {what value} [list "sizing deck" $hand_sizing "second simulation" $hand_second] {
    if {abs($value) > $tolerance} {
        fail [format "the %s is %+.2f %% from the model card" $what [expr {100 * $value}]]
    }
}
puts "rppd_unit: the unit capacitance agrees within 5 %"
