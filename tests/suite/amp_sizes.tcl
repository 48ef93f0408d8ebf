# Error amplifier schematic: every kit device against its sizing design entry
set check [list tclsh checks/amp_sizes.tcl]
set cases tests/cases/amp_sizes
set planted build/tests/cases/amp_sizes

case amp_sizes_planted_written -says {cases written} -- \
    tclsh $cases/plant.tcl $planted

# committed schematic and design
# 53 kit devices, the follower_iso instance being no kit device
case amp_sizes_committed -says {sense: Ms is pmos w 5\.632 l 0\.4 ng 1.*\namp_sizes: PASS, 53 devices\n?$} -- \
    {*}$check

# planted schematics
case amp_sizes_out_p_wide -expect fail \
    -says {FAIL: M15 \(out_p\): w is 3\.05 um in the schematic and 3 um in the design} -- \
    {*}$check -schematic $planted/out_p_wide.sch
case amp_sizes_out_p_narrow -expect fail \
    -says {FAIL: M15 \(out_p\): w is 2\.95 um in the schematic and 3 um in the design} -- \
    {*}$check -schematic $planted/out_p_narrow.sch
case amp_sizes_pair_half_unit -expect fail \
    -says {FAIL: M2a \(pair\): w is 5 um in the schematic and 10 um in the design \(one unit of 40 um in 4\)} -- \
    {*}$check -schematic $planted/pair_half_unit.sch
case amp_sizes_renamed -expect fail -says {renamed\.sch line \d+: M19 \(sg13g2_pr/sg13_hv_pmos\.sym\) is mapped by no rule} -- \
    {*}$check -schematic $planted/renamed.sch
case amp_sizes_deleted -expect fail -says {FAIL: Msd \(sense_cascode\) is missing from} -- \
    {*}$check -schematic $planted/deleted.sch
case amp_sizes_twice -expect fail -says {twice\.sch line \d+: M17 is given twice, first on line \d+} -- \
    {*}$check -schematic $planted/twice.sch
case amp_sizes_garbled -expect fail -says {garbled\.sch line \d+: M18 has w=3x, which is not a value} -- \
    {*}$check -schematic $planted/garbled.sch

# planted designs
case amp_sizes_main_mirror -expect fail \
    -says {FAIL: main_mirror is 0\.16 in the design, but M15\.w / M3\.w is 0\.15 in the schematic} -- \
    {*}$check -design $planted/main_mirror.tcl
case amp_sizes_cc2_outside -expect fail -says {FAIL: cc2_plate: Cc2 by hand 3000\.26 fF, .*\+0\.60 %, more than 0\.5 %} -- \
    {*}$check -design $planted/cc2_outside.tcl
case amp_sizes_cc2_inside -says {cc2_plate capacitance: .*\+0\.40 %\n(.*\n)*amp_sizes: PASS, 53 devices} -- \
    {*}$check -design $planted/cc2_inside.tcl
case amp_sizes_sense_ratio -expect fail \
    -says {FAIL: Ms \(sense\): w is 5\.632 um in the schematic and 5\.86667 um in the design \(8 x 16 x 11 um / sense_ratio 240\)} -- \
    {*}$check -design $planted/sense_ratio.tcl
case amp_sizes_sink_fraction -expect fail \
    -says {sink_fraction\.tcl line 29: sink_per_pulldown must be a whole number of steer units, not 24\.5} -- \
    {*}$check -design $planted/sink_fraction.tcl
case amp_sizes_boost_double -expect fail -says {boost_ratio is 2, but only a boost equal to the pair is drawn} -- \
    {*}$check -design $planted/boost_double.tcl
case amp_sizes_no_design -expect fail -says {no_design\.tcl does not set the variable design} -- \
    {*}$check -design $planted/no_design.tcl
case amp_sizes_reaches_out -expect fail -says {cannot be evaluated: invalid command name "source"} -- \
    {*}$check -design $cases/reaches_out.tcl

# inputs that must never pass
case amp_sizes_missing_schematic -expect fail -says {FAIL: no schematic .*/missing\.sch} -- \
    {*}$check -schematic $planted/missing.sch
case amp_sizes_missing_design -expect fail -says {FAIL: no design file .*/missing\.tcl} -- \
    {*}$check -design $planted/missing.tcl
case amp_sizes_unknown_option -expect fail -says {unknown option -size} -- \
    {*}$check -size 3
