# Sizing script: the full report, the hand-worked point, verdicts and broken device data
set sizing sizing/sizing.tcl
set cases tests/cases/sizing
# the report of `make sizing`, which the build has just written
set report build/sizing/report.txt

case sizing_report -says {sizing: 60 points and [0-9]+ boundaries, worst pm_deg=.*sizing: 60 thesis forms.*sizing: (PASS|OPEN)} -- \
    tclsh $sizing -judge $report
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

# the thesis's forms at one point of each, and a planted copy with the two poles swapped
case sizing_thesis_hand -says {thesis_hand: both forms agree with the hand figures within 2 %} -- \
    tclsh $cases/thesis_hand.tcl $report
foreach {name prefix p1 p2} {
    light {thesis_tf corner=slow_hot vin=3.3 iload=0 } 306.81 1222.3
    heavy {thesis_tf corner=typical vin=1.4 iload=10m } 28.919 1.0038e+09
} {
    case sizing_thesis_hand_poles_swapped_$name -expect fail -says {thesis_hand: FAIL: .* p1_hz is} -- \
        sh -c "tclsh $cases/judge_case.tcl $report build/tests/sizing/thesis_swapped_$name.txt\
                   set '$prefix' p1_hz $p1 set '$prefix' p2_hz $p2 &&\
               tclsh $cases/thesis_hand.tcl build/tests/sizing/thesis_swapped_$name.txt"
}
case sizing_thesis_hand_missing -expect fail -says {thesis_hand: FAIL: no report} -- \
    tclsh $cases/thesis_hand.tcl $cases/nokit_absent.txt
case sizing_thesis_hand_garbled -expect fail -says {thesis_hand: FAIL: .*pm_deg is '8O\.95', not a number} -- \
    sh -c "tclsh $cases/judge_case.tcl $report build/tests/sizing/thesis_garbled.txt\
               set 'thesis_tf corner=typical vin=1.4 iload=10m ' pm_deg 8O.95 &&\
           tclsh $cases/thesis_hand.tcl build/tests/sizing/thesis_garbled.txt"

# The hand-worked no-load point on a copy of the design whose sink is ten times larger; the
# point lies at slow_hot, so only that corner's loop is run
case sizing_hand_point_sink_ten_times -timeout 300 -expect fail -says {hand_point: FAIL: sink \(nA\)} -- \
    sh -c "tclsh $cases/design_copy.tcl sizing/design.tcl build/tests/sizing/design_sink_250.tcl sink_per_pulldown 250 &&\
           { tclsh $sizing -design build/tests/sizing/design_sink_250.tcl -corner slow_hot -parts loop -out build/tests/sizing/sink_250.txt > /dev/null; true; } &&\
           tclsh $cases/hand_point.tcl build/tests/sizing/sink_250.txt"

# A point whose gate cannot balance: a second output of a thousandth and the sink fully on.
# At the present sizes the railed follower's 0.12 nA keeps the split at 0.998 against a sink of
# 25 times, just short of the 0.999 that stops the script, and a still weaker second output
# cannot change that. So the sink is made 250 times as well, which asks for a split of 0.9998 at
# typical, 1.4 V, no load.
case sizing_no_balance -timeout 300 -expect fail \
    -says {sizing: FAIL: balance: no DC balance at corner=\S+ vin=\S+ iload=\S+: } -- \
    sh -c "tclsh $cases/design_copy.tcl sizing/design.tcl build/tests/sizing/design_no_balance.tcl second_mirror 0.001 &&\
           tclsh $cases/design_copy.tcl build/tests/sizing/design_no_balance.tcl build/tests/sizing/design_no_balance.tcl steer_drop -0.5 &&\
           tclsh $cases/design_copy.tcl build/tests/sizing/design_no_balance.tcl build/tests/sizing/design_no_balance.tcl sink_per_pulldown 250 &&\
           tclsh $sizing -design build/tests/sizing/design_no_balance.tcl -parts loop -out build/tests/sizing/no_balance.txt"

# boundary bisection on made-up modes, and the least margin of the two sides in both orders
case sizing_bisect_one -says {pairs \{3211 3212\}} -- tclsh $cases/boundary_case.tcl one
case sizing_bisect_two -says {pairs \{56 57\} \{4320 4321\}} -- tclsh $cases/boundary_case.tcl two
case sizing_bisect_none -says {pairs \n} -- tclsh $cases/boundary_case.tcl none
case sizing_least_first -says {least 47\.2 3211u} -- tclsh $cases/boundary_case.tcl least_first
case sizing_least_second -says {least 47\.2 3212u} -- tclsh $cases/boundary_case.tcl least_second

