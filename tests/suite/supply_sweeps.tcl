# Dropout, line and load benches on the LDO schematic, standing in for the rows signoff refuses
set cases tests/cases/supply_sweeps
set planted build/tests/cases/supply_sweeps
set check [list tclsh checks/supply_sweeps.tcl]

case supply_sweeps_planted_written -says {planted 15 sets} -- \
    tclsh $cases/plant.tcl $planted

# the schematic at the three corners
case supply_sweeps_schematic \
    -says {dropout_mv worst 1[0-9][0-9]\.?\d* mV at slow_hot.*line_reg_mv_per_v worst .*supply_sweeps: PASS} -- \
    {*}$check -folder build/tests/supply_sweeps/schematic

# the pass array at half its fingers must miss the dropout row at slow_hot
case supply_sweeps_fault_copy -says {netlisted .* with pass_half_fingers.patch} -- \
    tclsh $cases/fault_copy.tcl tests/faults/pass_half_fingers.patch $planted/pass_half_fingers
case supply_sweeps_pass_half_fingers -expect fail -says {dropout_mv 2\d\d\.?\d* mV at slow_hot, more than 200} -- \
    {*}$check -netlist $planted/pass_half_fingers/build/schematic/ldo.spice -folder build/tests/supply_sweeps/fault

# limits
case supply_sweeps_dropout_inside -says {dropout_mv at slow_hot: 199\.9 mV \(at most 200\): met} -- \
    {*}$check -logs $planted/dropout_inside
case supply_sweeps_dropout_outside -expect fail -says {dropout_mv 200\.1 mV at slow_hot, more than 200} -- \
    {*}$check -logs $planted/dropout_outside
case supply_sweeps_line_inside -says {line_reg_mv_per_v at fast_cold: 9\.99 mV/V \(at most 10\): met} -- \
    {*}$check -logs $planted/line_inside
case supply_sweeps_line_outside -expect fail -says {line_reg_mv_per_v 10\.01 mV/V at fast_cold, more than 10} -- \
    {*}$check -logs $planted/line_outside
case supply_sweeps_stretch_not_judged -says {load_reg_mv_per_ma at typical: 1\.5 mV/mA \(at most 1\): stretch, printed only.*PASS} -- \
    {*}$check -logs $planted/stretch_high

# the worst corner in either order
case supply_sweeps_worst_first -says {dropout_mv worst 190 mV at typical} -- \
    {*}$check -logs $planted/worst_first
case supply_sweeps_worst_last -says {dropout_mv worst 190 mV at fast_cold} -- \
    {*}$check -logs $planted/worst_last
case supply_sweeps_two_outside_first -expect fail \
    -says {dropout_mv worst 230 mV at typical.*dropout_mv 230 mV at typical, more than 200; dropout_mv 210 mV at fast_cold} -- \
    {*}$check -logs $planted/both_outside_first
case supply_sweeps_two_outside_last -expect fail \
    -says {dropout_mv worst 230 mV at fast_cold.*dropout_mv 210 mV at typical, more than 200; dropout_mv 230 mV at fast_cold} -- \
    {*}$check -logs $planted/both_outside_last

# inputs that cannot be read
case supply_sweeps_garbled -expect fail -says {dropout_mv in .* is not a number: '1\.03\.5e\+02'} -- \
    {*}$check -logs $planted/garbled
case supply_sweeps_negative -expect fail -says {line_reg_mv_per_v in .* is negative} -- \
    {*}$check -logs $planted/negative
case supply_sweeps_twice -expect fail -says {expected one 'dropout_mv = number' line .* found 2} -- \
    {*}$check -logs $planted/twice
case supply_sweeps_no_figure -expect fail -says {expected one 'dropout_mv = number' line .* found 0} -- \
    {*}$check -logs $planted/no_figure
case supply_sweeps_error_line -expect fail -says {ngspice reported an error} -- \
    {*}$check -logs $planted/error_line
case supply_sweeps_missing_output -expect fail -says {no ngspice output .*load_slow_hot\.txt} -- \
    {*}$check -logs $planted/missing
case supply_sweeps_missing_netlist -expect fail -says {no schematic} -- \
    {*}$check -netlist $planted/missing.spice -folder build/tests/supply_sweeps/missing
