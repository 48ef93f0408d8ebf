# sizing math: polynomial roots and loop margins, figures worked by hand in the driver
set driver tests/cases/sizing/margin_case.tcl

# margins
case sizing_two_pole -says {pm_deg = 51\.90 ugf_hz = 7\.8615e\+05 crossings = 1\n.*dc_gain_db = 60\.00 gain_margin_db = none\npoles_hz = -1000 -1e\+06\n} -- \
    tclsh $driver two_pole
case sizing_three_pole_negative -says {pm_deg = -72\.78 ugf_hz = 1\.5836 crossings = 1\nphase_deg = -252\.78 dc_gain_db = 60\.00 gain_margin_db = -41\.94\n} -- \
    tclsh $driver three_pole_negative
case sizing_rhp_zero -says {pm_deg = 79\.15 ugf_hz = 15\.915 crossings = 1\n.*gain_margin_db = 20\.01\npoles_hz = -0\.1592 -159\.2\nzeros_hz = \+159\.2\nzero_phase_deg = -5\.710} -- \
    tclsh $driver rhp_zero

# loops that must not give a margin
case sizing_positive_feedback -expect fail -says {margin: L\(0\) = -100 is negative, a positive feedback loop} -- \
    tclsh $driver positive_feedback
case sizing_two_crossings -expect fail -says {margin: more than one unity-gain crossing, 3 crossings at 0\.2758, 15\.78, 16\.05 Hz} -- \
    tclsh $driver two_crossings
case sizing_no_crossing -expect fail -says {margin: no unity-gain crossing .*peaks at -6\.02 dB} -- \
    tclsh $driver no_crossing
case sizing_pole_at_origin -expect fail -says {margin: pole at s = 0} -- \
    tclsh $driver pole_at_origin
case sizing_garbled -expect fail -says {margin: denominator coefficient 1 is '2\.2\.1', not a finite number} -- \
    tclsh $driver garbled
case sizing_not_finite -expect fail -says {margin: denominator coefficient 1 is 'Inf', not a finite number} -- \
    tclsh $driver not_finite
case sizing_unknown_case -expect fail -says {usage: .*NAME one of} -- \
    tclsh $driver three_poles

# roots
case sizing_roots_spread -says {root = -1 \+0j\nroot = -1000 \+0j\nroot = -2000000 \+0j\nroot = -1000000000 \+0j\nroot = -30000000000 \+0j\nworst relative error} -- \
    tclsh $driver roots_spread
case sizing_roots_complex -says {root = -1000 \+0j\nroot = -300000 \+953939\.201417j\nroot = -300000 -953939\.201417j\nroot = -100000000 \+0j\n.*conjugate pairs exact} -- \
    tclsh $driver roots_complex
case sizing_roots_degree8 -says {root = -10000 \+99498\.7437107j\nroot = -10000 -99498\.7437107j\nroot = -1000000 \+0j\nroot = 100000000 \+0j\n.*conjugate pairs exact} -- \
    tclsh $driver roots_degree8
