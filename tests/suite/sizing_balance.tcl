# Balance figures of the sizing report against a second simulation
set cases tests/cases/sizing
set report build/sizing/report.txt
set out build/tests/sizing
set balance {balance corner=slow_hot vin=3.3 iload=0 }

case balance_sim_report -timeout 120 -says {balance_sim: the balance agrees with a second simulation} -- \
    tclsh $cases/balance_sim.tcl $report $out/balance_sim

# The planted values are worked out from the report when this suite is read. The report is
# written by the build, and a missing one leaves the values unread so the cases below fail on
# their message.
set e_up unread
set steer unread
if {![catch {open $report r} handle]} {
    set line [lsearch -inline -glob [split [read $handle] \n] "$balance*"]
    close $handle
    regexp { e_up=(\S+)} $line -> e_up
    regexp { steer=(\S+)} $line -> steer
}
proc planted {value formula} {
    if {![string is double -strict $value]} {
        return $value
    }
    format %.6g [expr $formula]
}

# planted errors the second simulation must see
foreach {name field value} [list \
    steer_doubled steer [planted $steer {2 * $value}] \
    e_up_other_sense e_up [planted $e_up {2 - $value}] \
    e_up_error_doubled e_up [planted $e_up {1 - 2 * (1 - $value)}] \
] {
    case balance_sim_$name -timeout 120 -expect fail \
        -says "balance_sim: FAIL: $field differs from the second simulation" -- \
        sh -c "tclsh $cases/judge_case.tcl $report $out/balance_$name.txt set '$balance' $field $value &&\
               tclsh $cases/balance_sim.tcl $out/balance_$name.txt $out/balance_sim_$name"
}
case balance_sim_missing -expect fail -says {balance_sim: FAIL: no report} -- \
    tclsh $cases/balance_sim.tcl $cases/nokit_report.txt $out/balance_sim_missing
