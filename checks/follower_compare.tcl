# Gate-source voltage of the extracted follower_iso against the bare device with its body on the
# source and with its body on vss, at typical with the drain at 3.3 V.
set root [file normalize [file join [file dirname [info script]] ..]]

# The extracted cell matches the body-tied device to a few microvolts at 2 uA (the wiring adds
# only capacitance), while the body at vss reads about 400 mV higher. 2 mV is tight enough to
# catch any stray body connection and loose enough for the sweep's 1 mV steps.
set tolerance 2.0
set separation_factor 10
set netlist build/extracted/follower_iso.spice
set config ""
set cell_log ""
set tied_log ""
set vss_log ""
set corner {process tt temp 27 vdd 3.3}
set source_v 2.3

proc fail {message} {
    puts "follower_compare: FAIL: $message"
    exit 1
}

proc usage {message} {
    fail "$message\nusage: tclsh checks/follower_compare.tcl ?-extract CONFIG? ?-netlist FILE? ?-tolerance MV?\n       tclsh checks/follower_compare.tcl -cell-log FILE -tied-log FILE -vss-log FILE ?-tolerance MV?"
}

# arguments
if {[llength $argv] % 2} {
    usage "options come in pairs: $argv"
}
foreach {option value} $argv {
    switch -- $option {
        -extract   { set config $value }
        -netlist   { set netlist $value }
        -tolerance { set tolerance $value }
        -cell-log  { set cell_log $value }
        -tied-log  { set tied_log $value }
        -vss-log   { set vss_log $value }
        default    { usage "unknown option $option" }
    }
}
if {![string is double -strict $tolerance] || $tolerance <= 0 || $tolerance >= 100} {
    fail "tolerance must be a number of millivolts above 0 and below 100, not '$tolerance'"
}
set given [expr {($cell_log ne "") + ($tied_log ne "") + ($vss_log ne "")}]
if {$given != 0 && $given != 3} {
    usage "give all of -cell-log, -tied-log and -vss-log, or none"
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

# Writes a run deck: models, corner and parameters of our own, then a bench deck without its
# title and end.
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
if {$cell_log eq ""} {
    if {![info exists env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    if {$config ne ""} {
        if {[catch {exec signoff extract $config follower_iso 2>@1} message]} {
            fail "signoff extract failed: $message"
        }
    }
    if {![file readable $netlist]} {
        fail "no extracted netlist $netlist"
    }

    # device size from the cell list
    source [file join layout cells.tcl]
    set options [dict merge {fingers 10 w 10 l 0.5} [lrange [dict get $cells follower_iso] 1 end]]
    set device [list device_w [expr {[dict get $options fingers] * [dict get $options w]}]u \
        device_l [dict get $options l]u device_ng [dict get $options fingers]]

    set folder [file join build follower_compare]
    file mkdir $folder
    set spiceinit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $spiceinit]} {
        fail "no kit .spiceinit at $spiceinit"
    }
    file copy -force $spiceinit [file join $folder .spiceinit]
    foreach name {cell tied vss} {
        file delete -force [file join $folder $name.log]
    }

    write_deck [file join $folder cell.sp] "extracted follower_iso at typical" bench/follower.sp {} \
        [file normalize $netlist]
    write_deck [file join $folder tied.sp] "bare follower, body on the source" bench/follower_body.sp \
        [concat [list body_v $source_v] $device] ""
    write_deck [file join $folder vss.sp] "bare follower, body on vss" bench/follower_body.sp \
        [concat [list body_v 0] $device] ""
    foreach name {cell tied vss} {
        run_ngspice $folder $name.sp $name.log
    }
    set cell_log [file join $folder cell.log]
    set tied_log [file join $folder tied.log]
    set vss_log [file join $folder vss.log]
}

# comparison
set cell [read_figure $cell_log vgs_mv]
set tied [read_figure $tied_log vgs_mv]
set vss [read_figure $vss_log vgs_mv]
set from_tied [expr {$cell - $tied}]
set from_vss [expr {$cell - $vss}]
set separation [expr {$separation_factor * $tolerance}]
set summary [format "cell %.3f mV, body on source %.3f mV (%+.3f mV, tolerance %.2f mV), body on vss %.3f mV (%+.3f mV, at least %.2f mV)" \
    $cell $tied $from_tied $tolerance $vss $from_vss $separation]
if {abs($from_tied) > $tolerance} {
    fail "the cell is not the body-tied device: $summary"
}
if {abs($from_vss) < $separation} {
    fail "the cell is too close to the device with its body on vss: $summary"
}
puts "follower_compare: body on the source: $summary"