# The judge on saved reports. report_good.txt is the output of `make sizing` at 6b7597d and
# report_cc_0p2.txt that of `tclsh sizing/sizing.tcl -design COPY -parts loop` there, COPY being
# sizing/design.tcl with cc at 0.2 pF (design_copy.tcl), with 22 margin misses at 2 mA and above.
# The saved report of -set cc2=1.2e-12 could not be made again: with cc2 at 1.2 pF the step model
# rings without end (sizing_design_cc2_1p2_rings below).
set good $cases/report_good.txt
set cc_low $cases/report_cc_0p2.txt
set listed_fault $cases/pending_fault_fast_cold.txt
set none_listed $cases/pending_none.txt
set out build/tests/sizing

# lines that the cases below edit
set full {step corner=typical vin=1.4 name=full }
set small {step corner=fast_cold vin=3.3 name=small_20u_1us }
set start_t {startup corner=typical ramp_v=3.3 }
set start_f {startup corner=fast_cold ramp_v=1.4 }

# a copy of SOURCE with EDITS planted by judge_case.tcl, judged against PENDING; the loop part
# of the cc 0.2 pF design is judged as that part alone
proc judged {name source edits pending args} {
    global sizing cases out cc_low
    set words [lmap word $edits {string cat ' $word '}]
    set parts [expr {$source eq $cc_low ? "-parts loop" : ""}]
    case sizing_judge_$name {*}$args -- \
        sh -c "tclsh $cases/judge_case.tcl $source $out/$name.txt [join $words] &&\
               tclsh $sizing -pending $pending $parts -judge $out/$name.txt"
}

case sizing_judge_good -says {0 under 45.*0 at ±1 or more.*sizing: OPEN, all 1 misses are listed} -- \
    tclsh $sizing -pending $listed_fault -judge $good
case sizing_judge_cc_low -expect fail \
    -says {MISS pm_deg=41\.30 under 45 at corner=typical vin=1\.4 iload=3m\n.*MISS pm_deg=1\.13 under 45 at corner=fast_cold vin=1\.4 iload=10m\n.*worst pm_deg=1\.13 at corner=fast_cold vin=1\.4 iload=10m, 22 under 45.*sizing: FAIL, 22 misses} -- \
    tclsh $sizing -pending $listed_fault -parts loop -judge $cc_low
case sizing_judge_missing -expect fail -says {no report} -- \
    tclsh $sizing -pending $listed_fault -judge $cases/nokit_absent.txt

