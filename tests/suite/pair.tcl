# diff_pair_cc: the offset measure of the pair bench, and its mismatch sigma against the hand figure
set measure tests/cases/pair/measure.tcl
set pelgrom tests/cases/pair/pelgrom.tcl
set cases tests/cases/pair

# offsets of both signs, and just inside and past each end of the +-50 mV sweep
case pair_offset_positive -timeout 60 -says {offset_mv = 2\.000 } -- tclsh $measure 2e-3
case pair_offset_negative -timeout 60 -says {offset_mv = -3\.000 } -- tclsh $measure -3e-3
case pair_offset_high_inside -timeout 60 -says {offset_mv = 49\.500 } -- tclsh $measure 49.5e-3
case pair_offset_high -timeout 60 -expect fail -says {out of interval} -- tclsh $measure 50.5e-3
case pair_offset_low_inside -timeout 60 -says {offset_mv = -49\.500 } -- tclsh $measure -49.5e-3
case pair_offset_low -timeout 60 -expect fail -says {out of interval} -- tclsh $measure -50.5e-3
case pair_offset_dead_side -timeout 60 -expect fail -says {out of interval} -- \
    tclsh $measure 0 $cases/dead_side.spice
case pair_offset_no_cell -timeout 60 -expect fail -says {ngspice failed} -- \
    tclsh $measure 0 $cases/no_pair.spice
case pair_offset_missing_netlist -expect fail -says {no pair netlist} -- \
    tclsh $measure 0 $cases/nokit_absent.spice

# 40 samples of the extracted pair at typical against the hand figure
case pair_pelgrom -timeout 300 -says {sigma agrees with the hand figure} -- tclsh $pelgrom

# just past and just inside the 30 % tolerance on both sides, and a factor of 2 each way
case pair_pelgrom_high -expect fail -says {off the hand figure.*ratio 1\.305} -- \
    tclsh $pelgrom -values $cases/sigma_130_5.out
case pair_pelgrom_high_inside -says {agrees.*ratio 1\.295} -- \
    tclsh $pelgrom -values $cases/sigma_129_5.out
case pair_pelgrom_low -expect fail -says {off the hand figure.*ratio 0\.695} -- \
    tclsh $pelgrom -values $cases/sigma_69_5.out
case pair_pelgrom_low_inside -says {agrees.*ratio 0\.705} -- \
    tclsh $pelgrom -values $cases/sigma_70_5.out
case pair_pelgrom_double -expect fail -says {off the hand figure.*ratio 2\.000} -- \
    tclsh $pelgrom -values $cases/sigma_200.out
case pair_pelgrom_half -expect fail -says {off the hand figure.*ratio 0\.500} -- \
    tclsh $pelgrom -values $cases/sigma_50.out
case pair_pelgrom_no_mismatch -expect fail -says {off the hand figure.*sigma 0\.000} -- \
    tclsh $pelgrom -values $cases/no_mismatch.out

# outputs and inputs that must never pass
case pair_pelgrom_missing_values -expect fail -says {no ngspice output} -- \
    tclsh $pelgrom -values $cases/nokit_absent.out
case pair_pelgrom_empty -expect fail -says {found 0} -- \
    tclsh $pelgrom -values $cases/empty.out
case pair_pelgrom_short -expect fail -says {found 39} -- \
    tclsh $pelgrom -values $cases/samples_39.out
case pair_pelgrom_garbled -expect fail -says {not a number} -- \
    tclsh $pelgrom -values $cases/garbled.out
case pair_pelgrom_nan -expect fail -says {not a number} -- \
    tclsh $pelgrom -values $cases/nan.out
case pair_pelgrom_ngspice_error -expect fail -says {reported an error} -- \
    tclsh $pelgrom -values $cases/error.out
case pair_pelgrom_failed_runs -timeout 300 -expect fail -says {signoff sim failed} -- \
    tclsh $pelgrom -config $cases/narrow.toml
case pair_pelgrom_twice -timeout 300 -expect fail -says {found 2} -- \
    tclsh $pelgrom -config $cases/twice.toml
case pair_pelgrom_missing_config -expect fail -says {signoff sim failed} -- \
    tclsh $pelgrom -config $cases/nokit_absent.toml
case pair_pelgrom_kit_changed -expect fail -says {and the hand figure uses 0\.007} -- \
    tclsh $pelgrom -values $cases/sigma_129_5.out -mismatch-lib $cases/mismatch_changed.lib
case pair_pelgrom_kit_cut -expect fail -says {no sg13g2_hv_nmos_factuo_mm} -- \
    tclsh $pelgrom -values $cases/sigma_129_5.out -mismatch-lib $cases/mismatch_cut.lib
case pair_pelgrom_kit_missing -expect fail -says {no kit mismatch library} -- \
    tclsh $pelgrom -values $cases/sigma_129_5.out -mismatch-lib $cases/nokit_absent.lib
case pair_pelgrom_both_inputs -expect fail -says {not both} -- \
    tclsh $pelgrom -values $cases/sigma_129_5.out -config signoff/primitives.toml
case pair_pelgrom_bad_tolerance -expect fail -says {tolerance must be} -- \
    tclsh $pelgrom -values $cases/sigma_129_5.out -tolerance 30%
