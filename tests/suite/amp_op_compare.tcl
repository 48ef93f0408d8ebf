# error amplifier operating point: the schematic bench against the sizing report, and the comparison's own limits
set compare checks/amp_op_compare.tcl
set cases tests/cases/amp_op_compare
set report $cases/report.txt
set top {typical 1.4 10m}
set top_label {corner=typical vin=1\.4 iload=10m}

# The sizing model's follower and sink currents are far from the schematic's at 1 mA and above.
case amp_op_compare_schematic -timeout 300 -says {amp_op_compare: PASS} \
    -miss {follower and sink currents miss 20 % at 13 of 24 points, worst follower -99.98 % at fast_cold vin=3.3 iload=1m} -- \
    tclsh $compare -jobs 2

# just inside and just past 20 % for the follower and the sink
case amp_op_compare_follower_inside -says "largest follower difference beyond 1 nA: \\+19\\.90 % at $top_label.*PASS" -- \
    tclsh $compare -report $report -logs $cases/follower_inside -points [list $top]
case amp_op_compare_follower_outside -expect fail -says "miss: $top_label: follower \\+20\\.10 %.*MISS, 1 points" -- \
    tclsh $compare -report $report -logs $cases/follower_outside -points [list $top]
case amp_op_compare_sink_inside -says "largest sink difference beyond 1 nA: -19\\.90 % at $top_label.*PASS" -- \
    tclsh $compare -report $report -logs $cases/sink_inside -points [list $top]
case amp_op_compare_sink_outside -expect fail -says "miss: $top_label: sink -20\\.10 %.*MISS, 1 points" -- \
    tclsh $compare -report $report -logs $cases/sink_outside -points [list $top]

# 25 % of 3.6 nA is under the 1 nA floor, 1.1 nA on the same point is not
case amp_op_compare_floor_below -says {largest follower difference beyond 1 nA: none.*largest sink difference beyond 1 nA: none.*PASS} -- \
    tclsh $compare -report $report -logs $cases/floor_below -points {{typical 1.4 100u}}
case amp_op_compare_floor_above -expect fail -says {miss: corner=typical vin=1\.4 iload=100u: follower \+30\.56 %} -- \
    tclsh $compare -report $report -logs $cases/floor_above -points {{typical 1.4 100u}}

# input error 0.99 mV and 1.01 mV off, in each sign
case amp_op_compare_error_high_inside -says {largest input error difference: \+0\.9900 mV.*PASS} -- \
    tclsh $compare -report $report -logs $cases/error_high_inside -points [list $top]
case amp_op_compare_error_high -expect fail -says "miss: $top_label: input error \\+1\\.010 mV off" -- \
    tclsh $compare -report $report -logs $cases/error_high -points [list $top]
case amp_op_compare_error_low_inside -says {largest input error difference: -0\.9900 mV.*PASS} -- \
    tclsh $compare -report $report -logs $cases/error_low_inside -points [list $top]
case amp_op_compare_error_low -expect fail -says "miss: $top_label: input error -1\\.010 mV off" -- \
    tclsh $compare -report $report -logs $cases/error_low -points [list $top]

# The follower and input error are worst at typical 1.4 V and the sink at slow_hot, so each
# order puts one worst point first and the other last.
set worst {largest follower difference beyond 1 nA: -15\.00 % at corner=typical vin=1\.4 iload=10m\namp_op_compare: largest sink difference beyond 1 nA: -15\.00 % at corner=slow_hot vin=1\.4 iload=10m\namp_op_compare: largest input error difference: -0\.8000 mV at corner=typical vin=1\.4 iload=10m\namp_op_compare: PASS}
case amp_op_compare_worst_forward -says $worst -- \
    tclsh $compare -report $report -logs $cases/worst -points {{typical 1.4 10m} {typical 3.3 10m} {slow_hot 1.4 10m}}
case amp_op_compare_worst_reverse -says $worst -- \
    tclsh $compare -report $report -logs $cases/worst -points {{slow_hot 1.4 10m} {typical 3.3 10m} {typical 1.4 10m}}

# a boundary line on the same load is not a second point
case amp_op_compare_boundary -says {PASS} -- \
    tclsh $compare -report $report -logs $cases/boundary -points {{slow_hot 3.3 0}}

# bench outputs that must never pass
case amp_op_compare_garbled -expect fail -says {FAIL: follower_ua in .* is not a number: '1\.2\.3'} -- \
    tclsh $compare -report $report -logs $cases/garbled -points [list $top]
case amp_op_compare_twice -expect fail -says {FAIL: expected one 'sink_ua = number' line in .*, found 2} -- \
    tclsh $compare -report $report -logs $cases/twice -points [list $top]
case amp_op_compare_missing_figure -expect fail -says {FAIL: expected one 'input_error_mv = number' line in .*, found 0} -- \
    tclsh $compare -report $report -logs $cases/missing_figure -points [list $top]
case amp_op_compare_ngspice_error -expect fail -says {FAIL: ngspice reported an error in .*: Error: no such device} -- \
    tclsh $compare -report $report -logs $cases/error_line -points [list $top]
case amp_op_compare_no_device -expect fail -says {FAIL: no least-margin device} -- \
    tclsh $compare -report $report -logs $cases/no_device -points [list $top]
case amp_op_compare_missing_output -expect fail -says {FAIL: no ngspice output .*typical_3\.3_10m\.txt} -- \
    tclsh $compare -report $report -logs $cases/follower_inside -points {{typical 3.3 10m}}

# sizing reports that must never pass
case amp_op_compare_missing_report -expect fail -says {FAIL: no sizing report} -- \
    tclsh $compare -report $cases/nokit_absent.txt -logs $cases/follower_inside -points [list $top]
case amp_op_compare_report_without_point -expect fail -says {FAIL: no point line for corner=fast_cold vin=1\.4 iload=10m} -- \
    tclsh $compare -report $report -logs $cases/follower_inside -points {{fast_cold 1.4 10m}}
case amp_op_compare_report_twice -expect fail -says "FAIL: 2 point lines for $top_label" -- \
    tclsh $compare -report $cases/report_twice.txt -logs $cases/follower_inside -points [list $top]
case amp_op_compare_report_garbled -expect fail -says "FAIL: the point line for $top_label .* has no number sink_ua" -- \
    tclsh $compare -report $cases/report_garbled.txt -logs $cases/follower_inside -points [list $top]

# options
case amp_op_compare_bad_jobs -expect fail -says {jobs must be} -- \
    tclsh $compare -jobs 0
case amp_op_compare_short_point -expect fail -says {a point is} -- \
    tclsh $compare -points {{typical 1.4}}
case amp_op_compare_unknown_corner -expect fail -says {no locked corner nominal} -- \
    tclsh $compare -points {{nominal 1.4 0}}
