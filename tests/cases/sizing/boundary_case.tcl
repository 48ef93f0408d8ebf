# Runs the boundary bisection and the least-margin pick of the sizing report on made-up modes
set root [file normalize [file join [file dirname [info script]] .. .. ..]]
source [file join $root sizing lib report.tcl]

# modes of a made-up load line, in whole microamperes
proc mode_of {changes load} {
    set mode [lindex $changes 0]
    foreach {at next} [lrange $changes 1 end] {
        if {$load >= $at} {
            set mode $next
        }
    }
    return $mode
}

set case [lindex $argv 0]
switch -- $case {
    one {
        puts "pairs [report::bisect [list mode_of {light 3212 handover}] 3000 5000]"
    }
    two {
        puts "pairs [report::bisect [list mode_of {light 57 handover 4321 heavy}] 0 10000]"
    }
    none {
        puts "pairs [report::bisect [list mode_of {light 20000 handover}] 0 10000]"
    }
    least_first {
        puts "least [report::least {47.2 3211u} {50.1 3212u}]"
    }
    least_second {
        puts "least [report::least {50.1 3211u} {47.2 3212u}]"
    }
    default {
        puts stderr "boundary_case: unknown case '$case'"
        exit 2
    }
}
