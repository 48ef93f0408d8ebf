# pass array: one finger against the extracted array, and the comparison's own limits
set compare checks/pass_compare.tcl
set logs tests/cases/pass_compare

case pass_compare_extracted -timeout 120 -says {drops agree} -- \
    tclsh $compare -extract signoff/primitives.toml

# just past and just inside the 5 % tolerance on both sides
case pass_compare_high -expect fail -says {drops differ.*\+5\.10 %} -- \
    tclsh $compare -array-log $logs/array_105_1.out -finger-log $logs/finger_100.out
case pass_compare_high_inside -says {drops agree.*\+4\.90 %} -- \
    tclsh $compare -array-log $logs/array_104_9.out -finger-log $logs/finger_100.out
case pass_compare_low -expect fail -says {drops differ.*-5\.10 %} -- \
    tclsh $compare -array-log $logs/array_94_9.out -finger-log $logs/finger_100.out
case pass_compare_low_inside -says {drops agree.*-4\.90 %} -- \
    tclsh $compare -array-log $logs/array_95_1.out -finger-log $logs/finger_100.out
case pass_compare_double -expect fail -says {drops differ} -- \
    tclsh $compare -array-log $logs/array_200.out -finger-log $logs/finger_100.out
case pass_compare_swapped -expect fail -says {expected one 'dropout_mv} -- \
    tclsh $compare -array-log $logs/finger_100.out -finger-log $logs/array_104_9.out

# outputs that must never pass
case pass_compare_missing_log -expect fail -says {no ngspice output} -- \
    tclsh $compare -array-log $logs/nokit_absent.out -finger-log $logs/finger_100.out
case pass_compare_empty_log -expect fail -says {found 0} -- \
    tclsh $compare -array-log $logs/array_empty.out -finger-log $logs/finger_100.out
case pass_compare_silent_log -expect fail -says {found 0} -- \
    tclsh $compare -array-log $logs/array_silent.out -finger-log $logs/finger_100.out
case pass_compare_twice -expect fail -says {found 2} -- \
    tclsh $compare -array-log $logs/array_twice.out -finger-log $logs/finger_100.out
case pass_compare_garbled -expect fail -says {not a number} -- \
    tclsh $compare -array-log $logs/array_garbled.out -finger-log $logs/finger_100.out
case pass_compare_nan -expect fail -says {not a number} -- \
    tclsh $compare -array-log $logs/array_nan.out -finger-log $logs/finger_100.out
case pass_compare_negative -expect fail -says {not positive} -- \
    tclsh $compare -array-log $logs/array_negative.out -finger-log $logs/finger_100.out
case pass_compare_ngspice_error -expect fail -says {reported an error} -- \
    tclsh $compare -array-log $logs/array_error.out -finger-log $logs/finger_100.out
case pass_compare_broken_netlist -timeout 60 -expect fail -says {ngspice failed} -- \
    tclsh $compare -netlist $logs/broken.spice
case pass_compare_missing_netlist -expect fail -says {no extracted netlist} -- \
    tclsh $compare -netlist $logs/nokit_absent.spice
case pass_compare_bad_tolerance -expect fail -says {tolerance must be} -- \
    tclsh $compare -tolerance 5%
case pass_compare_one_log -expect fail -says {give both} -- \
    tclsh $compare -array-log $logs/array_104_9.out

# One more finger in every segment (136 of 128) lowers the drop by 5.9 %, and
# the 3.2 % of routing brings it back to -2.9 % (100 x 128 / 136 x 1.0315).
case pass_compare_extra_finger -expect fail -says {drops differ} \
    -miss {an extra finger per segment stays inside 5 % once routing is added; the structure check's finger count catches it} -- \
    tclsh $compare -array-log $logs/array_extra_finger.out -finger-log $logs/finger_100.out

# a misspelt generator option is an error, not a default
case pass_array_misspelt_option -expect fail -timeout 60 -says {pass_array: unknown option finger} -- \
    env RING_HOST=host {RING_CALL=pass_array bad_array finger 8} \
    magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
    tests/cases/rings/drive.tcl
