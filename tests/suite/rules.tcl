# Own rule checks LU.b and wide-line spacing: planted cases, the cells built by make, the kit's deck
set ties [list $::env(PYTHON) checks/substrate_ties.py]
set spacing [list $::env(PYTHON) checks/wide_spacing.py]
set kit [list $::env(PYTHON) tests/cases/rules/kit_deck.py]
set planted build/tests/cases/rules
set kit_runs build/tests/rules_kit

case rules_cases_written -says {cases written} -- \
    $::env(PYTHON) tests/cases/rules/generate.py $planted

# LU.b, distance from the tie strip along x
case ties_inside -says {farthest N\+ from a tie = 19\.990 um.*substrate_ties passes} -- \
    {*}$ties $planted/lu_inside.gds
case ties_at_limit -says {farthest N\+ from a tie = 20\.000 um.*substrate_ties passes} -- \
    {*}$ties $planted/lu_at_limit.gds
case ties_outside -expect fail \
    -says {lies up to 20\.010 um [^\n]*0\.005 um2 of it over \(20\.000, -0\.250\)-\(20\.010, 0\.250\) beyond 20 um\nverdict: substrate_ties fails, 1 finding} -- \
    {*}$ties $planted/lu_outside.gds
case ties_beyond -expect fail -says {N\+ area \(20\.010, -0\.250\)-\(20\.510, 0\.250\) lies up to 20\.510 um} -- \
    {*}$ties $planted/lu_beyond.gds
case ties_long_far_part -expect fail \
    -says {N\+ area \(5\.000, -0\.250\)-\(30\.000, 0\.250\) lies up to 30\.000 um [^\n]*over \(20\.000, -0\.250\)-\(30\.000, 0\.250\) beyond} -- \
    {*}$ties $planted/lu_long.gds
case ties_in_well -says {N\+ areas outside a well = 1\n.*farthest N\+ from a tie = 10\.500 um.*passes} -- \
    {*}$ties $planted/lu_in_well.gds
case ties_partial_well -says {farthest N\+ from a tie = 19\.500 um.*passes} -- \
    {*}$ties $planted/lu_partial_well.gds
case ties_well_p_plus_no_tie -expect fail -says {substrate ties = 1\n.*lies up to 30\.000 um} -- \
    {*}$ties $planted/lu_well_tie.gds
# The far corner lies 19.9 um and 8.535 um off the tie's corner: 21.653 um.
case ties_diagonal -expect fail -says {lies up to 21\.653 um} -- \
    {*}$ties $planted/lu_diagonal.gds
# The middle of the N+ square is 15 um from the ring's inner edge on all four sides.
case ties_ring -says {farthest N\+ from a tie = 15\.000 um at \(-0\.001, -0\.001\)-\(0\.001, 0\.001\).*passes} -- \
    {*}$ties $planted/lu_ring.gds
case ties_worst_first -expect fail \
    -says {farthest N\+ from a tie = 26\.000 um at \(25\.999, -3\.000\)-\(26\.000, -2\.500\)\n.*up to 26\.000 um.*up to 24\.000 um.*fails, 2 finding} -- \
    {*}$ties $planted/lu_worst_first.gds
case ties_worst_last -expect fail \
    -says {farthest N\+ from a tie = 26\.000 um at \(25\.999, 2\.500\)-\(26\.000, 3\.000\)\n.*up to 24\.000 um.*up to 26\.000 um.*fails, 2 finding} -- \
    {*}$ties $planted/lu_worst_last.gds
case ties_no_tie -expect fail -says {N\+ area \(0\.000, 0\.000\)-\(1\.000, 1\.000\) has no substrate tie in the cell} -- \
    {*}$ties $planted/lu_no_tie.gds
case ties_no_diffusion -says {layers without shapes: Activ, pSD, NWell\n.*nothing to check\nverdict: substrate_ties passes} -- \
    {*}$ties $planted/lu_empty.gds