# incomplete or unreadable reports
judged indented_miss $cc_low {indent {corner=fast_cold vin=1.4 iload=10m }} $listed_fault -expect fail \
    -says {report line [0-9]+ cannot be read: '  corner=fast_cold vin=1\.4 iload=10m }
judged no_slow_hot $cc_low {drop corner=slow_hot} $listed_fault -expect fail \
    -says {lacks 20 of 60 points, the first corner=slow_hot vin=1\.4 iload=0(\n|$)}
judged no_faults_two_budgets $good {drop fault drop {budget corner=typical} drop {budget corner=slow_hot}} \
    $listed_fault -expect fail -says {no budget line for corner=typical}
judged no_faults $good {drop fault} $listed_fault -expect fail -says {no fault line for corner=typical}
judged no_points $good {drop corner=} $listed_fault -expect fail -says {lacks 60 of 60 points}
judged point_twice $good {copy {corner=typical vin=1.4 iload=1m }} $listed_fault -expect fail \
    -says {gives corner=typical vin=1\.4 iload=1m a second time}
judged budget_twice $good {copy {budget corner=slow_hot}} $listed_fault -expect fail \
    -says {budget of corner=slow_hot a second time}
judged unknown_corner $good {set {corner=typical vin=1.4 iload=0 } corner nokit} $listed_fault -expect fail \
    -says {is not a point of the design: corner=nokit}
judged garbled $good {set {corner=typical vin=1.4 iload=0 } pm_deg 6O.2} $listed_fault -expect fail \
    -says {pm_deg is not a number}

# faults inside the error band: two unlisted, the listed one at fast_cold stays listed
judged faults_inside $good {
    set {fault corner=typical} low_pct 0.5 set {fault corner=typical} high_pct 1.5
    set {fault corner=slow_hot} low_pct 0.5 set {fault corner=slow_hot} high_pct 1.5
} $listed_fault -expect fail \
    -says {MISS fault stays inside ±2 % \(0\.500 to 1\.500 %\) at corner=typical.*MISS fault stays inside ±2 % \(0\.500 to 1\.500 %\) at corner=slow_hot.*listed miss fault stays inside ±2 % \(1\.020 to 1\.885 %\) at corner=fast_cold.*sizing: FAIL, 2 misses}

# limits just past and just inside
judged pm_44_9 $good {set {corner=slow_hot vin=3.3 iload=3m } pm_deg 44.9} $listed_fault -expect fail \
    -says {MISS pm_deg=44\.90 under 45 at corner=slow_hot vin=3\.3 iload=3m}
judged pm_45_1 $good {set {corner=slow_hot vin=3.3 iload=3m } pm_deg 45.1} $listed_fault \
    -says {worst pm_deg=45\.10 at corner=slow_hot vin=3\.3 iload=3m, 0 under 45}
judged budget_20_1 $good {set {budget corner=slow_hot} total_ua 20.1} $listed_fault -expect fail \
    -says {MISS budget total_ua=20\.100 over 20 at corner=slow_hot}
judged budget_19_9 $good {set {budget corner=slow_hot} total_ua 19.9} $listed_fault \
    -says {worst budget total_ua=19\.900 at corner=slow_hot}
judged fault_high_1_99 $good {set {fault corner=fast_cold} high_pct 1.99} $listed_fault \
    -says {listed miss fault stays inside ±2 % \(1\.020 to 1\.990 %\) at corner=fast_cold}
judged fault_high_2_01 $good {set {fault corner=fast_cold} high_pct 2.01} $none_listed \
    -says {sizing: 0 of 3 fault bands inside.*sizing: PASS}
judged fault_low_1_99 $good {set {fault corner=typical} low_pct -1.99 set {fault corner=typical} high_pct 1.5} \
    $listed_fault -expect fail -says {MISS fault stays inside ±2 % \(-1\.990 to 1\.500 %\) at corner=typical}
judged fault_low_2_01 $good {set {fault corner=typical} low_pct -2.01 set {fault corner=typical} high_pct 1.5} \
    $listed_fault -says {sizing: 1 of 3 fault bands inside.*sizing: OPEN}

# the systematic offset at 1 mV in both signs, the worst by its size in both orders, and a
# miss listed by its own row
foreach {name value expect says} {
    0_99 0.99 pass {worst offset_mv=0\.9900 at corner=typical vin=1\.4 iload=1m, 0 at ±1 or more.*sizing: OPEN}
    1_01 1.01 fail {MISS offset_mv=1\.0100 not within ±1 at corner=typical vin=1\.4 iload=1m\n}
    minus_0_99 -0.99 pass {worst offset_mv=-0\.9900 at corner=typical vin=1\.4 iload=1m, 0 at ±1 or more.*sizing: OPEN}
    minus_1_01 -1.01 fail {MISS offset_mv=-1\.0100 not within ±1 at corner=typical vin=1\.4 iload=1m\n}
} {
    judged offset_$name $good [list set {corner=typical vin=1.4 iload=1m } offset_mv $value] $listed_fault \
        -expect $expect -says $says
}
foreach {order first last where} {
    first 0.6 -0.5 {0\.6000 at corner=typical vin=1\.4 iload=0}
    last 0.5 -0.6 {-0\.6000 at corner=fast_cold vin=3\.3 iload=10m}
} {
    judged worst_offset_$order $good [list set {corner=typical vin=1.4 iload=0 } offset_mv $first \
        set {corner=fast_cold vin=3.3 iload=10m } offset_mv $last] $listed_fault -says "worst offset_mv=$where,"
}
judged offset_garbled $good {set {corner=typical vin=1.4 iload=1m } offset_mv 0.1.2} $listed_fault -expect fail \
    -says {offset_mv is not a number}
case sizing_judge_offset_listed -says {listed miss offset_mv=1\.0100 not within ±1 at corner=typical vin=1\.4 iload=1m \(manlo:sizing:offset:typical:1\.4:1m\).*sizing: OPEN, all 2 misses are listed} -- \
    sh -c "tclsh $cases/judge_case.tcl $good $out/offset_listed.txt 'set' 'corner=typical vin=1.4 iload=1m ' 'offset_mv' '1.01' &&\
           cp $listed_fault $out/pending_offset.txt &&\
           echo 'manlo:sizing:offset:typical:1.4:1m  listed for this case' >> $out/pending_offset.txt &&\
           tclsh $sizing -pending $out/pending_offset.txt -judge $out/offset_listed.txt"

# boundary lines: the one the fixed modes call for, where it lies, and its margin
set boundary {corner=slow_hot vin=3.3 iload=0u at=boundary}
judged no_boundary $good [list drop $boundary] $listed_fault -expect fail \
    -says {lacks the boundary of corner=slow_hot vin=3\.3 between light at 0 and handover at 10u}
judged boundary_after_10u $good [list set $boundary after 10u] $listed_fault -expect fail \
    -says {lacks the boundary of corner=slow_hot vin=3\.3 between light at 0 and handover at 10u}
case sizing_judge_boundary_no_change -expect fail \
    -says {the report has a boundary corner=typical vin=1\.4 between=handover/heavy where its fixed loads show no change} -- \
    sh -c "cp $good $out/boundary_no_change.txt &&\
           echo 'corner=typical vin=1.4 iload=150u at=boundary between=handover/heavy after=100u other_iload=151u other_pm_deg=80 other_offset_mv=0.1 mode=heavy pm_deg=80 offset_mv=0.1 follower_ua=0 pulldown_ua=0 sink_ua=0 second_ua=0' >> $out/boundary_no_change.txt &&\
           tclsh $sizing -pending $listed_fault -judge $out/boundary_no_change.txt"
judged boundary_outside $good [list set $boundary iload 20u] $listed_fault -expect fail \
    -says {the boundary corner=slow_hot vin=3\.3 between=light/handover lies outside 0 to 10u}
judged boundary_garbled $good [list set $boundary between light-handover] $listed_fault -expect fail \
    -says {has a garbled between field}
judged boundary_twice $good [list copy $boundary] $listed_fault -expect fail \
    -says {gives corner=slow_hot vin=3\.3 between=light/handover a second time}
judged boundary_pm_44_9 $good [list set $boundary pm_deg 44.9] $listed_fault -expect fail \
    -says {MISS pm_deg=44\.90 under 45 at corner=slow_hot vin=3\.3 between=light/handover iload=0u}
judged boundary_pm_45_1 $good [list set $boundary pm_deg 45.1] $listed_fault \
    -says {worst pm_deg=45\.10 at corner=slow_hot vin=3\.3 between=light/handover iload=0u, 0 under 45}

# the far side of the boundary: its margin and input error at each limit, and its fields
judged far_pm_44_9 $good [list set $boundary other_pm_deg 44.9] $listed_fault -expect fail \
    -says {MISS pm_deg=44\.90 under 45 at corner=slow_hot vin=3\.3 between=light/handover iload=1u \(far side\)}
judged far_pm_45_1 $good [list set $boundary other_pm_deg 45.1] $listed_fault \
    -says {worst pm_deg=45\.10 at corner=slow_hot vin=3\.3 between=light/handover iload=1u \(far side\), 0 under 45}
foreach {name value expect says} {
    0_99 0.99 pass {worst offset_mv=0\.9900 at corner=slow_hot vin=3\.3 between=light/handover iload=1u \(far side\), 0 at ±1 or more}
    1_01 1.01 fail {MISS offset_mv=1\.0100 not within ±1 at corner=slow_hot vin=3\.3 between=light/handover iload=1u \(far side\)\n}
    minus_1_01 -1.01 fail {MISS offset_mv=-1\.0100 not within ±1 at corner=slow_hot vin=3\.3 between=light/handover iload=1u \(far side\)\n}
} {
    judged far_offset_$name $good [list set $boundary other_offset_mv $value] $listed_fault -expect $expect -says $says
}
case sizing_judge_far_listed \
    -says {listed miss pm_deg=44\.90 under 45 at .* \(far side\) \(manlo:sizing:slow_hot:3\.3:light/handover:far\).*sizing: OPEN, all 2 misses are listed} -- \
    sh -c "tclsh $cases/judge_case.tcl $good $out/far_listed.txt 'set' '$boundary' 'other_pm_deg' '44.9' &&\
           cp $listed_fault $out/pending_far.txt &&\
           echo 'manlo:sizing:slow_hot:3.3:light/handover:far  listed for this case' >> $out/pending_far.txt &&\
           tclsh $sizing -pending $out/pending_far.txt -judge $out/far_listed.txt"
judged far_offset_garbled $good [list set $boundary other_offset_mv 0..1] $listed_fault -expect fail \
    -says {other_offset_mv is not a number}
judged far_load_garbled $good [list set $boundary other_iload 1x] $listed_fault -expect fail \
    -says {has a far-side load that cannot be read}

# figures the judge must refuse: not finite, a margin past ±180°, a negative undershoot,
# overshoot, budget or current, and a fault band upside down
set point_3m {corner=slow_hot vin=3.3 iload=3m }
judged pm_infinite $good [list set $point_3m pm_deg 1e999] $listed_fault -expect fail \
    -says {pm_deg=1e999 is not a finite number}
judged fault_high_infinite $good {set {fault corner=typical} high_pct 1e999} $listed_fault -expect fail \
    -says {high_pct=1e999 is not a finite number}
judged fault_low_infinite $good {set {fault corner=fast_cold} low_pct 1e999} $listed_fault -expect fail \
    -says {low_pct=1e999 is not a finite number}
judged step_infinite $good [list set $full t_min_ns 1e999] $listed_fault -expect fail \
    -says {t_min_ns=1e999 is not a finite number}
judged pm_412_5 $good [list set $point_3m pm_deg 412.5] $listed_fault -expect fail \
    -says {pm_deg=412\.5 lies outside -180 to 180}
judged pm_180_1 $good [list set $point_3m pm_deg 180.1] $listed_fault -expect fail \
    -says {pm_deg=180\.1 lies outside -180 to 180}
judged pm_minus_180_1 $good [list set $point_3m pm_deg -180.1] $listed_fault -expect fail \
    -says {pm_deg=-180\.1 lies outside -180 to 180}
judged pm_minus_179_9 $good [list set $point_3m pm_deg -179.9] $listed_fault -expect fail \
    -says {MISS pm_deg=-179\.90 under 45 at corner=slow_hot vin=3\.3 iload=3m}
judged far_pm_412_5 $good [list set $boundary other_pm_deg 412.5] $listed_fault -expect fail \
    -says {other_pm_deg=412\.5 lies outside -180 to 180}
judged undershoot_negative $good [list set $full undershoot_mv -147.49] $listed_fault -expect fail \
    -says {undershoot_mv=-147\.49 is negative}
judged undershoot_zero $good [list set $full undershoot_mv 0] $listed_fault \
    -says {sizing: OPEN, all 1 misses are listed}
judged overshoot_negative $good [list set $full overshoot_mv -0.01] $listed_fault -expect fail \
    -says {overshoot_mv=-0\.01 is negative}
judged startup_overshoot_negative $good [list set $start_t overshoot_mv -0.01] $listed_fault -expect fail \
    -says {overshoot_mv=-0\.01 is negative}
judged budget_negative $good {set {budget corner=slow_hot} total_ua -0.01} $listed_fault -expect fail \
    -says {total_ua=-0\.01 is negative}
judged branch_negative $good {set {branch corner=typical ua=1.0105 divider} ua -1.0105} $listed_fault -expect fail \
    -says {ua=-1\.0105 is negative}
judged sink_negative $good [list set $point_3m sink_ua -0.001] $listed_fault -expect fail \
    -says {sink_ua=-0\.001 is negative}
judged fault_band_upside_down $good {set {fault corner=typical} low_pct 1.5 set {fault corner=typical} high_pct 0.5} \
    $listed_fault -expect fail -says {a fault band whose low end lies above its high end}

# the thesis's forms: one at every point, the form that the point's mode calls for, well formed
set thesis_light {thesis_tf corner=slow_hot vin=3.3 iload=0 }
set thesis_heavy {thesis_tf corner=typical vin=1.4 iload=10m }
judged no_thesis_form $good [list drop $thesis_heavy] $listed_fault -expect fail \
    -says {the report has no thesis form at corner=typical vin=1\.4 iload=10m}
judged thesis_twice $good [list copy $thesis_heavy] $listed_fault -expect fail \
    -says {gives the thesis form at corner=typical vin=1\.4 iload=10m a second time}
judged thesis_garbled $good [list set $thesis_heavy p1_hz 9.7.5e8] $listed_fault -expect fail \
    -says {p1_hz is not a number}
judged thesis_no_pole $good [list set $thesis_heavy p2_hz 0] $listed_fault -expect fail \
    -says {has p2_hz=0}
judged thesis_unknown_form $good [list set $thesis_heavy form 2.11] $listed_fault -expect fail \
    -says {has a form that is neither equation 2.9 nor 2.10}
judged thesis_light_form_at_heavy $good [list set $thesis_heavy form 2.9] $listed_fault -expect fail \
    -says {gives equation 2\.9 at corner=typical vin=1\.4 iload=10m, whose mode is handover}
judged thesis_heavy_form_at_light $good [list set $thesis_light form 2.10] $listed_fault -expect fail \
    -says {gives equation 2\.10 at corner=slow_hot vin=3\.3 iload=0, whose mode is light}
judged thesis_model_margin_past $good [list set $thesis_heavy model_pm_deg 180.5] $listed_fault -expect fail \
    -says {model_pm_deg=180\.5 lies outside -180 to 180}
judged thesis_unknown_point $good [list set $thesis_heavy iload 11m] $listed_fault -expect fail \
    -says {is a thesis form at no point of the design}
judged thesis_no_margin $good [list set $thesis_heavy pm_deg none set $thesis_heavy ugf_hz none] $listed_fault \
    -says {sizing: 60 thesis forms, 1 of equation 2\.9 and 59 of equation 2\.10}

# the worst point and budget, in both orders
foreach {order first last where} {
    first 45.5 45.6 {typical vin=1\.4 iload=0}
    last 45.6 45.5 {fast_cold vin=3\.3 iload=10m}
} {
    judged worst_pm_$order $good [list set {corner=typical vin=1.4 iload=0 } pm_deg $first \
        set {corner=fast_cold vin=3.3 iload=10m } pm_deg $last] $listed_fault \
        -says "worst pm_deg=45\\.50 at corner=$where,"
}
foreach {order first last where} {first 10.5 10.4 typical last 10.4 10.5 fast_cold} {
    judged worst_budget_$order $good [list set {budget corner=typical} total_ua $first \
        set {budget corner=fast_cold} total_ua $last] $listed_fault \
        -says "worst budget total_ua=10\\.500 at corner=$where"
}

# the step and start-up lines: each limit just inside and just past, the worst in both orders,
# a garbled figure, a missing or unknown line, and a miss listed by its own row
judged undershoot_149_9 $good [list set $full undershoot_mv 149.9] $listed_fault \
    -says {worst undershoot_mv=149\.90 at typical:1\.4:full, 0 over 150.*sizing: OPEN, all 1 misses}
judged undershoot_150_1 $good [list set $full undershoot_mv 150.1] $listed_fault -expect fail \
    -says {MISS undershoot_mv=150\.10 over 150 at typical:1\.4:full\n.*1 over 150.*sizing: FAIL, 1 misses}
foreach {order first last where} {
    first 149.2 149.1 typical:1\.4:full
    last 149.1 149.2 fast_cold:3\.3:small_20u_1us
} {
    judged worst_undershoot_$order $good [list set $full undershoot_mv $first set $small undershoot_mv $last] \
        $listed_fault -says "worst undershoot_mv=149\\.20 at $where,"
}
judged undershoot_garbled $good [list set $full undershoot_mv 1.2.3] $listed_fault -expect fail \
    -says {undershoot_mv is not a number}
judged no_repeat_step $good {drop {step corner=slow_hot vin=3.3 name=repeat_1us }} $listed_fault -expect fail \
    -says {no step line for corner=slow_hot vin=3\.3 name=repeat_1us}
judged step_unknown $good [list set $full name nokit_step] $listed_fault -expect fail \
    -says {is not a step of the design: step corner=typical vin=1\.4 name=nokit_step}
judged step_twice $good [list copy $full] $listed_fault -expect fail \
    -says {gives the step typical:1\.4:full a second time}
case sizing_judge_undershoot_listed \
    -says {listed miss undershoot_mv=150\.10 over 150 at typical:1\.4:full \(manlo:sizing:undershoot:typical:1\.4:full\).*sizing: OPEN, all 2 misses are listed} -- \
    sh -c "tclsh $cases/judge_case.tcl $good $out/undershoot_listed.txt 'set' '$full' 'undershoot_mv' '150.1' &&\
           cp $listed_fault $out/pending_undershoot.txt &&\
           echo 'manlo:sizing:undershoot:typical:1.4:full  listed for this case' >> $out/pending_undershoot.txt &&\
           tclsh $sizing -pending $out/pending_undershoot.txt -judge $out/undershoot_listed.txt"

judged startup_149_9 $good [list set $start_t overshoot_mv 149.9] $listed_fault \
    -says {worst overshoot_mv=149\.90 at typical:3\.3,.*0 misses}
judged startup_150_1 $good [list set $start_t overshoot_mv 150.1] $listed_fault -expect fail \
    -says {MISS startup overshoot_mv=150\.10 over 150 at typical:3\.3}
foreach {name value expect says} {
    1_99 1.99 pass {worst final_pct=1\.990 at typical:3\.3, 0 misses}
    2_01 2.01 fail {MISS startup final_pct=2\.010 not within ±2 at typical:3\.3}
    minus_1_99 -1.99 pass {worst final_pct=-1\.990 at typical:3\.3, 0 misses}
    minus_2_01 -2.01 fail {MISS startup final_pct=-2\.010 not within ±2 at typical:3\.3}
} {
    judged startup_final_$name $good [list set $start_t final_pct $value] $listed_fault -expect $expect -says $says
}
foreach {order first last where} {
    first 1.95 -1.94 typical:3\.3
    last 1.94 -1.95 fast_cold:1\.4
} {
    judged worst_final_$order $good [list set $start_t final_pct $first set $start_f final_pct $last] \
        $listed_fault -says "worst final_pct=-?1\\.950 at $where,"
}
judged startup_garbled $good [list set $start_t final_pct 1,5] $listed_fault -expect fail \
    -says {final_pct is not a number}
judged no_startup $good [list drop $start_t] $listed_fault -expect fail \
    -says {no startup line for corner=typical ramp_v=3\.3}

# The judge at the cross corners, on crossings_good.txt, the output of `make crossings` at
# 6b7597d: margin, offset, budget, steps and start-ups are judged under manlo:crossing rows, the
# fault is not
case sizing_crossings_listed -says {crossing: 160 points and 4 boundaries.*crossing: 176 steps, worst undershoot_mv=154\.67 at ss_hot_bcs:1\.4:full, 1 over 150.*crossing: OPEN, all 3 misses are listed} -- \
    tclsh $sizing -corners crossings -pending $cases/pending_crossings.txt -judge $cases/crossings_good.txt
case sizing_crossings_unlisted -expect fail \
    -says {MISS offset_mv=1\.5758 not within ±1 at corner=ff_hot vin=3\.3 iload=0\n.*MISS undershoot_mv=154\.67 over 150 at ss_hot_bcs:1\.4:full\n.*crossing: FAIL, 3 misses} -- \
    tclsh $sizing -corners crossings -pending $none_listed -judge $cases/crossings_good.txt
case sizing_crossings_locked_corners -expect fail -says {is not a point of the design: corner=ss_cold} -- \
    tclsh $sizing -pending $listed_fault -judge $cases/crossings_good.txt
case sizing_corners_unknown -expect fail -says {-corners is locked or crossings, not 'nokit'} -- \
    tclsh $sizing -corners nokit -judge $good

# the pending list
case sizing_judge_unused_row -expect fail \
    -says {UNUSED pending row manlo:sizing:typical:1\.4:0:.*sizing: FAIL, 0 misses not in the pending list, 1 pending rows} -- \
    sh -c "cp $listed_fault $out/pending_unused.txt &&\
           echo 'manlo:sizing:typical:1.4:0  no miss stands here' >> $out/pending_unused.txt &&\
           tclsh $sizing -pending $out/pending_unused.txt -judge $good"
case sizing_judge_fault_unlisted -expect fail \
    -says {MISS fault stays inside ±2 % \(1\.020 to 1\.885 %\) at corner=fast_cold} -- \
    tclsh $sizing -pending $none_listed -judge $good
case sizing_judge_pending_garbled -expect fail -says {line 2 is not a pending row} -- \
    tclsh $sizing -pending $cases/pending_garbled.txt -judge $good
case sizing_judge_pending_pattern -expect fail -says {line 1: a row of manlo:sizing lists one miss, never a pattern} -- \
    tclsh $sizing -pending $cases/pending_pattern.txt -parts loop -judge $cc_low
case sizing_judge_pending_twice -expect fail -says {lists manlo:sizing:fault:fast_cold twice} -- \
    sh -c "cat $listed_fault $listed_fault > $out/pending_twice.txt &&\
           tclsh $sizing -pending $out/pending_twice.txt -judge $good"
case sizing_judge_pending_missing -expect fail -says {no pending list} -- \
    tclsh $sizing -pending $cases/nokit_pending.txt -judge $good

# the loop of a copy of the design with cc at 0.2 pF, unlisted, and its saved report with one
# miss listed
set cc_design $out/design_cc_0p2.tcl
case sizing_design_cc_0p2 -timeout 300 -expect fail \
    -says {MISS pm_deg=[0-9.]+ under 45 at corner=fast_cold vin=3\.3 iload=10m.*sizing: FAIL, [1-9][0-9]* misses not in the pending list} -- \
    sh -c "tclsh $cases/design_copy.tcl sizing/design.tcl $cc_design cc 0.2e-12 &&\
           tclsh $sizing -design $cc_design -parts loop -out $out/cc_0p2.txt"
case sizing_design_cc_0p2_one_listed -expect fail \
    -says {MISS pm_deg=[0-9.]+ under 45 at corner=slow_hot.*listed miss pm_deg=[0-9.]+ under 45 at corner=fast_cold vin=3\.3 iload=10m \(manlo:sizing:fast_cold:3\.3:10m\).*sizing: FAIL, [1-9][0-9]* misses not in the pending list} -- \
    sh -c "cp signoff/pending $out/pending_cc_0p2.txt &&\
           echo 'manlo:sizing:fast_cold:3.3:10m  listed for this case' >> $out/pending_cc_0p2.txt &&\
           tclsh $sizing -design $cc_design -pending $out/pending_cc_0p2.txt -parts loop -judge $out/cc_0p2.txt"
case sizing_design_missing -expect fail -says {no design file} -- \
    tclsh $sizing -design $cases/nokit_design.tcl -judge $good
case sizing_unknown_option -expect fail -says {unknown option -corner_name} -- \
    tclsh $sizing -corner_name typical
case sizing_unknown_setting -expect fail -says {-set needs name=value} -- \
    tclsh $sizing -set cc3=1e-12

# a step that does not settle within its step count stops the run with a message: the design
# with cc2 at 1.2 pF, whose step model rings without end at fast_cold, 3.3 V, in the step from
# no load to 1 mA with a 10 us edge, and the design as it is with a limit of 100 steps; only
# those steps of that corner and supply are run
case sizing_design_cc2_1p2_rings -timeout 600 -expect fail \
    -says {sizing: FAIL: step: the run at fast_cold, 3\.3 V does not settle within 40000 steps} -- \
    tclsh $sizing -set cc2=1.2e-12 -corner fast_cold -set supplies=3.3 -parts steps -steps small_1000u_10us -out $out/cc2_1p2.txt
case sizing_step_limit -timeout 300 -expect fail \
    -says {sizing: FAIL: step: the run at typical, 1\.4 V does not settle within 100 steps} -- \
    tclsh $sizing -set step_limit=100 -corner typical -parts steps -out $out/step_limit.txt

# partial runs: the parts and corners asked for, a row outside them left alone, a row inside
# them with no miss unused, and a partial run never ending in PASS
case sizing_partial_loop -says {sizing: 20 points and 0 boundaries.*sizing: PARTIAL, 1 listed misses in loop, fault at fast_cold} -- \
    tclsh $sizing -corner fast_cold -parts loop,fault -out $out/partial_loop.txt
case sizing_partial_budget_unused -expect fail \
    -says {UNUSED pending row manlo:sizing:budget:typical:.*sizing: FAIL, 0 misses not in the pending list, 1 pending rows} -- \
    sh -c "cp signoff/pending $out/pending_partial.txt &&\
           echo 'manlo:sizing:budget:typical  no miss stands here' >> $out/pending_partial.txt &&\
           echo 'manlo:sizing:budget:slow_hot  outside this run' >> $out/pending_partial.txt &&\
           tclsh $sizing -corner typical -parts budget -pending $out/pending_partial.txt -out $out/partial_budget.txt"
case sizing_partial_step_outside -says {sizing: PARTIAL, 0 listed misses in steps at typical} -- \
    sh -c "cp signoff/pending $out/pending_step_outside.txt &&\
           echo 'manlo:sizing:undershoot:typical:1.4:full  a step this run leaves out' >> $out/pending_step_outside.txt &&\
           echo 'manlo:sizing:undershoot:typical:3.3:small_20u_1us  a supply this run leaves out' >> $out/pending_step_outside.txt &&\
           tclsh $sizing -corner typical -set supplies=1.4 -parts steps -steps small_20u_1us -pending $out/pending_step_outside.txt -out $out/step_outside.txt"
case sizing_partial_step_unused -expect fail -says {UNUSED pending row manlo:sizing:undershoot:typical:1\.4:small_20u_1us:} -- \
    sh -c "cp signoff/pending $out/pending_step_unused.txt &&\
           echo 'manlo:sizing:undershoot:typical:1.4:small_20u_1us  no miss stands here' >> $out/pending_step_unused.txt &&\
           tclsh $sizing -corner typical -set supplies=1.4 -parts steps -steps small_20u_1us -pending $out/pending_step_unused.txt -out $out/step_unused.txt"
case sizing_parts_unknown -expect fail -says {-parts takes loop, steps, startup, budget and fault, not 'nokit'} -- \
    tclsh $sizing -parts loop,nokit -judge $good
case sizing_parts_twice -expect fail -says {-parts needs a list of distinct parts, not 'loop,loop'} -- \
    tclsh $sizing -parts loop,loop -judge $good
case sizing_corner_unknown -expect fail -says {-corner nokit is not a corner of -corners locked} -- \
    tclsh $sizing -corner nokit -judge $good
case sizing_jobs_garbled -expect fail -says {-jobs needs a whole number of 1 or more, not '0'} -- \
    tclsh $sizing -jobs 0 -judge $good
case sizing_steps_unknown -expect fail -says {-steps takes names of step::cases \(full, .*\), not 'nokit'} -- \
    tclsh $sizing -steps full,nokit -judge $good
case sizing_steps_one -says {sizing: 2 steps, worst undershoot_mv=\S+ at typical:\S+:small_20u_1us, 0 over 150.*sizing: PARTIAL} -- \
    tclsh $sizing -corner typical -parts steps -steps small_20u_1us -out $out/steps_one.txt

# device data spoilt after a good run
set messages {
    garbled    {pair.dat line 101: ids is not a number: '1.2.3e-7'}
    missing    {no sweep data .*pass14.dat}
    short_row  {follower.dat line 51 has 18 fields, expected 20}
    drain_row_lost {second_n_drain.dat holds 4274 rows, expected 25 gate steps of 171 drain steps}
    detector_garbled {det_n_grid.dat line 101: id is not a number: '1.2.3e-7'}
    detector_row_lost {det_n_grid.dat holds 11798 rows, expected 171 gate steps of 69 drain steps}
    error_line {ngspice reported an error .*no such vector}
    no_print   {expected one 'r_unit = number' line}
}
foreach {spoil says} $messages {
    case sizing_devices_$spoil -expect fail -says $says -- \
        sh -c "tclsh $cases/corrupt.tcl build/sizing build/tests/sizing/devices_$spoil $spoil &&\
               tclsh $sizing -devices build/tests/sizing/devices_$spoil -out build/tests/sizing/devices_$spoil.txt"
}
