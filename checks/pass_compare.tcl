# Drop of the extracted pass array at 10 mA against one schematic finger carrying its share.
set root [file normalize [file join [file dirname [info script]] ..]]

# Routing adds about 3 % to the array's drop when extracted with resistance (2.7 mV of 87 mV at
# typical), so 5 % still passes a sound array. One finger fewer in each segment reads +10.7 % with
# that routing and about +7 % without it, and a missing segment about +16 %, so both fail.
set tolerance 0.05
set netlist build/extracted/pass_array.spice
set config ""
set array_log ""
set finger_log ""
set load 10e-3
set corner {process tt temp 27 vdd 1.4}

proc fail {message} {
    puts "pass_compare: FAIL: $message"
    exit 1
}

proc usage {message} {
    fail "$message\nusage: tclsh checks/pass_compare.tcl ?-extract CONFIG? ?-netlist FILE? ?-tolerance FRACTION?\n       tclsh checks/pass_compare.tcl -array-log FILE -finger-log FILE ?-tolerance FRACTION?"
}

# arguments
if {[llength $argv] % 2} {
    usage "options come in pairs: $argv"
}
foreach {option value} $argv {
    switch -- $option {
        -extract    { set config $value }
        -netlist    { set netlist $value }
        -tolerance  { set tolerance $value }
        -array-log  { set array_log $value }
        -finger-log { set finger_log $value }
        default     { usage "unknown option $option" }
    }
}
if {![string is double -strict $tolerance] || $tolerance <= 0 || $tolerance >= 1} {
    fail "tolerance must be a fraction between 0 and 1, not '$tolerance'"
}
if {($array_log eq "") != ($finger_log eq "")} {
    usage "give both -array-log and -finger-log, or neither"
}

# Reads the one value NAME that an ngspice output prints; anything else is a failure.
proc read_figure {log name} {
    if {![file readable $log]} {
        fail "no ngspice output $log"
    }
    set file [open $log r]
    set text [read $file]
    close $file
    set values {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\M} $line] || [regexp -nocase {simulation\(s\) aborted} $line]} {
            fail "ngspice reported an error in $log: [string trim $line]"
        }
        if {[regexp "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $line -> value]} {
            lappend values $value
        }
    }
    if {[llength $values] != 1} {
        fail "expected one '$name = number' line in $log, found [llength $values]"
    }
    set value [lindex $values 0]
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
        fail "$name in $log is not a number: '$value'"
    }
    if {$value <= 0} {
        fail "$name in $log is not positive: $value"
    }
    return $value
}

# Writes a run deck: models and corner of our own, then a bench deck without its title and end.
proc write_deck {out title bench params include} {
    global env corner
    set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set file [open $bench r]
    set lines [lrange [split [read $file] \n] 1 end]
    close $file
    set deck [open $out w]
    puts $deck "* $title"
    puts $deck ".lib [file join $models cornerMOShv.lib] mos_[dict get $corner process]"
    puts $deck ".temp [dict get $corner temp]"
    puts $deck ".option seed=1"
    puts $deck ".param vdd=[dict get $corner vdd]"
    foreach {name value} $params {
        puts $deck ".param $name=$value"
    }
    if {$include ne ""} {
        puts $deck ".include $include"
    }
    foreach line $lines {
        if {[string tolower [string trim $line]] ne ".end"} {
            puts $deck $line
        }
    }
    puts $deck ".end"
    close $deck
}

proc run_ngspice {folder deck log} {
    set ::env(OMP_NUM_THREADS) 1
    set ::env(PDK) ihp-sg13g2
    if {[catch {exec sh -c "cd '$folder' && ngspice -b '$deck' > '$log' 2>&1"} message]} {
        fail "ngspice failed on $deck: see [file join $folder $log]"
    }
}

cd $root
if {$array_log eq ""} {
    if {![info exists env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    if {$config ne ""} {
        if {[catch {exec signoff extract $config pass_array 2>@1} message]} {
            fail "signoff extract failed: $message"
        }
    }
    if {![file readable $netlist]} {
        fail "no extracted netlist $netlist"
    }

    # finger size and count from the cell list
    source [file join layout cells.tcl]
    set options [dict merge {segments 8 fingers 16 w 11 l 0.4} [lrange [dict get $cells pass_array] 1 end]]
    set count [expr {[dict get $options segments] * [dict get $options fingers]}]

    set folder [file join build pass_compare]
    file mkdir $folder
    set spiceinit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $spiceinit]} {
        fail "no kit .spiceinit at $spiceinit"
    }
    file copy -force $spiceinit [file join $folder .spiceinit]
    file delete -force [file join $folder array.log] [file join $folder finger.log]

    write_deck [file join $folder array.sp] "pass array at typical" bench/pass.sp {} \
        [file normalize $netlist]
    write_deck [file join $folder finger.sp] "one pass finger at typical" bench/pass_finger.sp \
        [list finger_load [expr {$load / $count}] finger_w [dict get $options w]u \
             finger_l [dict get $options l]u] ""
    run_ngspice $folder array.sp array.log
    run_ngspice $folder finger.sp finger.log
    set array_log [file join $folder array.log]
    set finger_log [file join $folder finger.log]
}

# comparison
set array [read_figure $array_log dropout_mv]
set finger [read_figure $finger_log finger_mv]
set deviation [expr {$array / $finger - 1.0}]
set summary [format "array %.3f mV, one finger %.3f mV, deviation %+.2f %% (tolerance %.1f %%)" \
    $array $finger [expr {100 * $deviation}] [expr {100 * $tolerance}]]
if {abs($deviation) > $tolerance} {
    fail "drops differ: $summary"
}
puts "pass_compare: drops agree: $summary"
