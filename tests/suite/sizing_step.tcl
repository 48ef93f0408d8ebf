# Step model: the integrator against the hand formula of one step, the model against a second
# simulation at slow_hot, 1.4 V with its verdict on the undershoot row, planted copies of the
# model, and a run that cannot settle within its step count
set cases tests/cases/sizing
set out build/tests/sizing_step

case step_hand_40ns -says {step_hand: undershoot 71\.7. mV at 40\.0 ns, by hand .* = 71\.75 mV at 40\.0 ns; they agree within 5 %} -- \
    tclsh $cases/step_hand.tcl
case step_hand_60ns -says {step_hand: undershoot 180\.0. mV at 60\.0 ns, .*; they agree within 5 %} -- \
    tclsh $cases/step_hand.tcl 60 100
case step_hand_garbled -expect fail -says {step_hand: FAIL: usage} -- \
    tclsh $cases/step_hand.tcl 4x0
case step_hand_missing -expect fail -says {step_hand: FAIL: no step library} -- \
    tclsh $cases/step_hand.tcl 40 111.5 $cases/nokit_step.tcl
# a step count too small for the hand step must stop the integrator with its message
case step_hand_unsettled -expect fail \
    -says {step_hand: FAIL: the integrator stopped: step: the run at hand, 1\.4 V does not settle within 50 steps} -- \
    sh -c "rm -rf $out/unsettled && mkdir -p $out/unsettled &&\
           sed 's/variable max_steps 40000/variable max_steps 50/' sizing/lib/step.tcl > $out/unsettled/step.tcl &&\
           grep -q 'variable max_steps 50' $out/unsettled/step.tcl &&\
           tclsh $cases/step_hand.tcl 40 111.5 $out/unsettled/step.tcl"

# verdict on the second simulation's undershoot
set verdict $cases/second_sim_verdict.tcl
set listed $cases/pending_second_sim.txt
case second_sim_over_listed \
    -says {second_sim_verdict: listed miss second_sim undershoot_mv=150\.1 over 150 \(manlo:sizing:second_sim_undershoot\)} -- \
    tclsh $verdict 150.1 $listed
case second_sim_over_unlisted -expect fail -says {second_sim_verdict: FAIL: MISS second_sim undershoot_mv=150\.1 over 150} -- \
    tclsh $verdict 150.1 $cases/pending_none.txt
case second_sim_within -says {second_sim_verdict: second_sim undershoot_mv=149\.9 meets 150} -- \
    tclsh $verdict 149.9 $cases/pending_none.txt
case second_sim_at_limit -says {second_sim_verdict: second_sim undershoot_mv=150\.0 meets 150} -- \
    tclsh $verdict 150 $cases/pending_none.txt
case second_sim_unused_row -expect fail \
    -says {second_sim_verdict: FAIL: UNUSED pending row manlo:sizing:second_sim_undershoot .*undershoot_mv=149\.9 meets 150} -- \
    tclsh $verdict 149.9 $listed
case second_sim_no_pending -expect fail -says {second_sim_verdict: FAIL: no pending list} -- \
    tclsh $verdict 160.5 $cases/nokit_pending.txt
case second_sim_garbled_pending -expect fail -says {second_sim_verdict: FAIL: .* is not a pending row} -- \
    tclsh $verdict 160.5 $cases/pending_garbled.txt
case second_sim_garbled_figure -expect fail -says {second_sim_verdict: FAIL: .* is not a number: '16O\.5'} -- \
    tclsh $verdict 16O.5 $listed

# the model against the second simulation; its undershoot is past 150 mV and listed
case step_sim_full -timeout 400 \
    -says {step_sim: model undershoot .* they agree within 10 %\nstep_sim: listed miss second_sim undershoot_mv=\S+ over 150 \(manlo:sizing:second_sim_undershoot\)} -- \
    tclsh $cases/step_sim.tcl sizing/lib/step.tcl $out/full
case step_sim_missing -expect fail -says {step_sim: FAIL: no step library} -- \
    tclsh $cases/step_sim.tcl $cases/nokit_step.tcl $out/missing

# planted bugs on patched copies of sizing/: the model without the pull-down's vout1 leg, the
# full step with a 2 us edge, and the output capacitance counted twice
foreach fault {no_vout1_leg edge_2us cout_doubled} {
    case step_sim_$fault -timeout 400 -expect fail -says {step_sim: FAIL: the undershoot differs by more than 10 %} -- \
        sh -c "rm -rf $out/$fault && mkdir -p $out/$fault && cp -r sizing $out/$fault/sizing &&\
               patch -p1 -d $out/$fault < tests/faults/sizing_step_$fault.patch &&\
               tclsh $cases/step_sim.tcl $out/$fault/sizing/lib/step.tcl $out/$fault/sim"
}

# the start-up model against the gate's charge balance by hand, and a planted copy that drives
# the capacitances to vin in the wrong sense
case startup_hand -timeout 400 -says {startup_hand: mean gate current .* they agree within 10 %} -- \
    tclsh $cases/startup_hand.tcl sizing/lib/step.tcl
case startup_hand_vin_sense -timeout 400 -expect fail \
    -says {startup_hand: FAIL: the gate's charge differs from the hand figure by more than 10 %} -- \
    sh -c "rm -rf $out/vin_sense && mkdir -p $out/vin_sense && cp -r sizing $out/vin_sense/sizing &&\
           patch -p1 -d $out/vin_sense < tests/faults/sizing_step_vin_sense.patch &&\
           tclsh $cases/startup_hand.tcl $out/vin_sense/sizing/lib/step.tcl"
case startup_hand_missing -expect fail -says {startup_hand: FAIL: no step library} -- \
    tclsh $cases/startup_hand.tcl $cases/nokit_step.tcl