case ties_in_instance -expect fail -says {lies up to 20\.510 um} -- \
    {*}$ties $planted/lu_in_instance.gds

# LU.b, unreadable inputs
case ties_missing -expect fail -says {no such file.*verdict: substrate_ties cannot run} -- \
    {*}$ties $planted/missing.gds
case ties_text_file -expect fail -says {cannot read .*unknown format.*verdict: substrate_ties cannot run} -- \
    {*}$ties $planted/text_file.gds
case ties_truncated -expect fail -says {cannot read .*end-of-file.*verdict: substrate_ties cannot run} -- \
    {*}$ties $planted/truncated.gds
case ties_no_top_cell -expect fail -says {holds no top cell.*cannot run} -- \
    {*}$ties $planted/no_cell.gds
case ties_two_top_cells -expect fail -says {holds 2 top cells.*cannot run} -- \
    {*}$ties $planted/two_tops.gds

# Metal1, M1.e and M1.f
case spacing_m1_space_under -expect fail \
    -says {fail: Metal1 M1.e: space 0\.215 um [^\n]*at \(0\.000, 0\.500\)-\(5\.000, 0\.715\)\n.*fails, 1 finding} -- \
    {*}$spacing $planted/m1_space_under.gds
case spacing_m1_space_at -says {M1.e [^\n]*least space = 0\.220 um.*passes} -- \
    {*}$spacing $planted/m1_space_at.gds
case spacing_m1_width_at -says {M1.e [^\n]*no line wider than 0\.3 um.*passes} -- \
    {*}$spacing $planted/m1_width_at.gds
case spacing_m1_width_over -expect fail -says {fail: Metal1 M1.e: space 0\.215 um} -- \
    {*}$spacing $planted/m1_width_over.gds
case spacing_m1_run_at -says {M1.e [^\n]*no metal within 1\.22 um of a wide line over such a run.*passes} -- \
    {*}$spacing $planted/m1_run_at.gds
case spacing_m1_run_over -expect fail -says {fail: Metal1 M1.e: space 0\.215 um [^\n]*over a 1\.005 um run} -- \
    {*}$spacing $planted/m1_run_over.gds
case spacing_m1_both_wide -expect fail -says {fail: Metal1 M1.e: space 0\.215 um.*fails, 1 finding} -- \
    {*}$spacing $planted/m1_both_wide.gds
case spacing_m1_notch -expect fail -says {fail: Metal1 M1.e: space 0\.215 um [^\n]*over a 4\.800 um run} -- \
    {*}$spacing $planted/m1_notch.gds
case spacing_m1f_space_under -expect fail \
    -says {M1.e [^\n]*least space = 0\.595 um .*fail: Metal1 M1.f: space 0\.595 um [^\n]*over a 10\.005 um run.*fails, 1 finding} -- \
    {*}$spacing $planted/m1f_space_under.gds
case spacing_m1f_space_at -says {M1.f [^\n]*least space = 0\.600 um.*passes} -- \
    {*}$spacing $planted/m1f_space_at.gds
case spacing_m1f_width_at -says {M1.f [^\n]*no line wider than 10 um.*passes} -- \
    {*}$spacing $planted/m1f_width_at.gds
case spacing_m1f_run_at -says {M1.f [^\n]*no metal within 1\.6 um.*passes} -- \
    {*}$spacing $planted/m1f_run_at.gds

# Metal3 for Mn.e and Mn.f, one space under the limit on each other metal
case spacing_m3_space_under -expect fail -says {fail: Metal3 M3.e: space 0\.235 um.*fails, 1 finding} -- \
    {*}$spacing $planted/m3_space_under.gds
case spacing_m3_space_at -says {M3.e [^\n]*least space = 0\.240 um.*passes} -- \
    {*}$spacing $planted/m3_space_at.gds
case spacing_m3_width_at -says {M3.e [^\n]*no line wider than 0\.39 um.*passes} -- \
    {*}$spacing $planted/m3_width_at.gds
