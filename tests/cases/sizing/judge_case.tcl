# Writes a copy of a sizing report with planted edits, for the judge's test cases.
# usage: tclsh judge_case.tcl SOURCE TARGET EDIT...
#   set PREFIX FIELD VALUE   the one line starting with PREFIX gets FIELD=VALUE
#   indent PREFIX            every line starting with PREFIX moves two spaces right
#   drop PREFIX              every line starting with PREFIX is left out
#   copy PREFIX              the one line starting with PREFIX is written twice
# An edit that finds no line stops the script, so a stale case cannot pass unedited.
proc fail {message} {
    puts stderr "judge_case: $message"
    exit 2
}

set argv [lassign $argv source target]
if {$target eq "" || ![file readable $source]} {
    fail "usage: tclsh judge_case.tcl SOURCE TARGET EDIT..., with a readable SOURCE"
}
set handle [open $source r]
set lines [split [string trimright [read $handle] \n] \n]
close $handle

proc matching {lines prefix} {
    set found {}
    set index 0
    foreach line $lines {
        if {[string equal -length [string length $prefix] $prefix $line]} {
            lappend found $index
        }
        incr index
    }
    if {[llength $found] == 0} {
        fail "no line starts with '$prefix'"
    }
    return $found
}

while {[llength $argv] > 0} {
    set argv [lassign $argv action prefix]
    set found [matching $lines $prefix]
    switch -- $action {
        set {
            set argv [lassign $argv field value]
            if {[llength $found] != 1} {
                fail "[llength $found] lines start with '$prefix', set needs one"
            }
            set index [lindex $found 0]
            set line [lindex $lines $index]
            if {![regsub "(^|\\s)$field=\\S*" $line "\\1$field=$value" line]} {
                fail "no $field in: $line"
            }
            lset lines $index $line
        }
        indent {
            foreach index $found {
                lset lines $index "  [lindex $lines $index]"
            }
        }
        drop {
            foreach index [lreverse $found] {
                set lines [lreplace $lines $index $index]
            }
        }
        copy {
            if {[llength $found] != 1} {
                fail "[llength $found] lines start with '$prefix', copy needs one"
            }
            set index [lindex $found 0]
            set lines [linsert $lines $index [lindex $lines $index]]
        }
        default {
            fail "unknown edit '$action'"
        }
    }
}

file mkdir [file dirname $target]
set handle [open $target w]
puts $handle [join $lines \n]
close $handle
