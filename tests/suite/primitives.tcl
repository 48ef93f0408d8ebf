# Capacitor array and divider ladder: bench figures against hand figures and the sizing divider
set cases tests/cases/primitives
set planted build/tests/cases/primitives

case primitives_planted_written -says {ladder_long_units.spice \(240 change} -- \
    tclsh $cases/plant.tcl $planted

# cap bench on the schematic
# Hand: 42 units of 40 um by 40 um, each 1.5 fF/um2 x 1600 um2 + 0.04 fF/um x 160 um = 2.4064 pF,
# 101.069 pF in all.
case cap_compare_schematic -says {by hand 101\.069 pF, bench 101\.069 pF, \+0\.00 %} -- \
    tclsh checks/cap_compare.tcl
case cap_compare_one_unit_less -expect fail -says {bench 98\.66\d pF.*-2\.38 % from the hand figure} -- \
    tclsh checks/cap_compare.tcl -schematic $planted/cmim_one_unit_less.spice
case cap_compare_wrong_sign -expect fail -says {capacitance_pf .* is not positive} -- \
    tclsh checks/cap_compare.tcl -bench $planted/cap_sign.sp
case cap_compare_low_inside -says {-0\.99 %} -- \
    tclsh checks/cap_compare.tcl -log $cases/cap_low_inside.txt
case cap_compare_low_outside -expect fail -says {-1\.01 % from the hand figure} -- \
    tclsh checks/cap_compare.tcl -log $cases/cap_low_outside.txt
case cap_compare_high_inside -says {\+0\.99 %} -- \
    tclsh checks/cap_compare.tcl -log $cases/cap_high_inside.txt
case cap_compare_high_outside -expect fail -says {\+1\.01 % from the hand figure} -- \
    tclsh checks/cap_compare.tcl -log $cases/cap_high_outside.txt
case cap_compare_garbled -expect fail -says {is not a number: '1O1\.07'} -- \
    tclsh checks/cap_compare.tcl -log $cases/cap_garbled.txt
case cap_compare_printed_twice -expect fail -says {found 2} -- \
    tclsh checks/cap_compare.tcl -log $cases/cap_twice.txt
case cap_compare_no_log -expect fail -says {no ngspice output} -- \
    tclsh checks/cap_compare.tcl -log $cases/missing.txt
case cap_compare_no_schematic -expect fail -says {no schematic} -- \
    tclsh checks/cap_compare.tcl -schematic $planted/missing.spice

# ladder_pole bench on the schematic
# Hand: R = 228 x (260 x 20 / 1.006 + 35) ohm = 1.18651 Mohm, C = 228 x 2.970 fF = 0.67716 pF,
# sinh(a theta) / sinh(theta) with a = 190/228 falls 3 dB at 3.9751 MHz.
case ladder_compare_schematic \
    -says {by hand 3\.9751 MHz, bench 3\.98\d\d MHz.*sizing divider 1\.1875 Mohm, 0\.6770 pF in 6 sections, 3\.82\d\d MHz} -- \
    tclsh checks/ladder_compare.tcl
case ladder_compare_long_units -expect fail -says {from the hand figure} -- \
    tclsh checks/ladder_compare.tcl -schematic $planted/ladder_long_units.spice
case ladder_compare_low_inside -says {-2\.97 %} -- \
    tclsh checks/ladder_compare.tcl -log $cases/pole_low_inside.txt
case ladder_compare_low_outside -expect fail -says {-3\.02 % from the hand figure} -- \
    tclsh checks/ladder_compare.tcl -log $cases/pole_low_outside.txt
case ladder_compare_high_inside -says {\+2\.99 %} -- \
    tclsh checks/ladder_compare.tcl -log $cases/pole_high_inside.txt
case ladder_compare_high_outside -expect fail -says {\+3\.02 % from the hand figure} -- \
    tclsh checks/ladder_compare.tcl -log $cases/pole_high_outside.txt
case ladder_compare_error_line -expect fail -says {ngspice reported an error} -- \
    tclsh checks/ladder_compare.tcl -log $cases/pole_error.txt

# sizing divider against the bench figure of 3.9818 MHz
case ladder_sizing_high_inside -says {\+9\.69 % from the bench} -- \
    tclsh checks/ladder_compare.tcl -log $cases/pole_bench.txt -report $cases/report_inside_high.txt
case ladder_sizing_high_outside -expect fail -says {\+10\.25 % from the bench, more than 10\.0 %} -- \
    tclsh checks/ladder_compare.tcl -log $cases/pole_bench.txt -report $cases/report_over_high.txt
case ladder_sizing_low_inside -says {-9\.78 % from the bench} -- \
    tclsh checks/ladder_compare.tcl -log $cases/pole_bench.txt -report $cases/report_inside_low.txt
case ladder_sizing_low_outside -expect fail -says {-10\.16 % from the bench, more than 10\.0 %} -- \
    tclsh checks/ladder_compare.tcl -log $cases/pole_bench.txt -report $cases/report_over_low.txt
case ladder_sizing_half_capacitance -expect fail -says {more than 10\.0 %} -- \
    tclsh checks/ladder_compare.tcl -log $cases/pole_bench.txt -report $cases/report_half.txt
case ladder_sizing_no_typical -expect fail -says {no passives line at typical} -- \
    tclsh checks/ladder_compare.tcl -log $cases/pole_bench.txt -report $cases/report_no_typical.txt
case ladder_sizing_garbled -expect fail -says {no passives line at typical} -- \
    tclsh checks/ladder_compare.tcl -log $cases/pole_bench.txt -report $cases/report_garbled.txt
case ladder_sizing_no_report -expect fail -says {no sizing report} -- \
    tclsh checks/ladder_compare.tcl -log $cases/pole_bench.txt -report $cases/missing.txt