case spacing_m3_width_over -expect fail -says {fail: Metal3 M3.e: space 0\.235 um} -- \
    {*}$spacing $planted/m3_width_over.gds
case spacing_m3_run_at -says {M3.e [^\n]*no metal within 1\.24 um.*passes} -- \
    {*}$spacing $planted/m3_run_at.gds
case spacing_m3_run_over -expect fail -says {fail: Metal3 M3.e: space 0\.235 um [^\n]*over a 1\.005 um run} -- \
    {*}$spacing $planted/m3_run_over.gds
case spacing_m3f_space_under -expect fail -says {fail: Metal3 M3.f: space 0\.595 um.*fails, 1 finding} -- \
    {*}$spacing $planted/m3f_space_under.gds
case spacing_m3f_space_at -says {M3.f [^\n]*least space = 0\.600 um.*passes} -- \
    {*}$spacing $planted/m3f_space_at.gds
case spacing_m3f_width_at -says {M3.f [^\n]*no line wider than 10 um.*passes} -- \
    {*}$spacing $planted/m3f_width_at.gds
case spacing_m3f_run_at -says {M3.f [^\n]*no metal within 1\.6 um.*passes} -- \
    {*}$spacing $planted/m3f_run_at.gds
case spacing_m2_space_under -expect fail -says {fail: Metal2 M2.e: space 0\.235 um} -- \
    {*}$spacing $planted/m2_space_under.gds
case spacing_m4_space_under -expect fail -says {fail: Metal4 M4.e: space 0\.235 um} -- \
    {*}$spacing $planted/m4_space_under.gds
case spacing_m5_space_under -expect fail -says {fail: Metal5 M5.e: space 0\.235 um} -- \
    {*}$spacing $planted/m5_space_under.gds

# TopMetal2, TM2.bR, and TopMetal1 without a rule
case spacing_tm2_space_under -expect fail -says {fail: TopMetal2 TM2.bR: space 4\.995 um [^\n]*over a 55\.000 um run} -- \
    {*}$spacing $planted/tm2_space_under.gds
case spacing_tm2_space_at -says {TM2.bR [^\n]*least space = 5\.000 um.*passes} -- \
    {*}$spacing $planted/tm2_space_at.gds
case spacing_tm2_width_at -says {TM2.bR [^\n]*no line wider than 5 um.*passes} -- \
    {*}$spacing $planted/tm2_width_at.gds
case spacing_tm2_width_over -expect fail -says {fail: TopMetal2 TM2.bR: space 4\.995 um} -- \
    {*}$spacing $planted/tm2_width_over.gds
case spacing_tm2_run_at -says {TM2.bR [^\n]*no metal within 10 um.*passes} -- \
    {*}$spacing $planted/tm2_run_at.gds
case spacing_tm2_run_over -expect fail -says {fail: TopMetal2 TM2.bR: space 4\.995 um [^\n]*over a 50\.005 um run} -- \
    {*}$spacing $planted/tm2_run_over.gds
case spacing_tm1_not_checked -says {layers with shapes: TopMetal1\n.*TopMetal1: no wide-line spacing rule, not checked\nverdict: wide_spacing passes} -- \
    {*}$spacing $planted/tm1_not_checked.gds

# worst of two, drawn in both orders and across layers
case spacing_worst_first -expect fail \
    -says {worst violation: Metal1 M1.e, space 0\.200 um, 0\.020 um below 0\.22 um, at \(0\.000, 0\.500\)-\(5\.000, 0\.700\)\nverdict: wide_spacing fails, 2 finding} -- \
    {*}$spacing $planted/wide_worst_first.gds
case spacing_worst_last -expect fail \
    -says {worst violation: Metal1 M1.e, space 0\.200 um, 0\.020 um below 0\.22 um, at \(10\.000, 0\.500\)-\(15\.000, 0\.700\)\nverdict: wide_spacing fails, 2 finding} -- \
    {*}$spacing $planted/wide_worst_last.gds
