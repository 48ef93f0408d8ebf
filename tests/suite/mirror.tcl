# cascode mirrors: the bench figures on stand-in cells, and the extracted n4 against its schematic
set measure tests/cases/mirror/measure.tcl
set compare checks/mirror_compare.tcl
set cases tests/cases/mirror

# ratio error of either sign, least output resistance at either end of the range
case mirror_n4_error_high_end -timeout 60 -says {ratio_error_pct = \+0\.844, .*rout_gohm = 0\.0806} -- \
    tclsh $measure bench/mirror_n4.sp $cases/n4_rising.spice
case mirror_n4_error_low_end -timeout 60 -says {ratio_error_pct = -0\.844, .*rout_gohm = 0\.0806} -- \
    tclsh $measure bench/mirror_n4.sp $cases/n4_falling.spice
case mirror_p4_error_low_end -timeout 60 -says {ratio_error_pct = \+0\.844, .*rout_gohm = 0\.0806} -- \
    tclsh $measure bench/mirror_p4.sp $cases/p4_rising.spice
case mirror_p4_error_high_end -timeout 60 -says {ratio_error_pct = -0\.844, .*rout_gohm = 0\.0806} -- \
    tclsh $measure bench/mirror_p4.sp $cases/p4_falling.spice
case mirror_n1_ratio -timeout 60 -says {ratio_error_pct = \+0\.844, .*rout_gohm = 0\.3226} -- \
    tclsh $measure bench/mirror_n1.sp $cases/n1_rising.spice
case mirror_p1_ratio -timeout 60 -says {ratio_error_pct = \+0\.844, .*rout_gohm = 0\.3226} -- \
    tclsh $measure bench/mirror_p1.sp $cases/p1_rising.spice

# a simple mirror against itself, then weakened just inside and just past each end of the range
case mirror_n4_rout_ratio_simple -timeout 60 -says {rout_ratio = 1\.00,} -- \
    tclsh $measure bench/mirror_n4.sp $cases/n4_simple.spice
case mirror_n4_rout_ratio_top -timeout 60 -says {rout_ratio = 0\.0[0-9],} -- \
    tclsh $measure bench/mirror_n4.sp $cases/n4_weak_top.spice
case mirror_n4_rout_ratio_bottom -timeout 60 -says {rout_ratio = 0\.0[0-9],} -- \
    tclsh $measure bench/mirror_n4.sp $cases/n4_weak_bottom.spice
case mirror_n4_rout_ratio_past -timeout 60 -says {rout_ratio = 1\.00,} -- \
    tclsh $measure bench/mirror_n4.sp $cases/n4_weak_past.spice
case mirror_p4_rout_ratio_simple -timeout 60 -says {rout_ratio = 1\.00,} -- \
    tclsh $measure bench/mirror_p4.sp $cases/p4_simple.spice
case mirror_p4_rout_ratio_top -timeout 60 -says {rout_ratio = 0\.0[0-9],} -- \
    tclsh $measure bench/mirror_p4.sp $cases/p4_weak_top.spice
case mirror_p4_rout_ratio_bottom -timeout 60 -says {rout_ratio = 0\.0[0-9],} -- \
    tclsh $measure bench/mirror_p4.sp $cases/p4_weak_bottom.spice
case mirror_p4_rout_ratio_past -timeout 60 -says {rout_ratio = 1\.00,} -- \
    tclsh $measure bench/mirror_p4.sp $cases/p4_weak_past.spice

# cells that must never give figures
case mirror_n4_open_output -timeout 60 -expect fail -says {reported an error} -- \
    tclsh $measure bench/mirror_n4.sp $cases/n4_open.spice
case mirror_n4_no_cell -timeout 60 -expect fail -says {ngspice failed} -- \
    tclsh $measure bench/mirror_n4.sp $cases/n4_absent.spice
case mirror_n4_missing_netlist -expect fail -says {no file} -- \
    tclsh $measure bench/mirror_n4.sp $cases/nokit_absent.spice

# extracted n4 against its schematic
case mirror_compare_extracted -timeout 180 -says {ratios agree} -- \
    tclsh $compare -extract signoff/primitives.toml
case mirror_compare_schematic_twice -timeout 60 -says {ratios agree.*\+0\.00 %} -- \
    tclsh $compare -netlist schematic/cascode_mirror_n4.spice
case mirror_compare_swapped_ports -timeout 60 -expect fail -says {ratios differ} -- \
    tclsh $compare -netlist $cases/swapped.spice
case mirror_compare_half_units -timeout 60 -expect fail -says {ratios differ.*-50\.00 %} -- \
    tclsh $compare -netlist $cases/half_units.spice

