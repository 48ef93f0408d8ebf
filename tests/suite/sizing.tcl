# Sizing script: the full report, the hand-worked point, verdicts and broken device data
set sizing sizing/sizing.tcl
set cases tests/cases/sizing
set report build/tests/sizing/report.txt

case sizing_report -timeout 300 -says {sizing: 60 points, worst pm_deg=} -- \
    tclsh $sizing -out $report
case sizing_hand_point -says {agrees with the hand figures} -- \
    tclsh $cases/hand_point.tcl $report
case sizing_fault_second_simulation -timeout 120 -says {gate steps agree} -- \
    tclsh $cases/fault_sim.tcl $report build/tests/sizing/fault_sim

# planted errors the hand check must see
foreach error {ugf_doubled poles_swapped zero_left} {
    case sizing_hand_point_$error -expect fail -says {hand_point: FAIL} -- \
        sh -c "tclsh $cases/plant.tcl $report build/tests/sizing/$error.txt $error &&\
               tclsh $cases/hand_point.tcl build/tests/sizing/$error.txt"
}
case sizing_hand_point_missing -expect fail -says {no report} -- \
    tclsh $cases/hand_point.tcl $cases/nokit_absent.txt

# limits just past and just inside
case sizing_judge_pm_44_9 -expect fail -says {MISS pm_deg=44\.90 under 45 at corner=slow_hot vin=3\.3 iload=3m} -- \
    tclsh $sizing -judge $cases/judge_pm_44_9.txt
case sizing_judge_pm_45_1 -says {worst pm_deg=45\.10 .*, 0 under 45} -- \
    tclsh $sizing -judge $cases/judge_pm_45_1.txt
case sizing_judge_budget_20_1 -expect fail -says {MISS budget total_ua=20\.100 over 20} -- \
    tclsh $sizing -judge $cases/judge_budget_20_1.txt
case sizing_judge_budget_19_9 -says {worst budget total_ua=19\.900} -- \
    tclsh $sizing -judge $cases/judge_budget_19_9.txt
case sizing_judge_fault_inside -says {MISS fault stays inside ±2 % \(0\.910 to 1\.990 %\) at corner=fast_cold} -- \
    tclsh $sizing -judge $cases/judge_fault_inside.txt

# the worst point and budget, listed first and last
foreach order {first last} {
    case sizing_judge_worst_$order \
        -says {worst pm_deg=50\.50 at corner=typical vin=1\.4 iload=0,.*\n.*worst budget total_ua=7\.500 at corner=fast_cold} -- \
        tclsh $sizing -judge $cases/judge_worst_pm_$order.txt
}

# broken inputs
case sizing_judge_garbled -expect fail -says {pm_deg is not a number} -- \
    tclsh $sizing -judge $cases/judge_garbled.txt
case sizing_judge_no_points -expect fail -says {no loop point} -- \
    tclsh $sizing -judge $cases/judge_no_points.txt
case sizing_judge_missing -expect fail -says {no report} -- \
    tclsh $sizing -judge $cases/nokit_absent.txt
case sizing_unknown_option -expect fail -says {unknown option -corner} -- \
    tclsh $sizing -corner typical
case sizing_unknown_setting -expect fail -says {-set needs name=value} -- \
    tclsh $sizing -set cc3=1e-12

# device data spoilt after a good run
set messages {
    garbled    {pair.dat line 101: ids is not a number: '1.2.3e-7'}
    missing    {no sweep data .*pass14.dat}
    short_row  {follower.dat line 51 has 18 fields, expected 20}
    error_line {ngspice reported an error .*no such vector}
    no_print   {expected one 'r_unit = number' line}
}
foreach {spoil says} $messages {
    case sizing_devices_$spoil -expect fail -says $says -- \
        sh -c "tclsh $cases/corrupt.tcl build/sizing build/tests/sizing/devices_$spoil $spoil &&\
               tclsh $sizing -devices build/tests/sizing/devices_$spoil -out build/tests/sizing/devices_$spoil.txt"
}