case spacing_worst_across_layers -expect fail -says {worst violation: Metal3 M3.e, space 0\.200 um, 0\.040 um below} -- \
    {*}$spacing $planted/wide_worst_layers.gds
case spacing_in_instance -expect fail -says {fail: Metal1 M1.e: space 0\.215 um} -- \
    {*}$spacing $planted/wide_in_instance.gds
case spacing_no_metal -says {layers with shapes: none\n.*verdict: wide_spacing passes} -- \
    {*}$spacing $planted/wide_empty.gds

# wide-line spacing, unreadable inputs
case spacing_missing -expect fail -says {no such file.*verdict: wide_spacing cannot run} -- \
    {*}$spacing $planted/missing.gds
case spacing_text_file -expect fail -says {cannot read .*unknown format.*verdict: wide_spacing cannot run} -- \
    {*}$spacing $planted/text_file.gds
case spacing_truncated -expect fail -says {cannot read .*end-of-file.*verdict: wide_spacing cannot run} -- \
    {*}$spacing $planted/truncated.gds
case spacing_no_top_cell -expect fail -says {holds no top cell.*cannot run} -- \
    {*}$spacing $planted/no_cell.gds
case spacing_two_top_cells -expect fail -says {holds 2 top cells.*cannot run} -- \
    {*}$spacing $planted/two_tops.gds

# runs over a cell list
case rules_cells -says {verdict: rules passes, \d+ cell\(s\) checked} -- \
    tclsh checks/run_rules.tcl
case rules_planted_cells -expect fail \
    -says {pass_array: Metal1 M1.e: space 0\.200 um.*follower_iso: N\+ area [^\n]*lies up to 20\.510 um.*verdict: rules fails, 10 cell\(s\) checked, failed: pass_array, follower_iso\n} -- \
    tclsh checks/run_rules.tcl --cells $planted/list_cells.tcl --gds $planted/cells
case rules_planted_unreadable -expect fail \
    -says {text_file: substrate_ties cannot run.*truncated: wide_spacing cannot run.*m1_space_at: wide_spacing passes\nverdict: rules fails, 3 cell\(s\) checked, failed: text_file, truncated\n} -- \
    tclsh checks/run_rules.tcl --cells $planted/list_planted.tcl --gds $planted
case rules_gds_missing -expect fail -says {pass_array: \S+/nowhere/pass_array.gds is missing} -- \
    tclsh checks/run_rules.tcl --gds $planted/nowhere
case rules_no_cell_list -expect fail -says {cannot read the cell list.*verdict: rules cannot run} -- \
    tclsh checks/run_rules.tcl --cells $planted/no_cells.tcl
case rules_cell_list_garbled -expect fail -says {cannot read the cell list.*verdict: rules cannot run} -- \
    tclsh checks/run_rules.tcl --cells $planted/text_file.gds
case rules_unknown_option -expect fail -says {unknown option --cell\n} -- \
    tclsh checks/run_rules.tcl --cell layout/cells.tcl

# the kit's deck on the twins
# One flat run of the deck on kit_survey, which places the twins 300 um apart, and each twin judged
# by the markers inside its own 300 um window.
set survey $kit_runs/survey/kit.lyrdb
case kit_survey_run -timeout 120 -says {kit rules with markers: LU.b, M1.e, M3.e, TM2.bR\n} -- \
    {*}$kit $planted/kit_survey.gds --run-dir $kit_runs/survey --flat \
    --table latchup --table metal1 --table metaln --table topmetal2 \
    --marked LU.b --marked M1.e --marked M3.e --marked TM2.bR
