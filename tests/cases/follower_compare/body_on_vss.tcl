# Extracted follower_iso with the body of every sg13_hv_nmos moved to vss
proc fail {message} {
    puts stderr "body_on_vss: FAIL: $message"
    exit 1
}

if {$argc != 2} {
    fail "usage: tclsh [info script] IN OUT"
}
lassign $argv in out

# Drop an earlier output first, so a failed run cannot leave a stale netlist for the comparison.
file delete -force $out
if {![file readable $in]} {
    fail "no extracted netlist $in"
}
set file [open $in r]
set text [read $file]
close $file

# continuation lines
set lines {}
foreach line [split [string trimright $text \n] \n] {
    if {[string index $line 0] eq "+"} {
        if {[llength $lines] == 0} {
            fail "$in starts with a continuation line"
        }
        lset lines end "[lindex $lines end] [string range $line 1 end]"
    } else {
        lappend lines $line
    }
}

# body nodes
set subckt ""
set ports {}
set moved 0
set result {}
foreach line $lines {
    set words [regexp -all -inline {\S+} $line]
    set first [string tolower [lindex $words 0]]
    if {$first eq ".subckt"} {
        set subckt [lindex $words 1]
        set ports [lsearch -all -inline -not [lrange $words 2 end] *=*]
    } elseif {"sg13_hv_nmos" in $words && [string index $first 0] ne "*"} {
        if {[string index $first 0] ne "x" || [lindex $words 5] ne "sg13_hv_nmos"
                || [llength [lsearch -all [lrange $words 1 4] *=*]] > 0} {
            fail "cannot parse device line in $in: $line"
        }
        if {"vss" ni $ports} {
            fail "subcircuit '$subckt' in $in has no vss port: $line"
        }
        set line [join [lreplace $words 4 4 vss]]
        incr moved
    }
    lappend result $line
}
if {$moved == 0} {
    fail "no sg13_hv_nmos instance in $in"
}

file mkdir [file dirname $out]
set file [open $out w]
puts $file "* generated from $in by [info script], body of every sg13_hv_nmos on vss"
puts $file [join $result \n]
close $file
puts "body_on_vss: $moved sg13_hv_nmos bodies on vss, wrote $out"
