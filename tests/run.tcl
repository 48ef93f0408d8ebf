# Runs the test cases of tests/suite/*.tcl (or of the files named) from the project root.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set out_dir [file join build tests]
if {[info exists env(TESTS_OUT)]} {
    set out_dir $env(TESTS_OUT)
}
file mkdir $out_dir

if {![info exists env(PDK)] || $env(PDK) ne "ihp-sg13g2"} {
    set env(PDK) ihp-sg13g2
}
if {![info exists env(PYTHON)]} {
    set env(PYTHON) [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
}

set passed 0
set failed 0
set failures {}
set misses {}
set names {}
set times {}

proc usage {message} {
    return -code error "case: $message"
}

# Runs COMMAND with a time-out, returns {exit_code output}; a time-out gives exit code "timeout".
proc run_command {command timeout log} {
    if {[catch {open |[list {*}$command << "" 2>@1] r} pipe]} {
        return [list "error: $pipe" ""]
    }
    fconfigure $pipe -blocking 0 -translation auto
    set output ""
    set deadline [expr {[clock milliseconds] + int($timeout * 1000)}]
    while {1} {
        append output [read $pipe]
        if {[eof $pipe]} break
        if {[clock milliseconds] > $deadline} {
            foreach pid [pid $pipe] {
                catch {exec kill -TERM $pid}
            }
            catch {close $pipe}
            set file [open $log w]
            puts -nonewline $file $output
            close $file
            return [list timeout $output]
        }
        after 50
    }
    fconfigure $pipe -blocking 1
    set code 0
    if {[catch {close $pipe} message options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] eq "CHILDSTATUS"} {
            set code [lindex $status 2]
        } elseif {[lindex $status 0] eq "CHILDKILLED"} {
            set code "killed [lindex $status 2]"
        } else {
            set code "error: $message"
        }
    }
    set file [open $log w]
    puts -nonewline $file $output
    close $file
    return [list $code $output]
}

proc case {name args} {
    global passed failed failures misses names out_dir

    set expect pass
    set says ""
    set miss ""
    set timeout 600
    set command {}
    while {[llength $args] > 0} {
        set args [lassign $args option]
        switch -- $option {
            -expect  { set args [lassign $args expect] }
            -says    { set args [lassign $args says] }
            -miss    { set args [lassign $args miss] }
            -timeout { set args [lassign $args timeout] }
            --       { set command $args; set args {} }
            default  { usage "$name: unknown option $option" }
        }
    }
    if {$expect ni {pass fail}} {
        usage "$name: -expect must be pass or fail"
    }
    if {[llength $command] == 0} {
        usage "$name: no command"
    }
    if {$name in $names} {
        usage "$name: declared twice"
    }
    lappend names $name

    set start [clock milliseconds]
    lassign [run_command $command $timeout [file join $out_dir $name.out]] code output
    lappend ::times [format "%.1f %s" [expr {([clock milliseconds] - $start) / 1000.0}] $name]

    # verdict
    set problem ""
    if {$code eq "timeout"} {
        set problem "timed out after $timeout s"
    } elseif {![string is integer -strict $code]} {
        set problem "did not run ($code)"
    } elseif {$expect eq "pass" && $code != 0} {
        set problem "exit $code, expected 0"
    } elseif {$expect eq "fail" && $code == 0} {
        set problem "exit 0, expected a failure"
    } elseif {$says ne "" && ![regexp -- $says $output]} {
        set problem "output does not match '$says'"
    }

    if {$problem eq ""} {
        incr passed
        if {$miss ne ""} {
            puts "ok    $name (listed as a miss, now passes: $miss)"
        } else {
            puts "ok    $name"
        }
    } elseif {$miss ne ""} {
        lappend misses "$name: $miss ($problem)"
        puts "miss  $name: $problem"
    } else {
        incr failed
        lappend failures "$name: $problem"
        puts "FAIL  $name: $problem"
        foreach line [lrange [split [string trimright $output] \n] end-9 end] {
            puts "      | $line"
        }
    }
}

# suites
if {$argc > 0} {
    set files $argv
} else {
    set files [lsort [glob -nocomplain [file join tests suite *.tcl]]]
}
if {[llength $files] == 0} {
    puts "no test suites found"
    incr failed
}
foreach file $files {
    if {[catch {source $file} message]} {
        incr failed
        lappend failures "$file: $message"
        puts "FAIL  $file: $message"
    }
}

# wall time of every case, slowest first, for the CI time table
set file [open [file join $out_dir times.txt] w]
puts $file [join [lsort -real -decreasing -index 0 $times] \n]
close $file

# summary
set summary [open [file join $out_dir summary.txt] w]
foreach line $failures {
    puts $summary "failed: $line"
}
foreach line $misses {
    puts "listed miss: $line"
    puts $summary "listed miss: $line"
}
puts $summary "$passed passed, $failed failed"
close $summary
puts "$passed passed, $failed failed"
exit [expr {$failed > 0 ? 1 : 0}]
