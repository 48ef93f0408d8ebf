# The second simulation's undershoot against the undershoot row and its own pending row.
# usage: tclsh second_sim_verdict.tcl UNDERSHOOT_MV PENDING
namespace eval second_sim {
    variable limit 150.0
    variable key manlo:sizing:second_sim_undershoot
}

# Verdict on FIGURE (mV) with the pending list PENDING, as {pass|fail line}
proc second_sim::verdict {figure pending} {
    variable limit
    variable key
    if {![string is double -strict $figure] || [string match -nocase *nan* $figure] || [string match -nocase *inf* $figure]} {
        return [list fail "the second simulation's undershoot is not a number: '$figure'"]
    }
    # The sizing judge's reader leaves this row out by default, so no rows are left out here.
    if {[catch {report::read_pending $pending manlo:sizing {}} keys]} {
        return [list fail $keys]
    }

    # The figure is judged as it is printed, to 0.1 mV, so that a printed 150.0 meets the limit.
    set shown [format %.1f $figure]
    set over [expr {$shown > $limit}]
    set listed [expr {$key in $keys}]
    set line [format "second_sim undershoot_mv=%s" $shown]
    if {$over && $listed} {
        return [list pass [format "listed miss %s over %g (%s)" $line $limit $key]]
    }
    if {$over} {
        return [list fail [format "MISS %s over %g, with no row %s in %s" $line $limit $key $pending]]
    }
    if {$listed} {
        return [list fail [format "UNUSED pending row %s in %s: %s meets %g" $key $pending $line $limit]]
    }
    list pass [format "%s meets %g" $line $limit]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts "second_sim_verdict: FAIL: usage: tclsh tests/cases/sizing/second_sim_verdict.tcl UNDERSHOOT_MV PENDING"
        exit 1
    }
    source [file join [file dirname [info script]] .. .. .. sizing lib report.tcl]
    lassign [second_sim::verdict {*}$argv] result line
    if {$result ne "pass"} {
        puts "second_sim_verdict: FAIL: $line"
        exit 1
    }
    puts "second_sim_verdict: $line"
}