proc twin {name place args} {
    set x1 [expr {$place * 300 - 100}]
    set x2 [expr {$place * 300 + 200}]
    list {*}$::kit --report $::survey --window=$x1,-100,$x2,200 {*}$args
}
# The kit's LU.b flags only N+ areas that no part of the sized ties touches, so the twin out of
# reach is lu_beyond, wholly past 20 um, and lu_long, mostly past it, stays unmarked.
case kit_lu_beyond -says {kit LU.b: 1 marker} -- {*}[twin lu_beyond 0 --marked LU.b]
case kit_lu_inside -says {kit LU.b: 0 marker} -- {*}[twin lu_inside 1 --clean LU.b]
case kit_lu_long_unmarked -says {kit LU.b: 0 marker} -- {*}[twin lu_long 2 --clean LU.b]
case kit_m1_space_under -says {kit M1.e: 1 marker} -- {*}[twin m1_space_under 3 --marked M1.e --clean M1.b]
case kit_m1_space_at -says {kit M1.e: 0 marker} -- {*}[twin m1_space_at 4 --clean M1.e]
case kit_m3_space_under -says {kit M3.e: 1 marker} -- {*}[twin m3_space_under 5 --marked M3.e --clean M3.b]
case kit_m3_space_at -says {kit M3.e: 0 marker} -- {*}[twin m3_space_at 6 --clean M3.e]
case kit_tm2_space_under -says {kit TM2.bR: 1 marker} -- {*}[twin tm2_space_under 7 --marked TM2.bR --clean TM2.b]
case kit_tm2_space_at -says {kit TM2.bR: 0 marker} -- {*}[twin tm2_space_at 8 --clean TM2.bR]
# The kit's M1.e leaves the space between two wide lines unmarked, where ours fails it.
case kit_m1_both_wide_unmarked -says {kit M1.e: 0 marker} -- {*}[twin m1_both_wide 9 --clean M1.e]
# a window judges only its own twin's markers
case kit_window_other_twin -expect fail -says {kit LU.b: 0 marker.*the kit deck does not mark LU.b} -- \
    {*}[twin lu_inside 1 --marked LU.b]
case kit_window_garbled -expect fail -says {window '1,2,x,4' is not X1,Y1,X2,Y2.*cannot run} -- \
    {*}$kit --report $survey --window 1,2,x,4 --marked LU.b
case kit_window_upside_down -expect fail -says {is not X1,Y1,X2,Y2 with X1 < X2.*cannot run} -- \
    {*}$kit --report $survey --window 200,-100,-100,200 --marked LU.b
case kit_missing_gds -expect fail -says {no such file.*verdict: kit_deck cannot run} -- \
    {*}$kit $planted/missing.gds --run-dir $kit_runs/missing --table latchup --marked LU.b
case kit_report_missing -expect fail -says {no report.*verdict: kit_deck cannot run} -- \
    {*}$kit --report $planted/missing.lyrdb --marked LU.b
case kit_report_garbled -expect fail -says {cannot read report.*verdict: kit_deck cannot run} -- \
    {*}$kit --report $planted/text_file.gds --marked LU.b
case kit_report_truncated -expect fail -says {cannot read report.*XML.*verdict: kit_deck cannot run} -- \
    {*}$kit --report $planted/report_truncated.lyrdb --marked LU.b

# pass_array with a bus moved next to a gate line, built in a copy of the project
set fault build/tests/rules_fault
case rules_fault_built -timeout 300 -says {built \S+/pass_array.gds} -- \
    tclsh tests/cases/rules/fault.tcl tests/faults/metal_spacing_cut.patch pass_array $fault
case rules_fault_spacing -expect fail \
    -says {fail: Metal1 M1.e: space 0\.200 um [^\n]*over a 124\.300 um run.*fail: Metal1 M1.f: space 0\.200 um.*worst violation: Metal1 M1.f} -- \
    {*}$spacing $fault/build/gds/pass_array.gds
case rules_fault_kit -timeout 120 -says {kit M1.e: 1 marker.*kit M1.f: 1 marker.*kit M1.b: 0 marker} -- \
    {*}$kit $fault/build/gds/pass_array.gds --run-dir $fault/kit --table metal1 --table metaln \
    --marked M1.e --marked M1.f --clean M1.b
