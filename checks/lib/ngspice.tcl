# Shared parts of the comparison scripts: ngspice decks, runs and their printed figures.
# The sourcing script sets check_name first.

proc fail {message} {
    puts "$::check_name: FAIL: $message"
    exit 1
}

# Sets the caller's variables from option value pairs; NAMES maps each option to its variable.
# The calling script defines usage.
proc read_options {arguments names} {
    if {[llength $arguments] % 2} {
        usage "options come in pairs: $arguments"
    }
    foreach {option value} $arguments {
        if {![dict exists $names $option]} {
            usage "unknown option $option"
        }
        upvar 1 [dict get $names $option] variable
        set variable $value
    }
}

# A leading -write FOLDER asks a script to leave its deck in FOLDER and not run it; returns
# {write_only folder remaining_arguments}.
proc write_option {arguments folder} {
    if {[lindex $arguments 0] ne "-write"} {
        return [list 0 $folder $arguments]
    }
    list 1 [lindex $arguments 1] [lrange $arguments 2 end]
}

# Reads the one value NAME that an ngspice output prints; anything else is a failure.
proc read_figure {log name} {
    set value [read_signed_figure $log $name]
    if {$value <= 0} {
        fail "$name in $log is not positive: $value"
    }
    return $value
}

# Extracts CELL with signoff when a configuration is given, and returns the netlist it needs.
proc extracted_netlist {config cell netlist} {
    if {$config ne ""} {
        if {[catch {exec signoff extract $config $cell 2>@1} message]} {
            fail "signoff extract failed: $message"
        }
    }
    if {![file readable $netlist]} {
        fail "no extracted netlist $netlist"
    }
    return [file normalize $netlist]
}

# Makes a run folder with the kit's .spiceinit and without the logs of an earlier run.
proc run_folder {folder logs} {
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    file mkdir $folder
    set spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $spiceinit]} {
        fail "no kit .spiceinit at $spiceinit"
    }
    file copy -force $spiceinit [file join $folder .spiceinit]
    foreach log $logs {
        file delete -force [file join $folder $log]
    }
}

# Writes a run deck: models, corner and parameters of our own, then a bench deck without its
# title and end, then CONTROL, more lines of our own. A corner with res or cap keys also gets the
# kit's resistor or capacitor corner.
proc write_deck {out title corner bench params include {control {}}} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set file [open $bench r]
    set lines [lrange [split [read $file] \n] 1 end]
    close $file
    set deck [open $out w]
    puts $deck "* $title"
    puts $deck ".lib [file join $models cornerMOShv.lib] mos_[dict get $corner process]"
    foreach {key library} {res cornerRES.lib cap cornerCAP.lib} {
        if {[dict exists $corner $key]} {
            puts $deck ".lib [file join $models $library] ${key}_[dict get $corner $key]"
        }
    }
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
    foreach line $control {
        puts $deck $line
    }
    puts $deck ".end"
    close $deck
}

# Runs BENCH on the schematic SCHEMATIC at CORNER in FOLDER as NAME.sp and returns its output file.
proc run_on_schematic {folder name title corner bench schematic} {
    foreach {file what} [list $schematic schematic $bench bench] {
        if {![file readable $file]} {
            fail "no $what $file"
        }
    }
    run_folder $folder [list $name.log]
    write_deck [file join $folder $name.sp] $title $corner $bench {} [file normalize $schematic]
    run_ngspice $folder $name.sp $name.log
    return [file join $folder $name.log]
}

proc run_ngspice {folder deck log} {
    run_ngspice_all [list [list $folder $deck $log]] 1
}

# Runs RUNS, each {folder deck log}, JOBS at a time. A failed run starts no new ones, and those
# still running are waited for before the first failure is reported.
proc run_ngspice_all {runs jobs} {
    set ::env(PDK) ihp-sg13g2
    set ::ngspice_running 0
    set ::ngspice_failures {}
    set queue $runs
    while {$::ngspice_running > 0 || ([llength $queue] > 0 && [llength $::ngspice_failures] == 0)} {
        while {$::ngspice_running < $jobs && [llength $queue] > 0 && [llength $::ngspice_failures] == 0} {
            set queue [lassign $queue run]
            lassign $run folder deck log
            set pipe [open |[list sh -c "cd '$folder' && exec ngspice -b '$deck' > '$log' 2>&1" << ""] r]
            fconfigure $pipe -blocking 0
            fileevent $pipe readable [list ngspice_finished $run $pipe]
            incr ::ngspice_running
        }
        vwait ::ngspice_event
    }
    if {[llength $::ngspice_failures] > 0} {
        lassign [lindex $::ngspice_failures 0] folder deck log
        fail "ngspice failed on $deck: see [file join $folder $log]"
    }
}

proc ngspice_finished {run pipe} {
    read $pipe
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe}]} {
        lappend ::ngspice_failures $run
    }
    incr ::ngspice_running -1
    set ::ngspice_event 1
}

# The value of a SPICE number with an optional scale suffix, or "" if TEXT is not one.
proc spice_number {text} {
    set scales {"" 1.0 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} \
            $text -> mantissa suffix]} {
        return ""
    }
    return [expr {$mantissa * [dict get $scales [string tolower $suffix]]}]
}

# Reads every value NAME that an ngspice output prints, of either sign; an error anywhere is a failure.
proc read_values {log name} {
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
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                fail "$name in $log is not a number: '$value'"
            }
            lappend values $value
        }
    }
    return $values
}

# Reads the one value NAME that an ngspice output prints, of either sign.
proc read_signed_figure {log name} {
    set values [read_values $log $name]
    if {[llength $values] != 1} {
        fail "expected one '$name = number' line in $log, found [llength $values]"
    }
    return [lindex $values 0]
}
