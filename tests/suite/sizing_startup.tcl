# Step model start-up run 5 ms past the ramp at slow_hot, 3.3 V: the model itself, a study copy
# without the rail tables on the amplifier's outputs, and arguments the script must refuse
set cases tests/cases/sizing
set out build/tests/sizing_startup
set long $cases/startup_long.tcl
set settles {startup_long: vout \S+ V at 5000 us after the ramp, \S+ % from the DC balance's \S+ V .*; it settles within 0\.5 %}

case startup_long_slow_hot -timeout 120 -says $settles \
    -miss "manlo:case:startup_holds_high: the step model holds vout on the comparator's threshold" -- \
    tclsh $long slow_hot 3.3 5e-3 100e-6

# the study copy settles, which shows the rail tables as the cause of the hold
case startup_long_no_rail_tables -timeout 120 -says $settles -- \
    sh -c "rm -rf $out/no_rail_tables && mkdir -p $out/no_rail_tables && cp -r sizing $out/no_rail_tables/sizing &&\
           patch -p1 -d $out/no_rail_tables < $cases/step_no_rail_tables.patch &&\
           tclsh $long -step $out/no_rail_tables/sizing/lib/step.tcl slow_hot 3.3 5e-3 100e-6"

# refused arguments
case startup_long_missing -expect fail -says {startup_long: FAIL: no step library} -- \
    tclsh $long -step $cases/nokit_step.tcl slow_hot 3.3 5e-3 100e-6
case startup_long_no_corner -expect fail -says {startup_long: FAIL: corners: no corner nokit, only typical, slow_hot, fast_cold, ss_cold} -- \
    tclsh $long nokit 3.3 5e-3 100e-6
case startup_long_garbled_time -expect fail -says {startup_long: FAIL: SAMPLE_S is '1OOe-6', not a positive number} -- \
    tclsh $long slow_hot 3.3 5e-3 1OOe-6
case startup_long_too_few -expect fail -says {startup_long: FAIL: usage: } -- \
    tclsh $long slow_hot 3.3 5e-3
case startup_long_garbled_override -expect fail -says {startup_long: FAIL: an override is key=number, not 'cmp_gain:0'} -- \
    tclsh $long slow_hot 3.3 5e-3 100e-6 cmp_gain:0
case startup_long_unknown_override -expect fail -says {startup_long: FAIL: no number cmp_gian in the model's context} -- \
    tclsh $long slow_hot 3.3 5e-3 100e-6 cmp_gian=0
case startup_long_no_supply -expect fail -says {startup_long: FAIL: RAMP_V is one of the design's supplies \(1\.4 3\.3\), not 2\.5} -- \
    tclsh $long slow_hot 2.5 5e-3 100e-6

# a step count too small for the run must stop it with the integrator's message
case startup_long_unsettled -expect fail \
    -says {startup_long: FAIL: the run did not finish: step: the run at slow_hot, 3\.3 V does not settle within 500 steps} -- \
    tclsh $long slow_hot 3.3 5e-3 100e-6 max_steps=500