# just past and just inside the 2 % tolerance on both sides
case mirror_compare_high -expect fail -says {ratios differ.*\+2\.01 %} -- \
    tclsh $compare -schematic-log $cases/schematic_4_0000.out -extracted-log $cases/extracted_4_0804.out
case mirror_compare_high_inside -says {ratios agree.*\+1\.99 %} -- \
    tclsh $compare -schematic-log $cases/schematic_4_0000.out -extracted-log $cases/extracted_4_0796.out
case mirror_compare_low -expect fail -says {ratios differ.*-2\.01 %} -- \
    tclsh $compare -schematic-log $cases/schematic_4_0000.out -extracted-log $cases/extracted_3_9196.out
case mirror_compare_low_inside -says {ratios agree.*-1\.99 %} -- \
    tclsh $compare -schematic-log $cases/schematic_4_0000.out -extracted-log $cases/extracted_3_9204.out
case mirror_compare_double -expect fail -says {ratios differ.*\+100\.00 %} -- \
    tclsh $compare -schematic-log $cases/schematic_4_0000.out -extracted-log $cases/extracted_8_0000.out
case mirror_compare_half -expect fail -says {ratios differ.*-50\.00 %} -- \
    tclsh $compare -schematic-log $cases/schematic_4_0000.out -extracted-log $cases/extracted_2_0000.out
case mirror_compare_swapped -expect fail -says {ratios differ.*-92\.8} -- \
    tclsh $compare -schematic-log $cases/schematic_4_0000.out -extracted-log $cases/extracted_0_2843.out

# outputs that must never pass
case mirror_compare_missing_log -expect fail -says {no ngspice output} -- \
    tclsh $compare -schematic-log $cases/schematic_4_0000.out -extracted-log $cases/nokit_absent.out
case mirror_compare_missing_schematic_log -expect fail -says {no ngspice output} -- \
    tclsh $compare -schematic-log $cases/nokit_absent.out -extracted-log $cases/extracted_4_0796.out
case mirror_compare_empty_log -expect fail -says {found 0} -- \
    tclsh $compare -schematic-log $cases/schematic_4_0000.out -extracted-log $cases/extracted_empty.out
case mirror_compare_silent_log -expect fail -says {found 0} -- \
    tclsh $compare -schematic-log $cases/schematic_4_0000.out -extracted-log $cases/extracted_silent.out
case mirror_compare_twice -expect fail -says {found 2} -- \
    tclsh $compare -schematic-log $cases/schematic_4_0000.out -extracted-log $cases/extracted_twice.out
case mirror_compare_garbled -expect fail -says {not a number} -- \
    tclsh $compare -schematic-log $cases/schematic_4_0000.out -extracted-log $cases/extracted_garbled.out
case mirror_compare_nan -expect fail -says {not a number} -- \
    tclsh $compare -schematic-log $cases/schematic_4_0000.out -extracted-log $cases/extracted_nan.out
case mirror_compare_negative -expect fail -says {not positive} -- \
    tclsh $compare -schematic-log $cases/schematic_4_0000.out -extracted-log $cases/extracted_negative.out
case mirror_compare_ngspice_error -expect fail -says {reported an error} -- \
    tclsh $compare -schematic-log $cases/schematic_4_0000.out -extracted-log $cases/extracted_error.out
case mirror_compare_broken_netlist -timeout 60 -expect fail -says {ngspice failed|reported an error} -- \
    tclsh $compare -netlist $cases/broken.spice
case mirror_compare_missing_netlist -expect fail -says {no extracted netlist} -- \
    tclsh $compare -netlist $cases/nokit_absent.spice
case mirror_compare_bad_tolerance -expect fail -says {tolerance must be} -- \
    tclsh $compare -tolerance 2%
case mirror_compare_one_log -expect fail -says {give both} -- \
    tclsh $compare -schematic-log $cases/schematic_4_0000.out

# study of the cascodes' body, size and vcas offset, on the drawn design only
set study sizing/mirror_study.tcl
case mirror_study_drawn -timeout 120 \
    -says {inner_20x4\s+258\.1\s+109\.38\s+267\.71\s+559\.07\s+109\.18\s+948\.41} -- \
    tclsh $study inner_20x4
case mirror_study_unknown_variant -expect fail -says {unknown variant or option nokit_body} -- \
    tclsh $study nokit_body
case mirror_study_missing_bench -expect fail -says {cannot read} -- \
    tclsh $study -benches $cases/nokit_absent inner_20x4
case mirror_study_no_offset_source -expect fail -says {no vshift line} -- \
    tclsh $study -benches $cases/no_vshift inner_20x4
