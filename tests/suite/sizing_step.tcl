# Step model: the integrator against the hand formula of one step, the model against a second
# simulation at slow_hot, 1.4 V, a planted copy without the vout1 leg, and a run that cannot
# settle within its step count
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

case step_sim_full -timeout 400 -says {step_sim: model undershoot .* they agree within 10 %} -- \
    tclsh $cases/step_sim.tcl sizing/lib/step.tcl $out/sim
# planted bug on a patched copy of sizing/: the model without the pull-down's vout1 leg
case step_sim_no_vout1_leg -timeout 400 -expect fail -says {step_sim: FAIL: the undershoot differs by more than 10 %} -- \
    sh -c "rm -rf $out/no_leg && mkdir -p $out/no_leg && cp -r sizing $out/no_leg/sizing &&\
           patch -p1 -d $out/no_leg < tests/faults/sizing_step_no_vout1_leg.patch &&\
           tclsh $cases/step_sim.tcl $out/no_leg/sizing/lib/step.tcl $out/sim"
case step_sim_missing -expect fail -says {step_sim: FAIL: no step library} -- \
    tclsh $cases/step_sim.tcl $cases/nokit_step.tcl $out/missing

# the start-up model against the gate's charge balance by hand, and a planted copy that drives
# the capacitances to vin in the wrong sense
case startup_hand -timeout 400 -says {startup_hand: mean gate current .* they agree within 10 %} -- \
    tclsh $cases/startup_hand.tcl sizing/lib/step.tcl $out/sim
case startup_hand_vin_sense -timeout 400 -expect fail \
    -says {startup_hand: FAIL: the gate's charge differs from the hand figure by more than 10 %} -- \
    sh -c "rm -rf $out/vin_sense && mkdir -p $out/vin_sense && cp -r sizing $out/vin_sense/sizing &&\
           patch -p1 -d $out/vin_sense < tests/faults/sizing_step_vin_sense.patch &&\
           tclsh $cases/startup_hand.tcl $out/vin_sense/sizing/lib/step.tcl $out/sim"
case startup_hand_missing -expect fail -says {startup_hand: FAIL: no step library} -- \
    tclsh $cases/startup_hand.tcl $cases/nokit_step.tcl $out/missing
