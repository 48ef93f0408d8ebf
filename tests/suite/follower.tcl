# follower_iso: extracted cell against the bare device with its body on the source and on vss
set compare checks/follower_compare.tcl
set logs tests/cases/follower_compare

case follower_compare_extracted -timeout 180 -says {body on the source: cell} -- \
    tclsh $compare -extract signoff/primitives.toml

# the same extraction with the bodies moved to vss
set body_on_vss build/tests/body_on_vss.spice
case follower_body_on_vss_netlist -says {sg13_hv_nmos bodies on vss} -- \
    tclsh $logs/body_on_vss.tcl build/extracted/follower_iso.spice $body_on_vss
case follower_compare_body_on_vss -timeout 120 -expect fail -says {not the body-tied device} -- \
    tclsh $compare -netlist $body_on_vss
case follower_body_on_vss_missing -expect fail -says {no extracted netlist} -- \
    tclsh $logs/body_on_vss.tcl $logs/nokit_absent.spice build/tests/body_on_vss_missing.spice
case follower_body_on_vss_no_port -expect fail -says {has no vss port} -- \
    tclsh $logs/body_on_vss.tcl $logs/garbled_no_vss.spice build/tests/body_on_vss_no_port.spice
case follower_body_on_vss_cut_line -expect fail -says {cannot parse device line} -- \
    tclsh $logs/body_on_vss.tcl $logs/garbled_device.spice build/tests/body_on_vss_cut_line.spice
case follower_body_on_vss_no_device -expect fail -says {no sg13_hv_nmos instance} -- \
    tclsh $logs/body_on_vss.tcl $logs/broken.spice build/tests/body_on_vss_no_device.spice

# just past and just inside the 2 mV tolerance on both sides
case follower_compare_high -expect fail -says {not the body-tied device.*\+2\.001 mV} -- \
    tclsh $compare -cell-log $logs/cell_525_256.out -tied-log $logs/tied_523_255.out -vss-log $logs/vss_927_540.out
case follower_compare_high_inside -says {body on the source.*\+1\.999 mV} -- \
    tclsh $compare -cell-log $logs/cell_525_254.out -tied-log $logs/tied_523_255.out -vss-log $logs/vss_927_540.out
case follower_compare_low -expect fail -says {not the body-tied device.*-2\.001 mV} -- \
    tclsh $compare -cell-log $logs/cell_521_254.out -tied-log $logs/tied_523_255.out -vss-log $logs/vss_927_540.out
case follower_compare_low_inside -says {body on the source.*-1\.999 mV} -- \
    tclsh $compare -cell-log $logs/cell_521_256.out -tied-log $logs/tied_523_255.out -vss-log $logs/vss_927_540.out
case follower_compare_swapped_body -expect fail -says {not the body-tied device} -- \
    tclsh $compare -cell-log $logs/cell_927_540.out -tied-log $logs/tied_523_255.out -vss-log $logs/vss_927_540.out

# the body-at-vss figure must stay 20 mV (ten tolerances) away, above or below
case follower_compare_vss_above_close -expect fail -says {too close.*-19\.999 mV} -- \
    tclsh $compare -cell-log $logs/cell_523_255.out -tied-log $logs/tied_523_255.out -vss-log $logs/vss_543_254.out
case follower_compare_vss_above -says {body on the source.*-20\.001 mV} -- \
    tclsh $compare -cell-log $logs/cell_523_255.out -tied-log $logs/tied_523_255.out -vss-log $logs/vss_543_256.out
case follower_compare_vss_below_close -expect fail -says {too close.*\+19\.999 mV} -- \
    tclsh $compare -cell-log $logs/cell_523_255.out -tied-log $logs/tied_523_255.out -vss-log $logs/vss_503_256.out
case follower_compare_vss_below -says {body on the source.*\+20\.001 mV} -- \
    tclsh $compare -cell-log $logs/cell_523_255.out -tied-log $logs/tied_523_255.out -vss-log $logs/vss_503_254.out

# outputs that must never pass
case follower_compare_missing_log -expect fail -says {no ngspice output} -- \
    tclsh $compare -cell-log $logs/nokit_absent.out -tied-log $logs/tied_523_255.out -vss-log $logs/vss_927_540.out
case follower_compare_missing_vss_log -expect fail -says {no ngspice output} -- \
    tclsh $compare -cell-log $logs/cell_523_255.out -tied-log $logs/tied_523_255.out -vss-log $logs/nokit_absent.out
case follower_compare_empty_log -expect fail -says {found 0} -- \
    tclsh $compare -cell-log $logs/cell_empty.out -tied-log $logs/tied_523_255.out -vss-log $logs/vss_927_540.out
case follower_compare_silent_log -expect fail -says {found 0} -- \
    tclsh $compare -cell-log $logs/cell_silent.out -tied-log $logs/tied_523_255.out -vss-log $logs/vss_927_540.out
case follower_compare_twice -expect fail -says {found 2} -- \
    tclsh $compare -cell-log $logs/cell_twice.out -tied-log $logs/tied_523_255.out -vss-log $logs/vss_927_540.out
case follower_compare_garbled -expect fail -says {not a number} -- \
    tclsh $compare -cell-log $logs/cell_garbled.out -tied-log $logs/tied_523_255.out -vss-log $logs/vss_927_540.out
case follower_compare_nan -expect fail -says {not a number} -- \
    tclsh $compare -cell-log $logs/cell_nan.out -tied-log $logs/tied_523_255.out -vss-log $logs/vss_927_540.out
case follower_compare_negative -expect fail -says {not positive} -- \
    tclsh $compare -cell-log $logs/cell_negative.out -tied-log $logs/tied_523_255.out -vss-log $logs/vss_927_540.out
case follower_compare_ngspice_error -expect fail -says {reported an error} -- \
    tclsh $compare -cell-log $logs/cell_error.out -tied-log $logs/tied_523_255.out -vss-log $logs/vss_927_540.out
case follower_compare_broken_netlist -timeout 120 -expect fail -says {ngspice failed|reported an error} -- \
    tclsh $compare -netlist $logs/broken.spice
case follower_compare_missing_netlist -expect fail -says {no extracted netlist} -- \
    tclsh $compare -netlist $logs/nokit_absent.spice
case follower_compare_bad_tolerance -expect fail -says {tolerance must be} -- \
    tclsh $compare -tolerance 2mV
case follower_compare_two_logs -expect fail -says {give all of} -- \
    tclsh $compare -cell-log $logs/cell_523_255.out -tied-log $logs/tied_523_255.out

# a misspelt generator option is an error, not a default
case follower_iso_misspelt_option -expect fail -timeout 60 -says {follower_iso: unknown option finger} -- \
    env RING_HOST=host {RING_CALL=follower_iso bad_follower finger 8} \
    magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
    tests/cases/rings/drive.tcl
