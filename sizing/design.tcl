# LDO sizes and bias choices read by the sizing script; the reasons are in doc/sizing.md
set design {
    vout 1.2
    vref 1.0
    loads {0 10u 100u 300u 1m 2m 3m 5m 7m 10m}
    supplies {1.4 3.3}

    output_units 42
    output_unit {w 40 l 40}

    divider_groups 6
    divider_tap 5
    divider_unit {w 1 l 20}
    divider_units_per_group 38
    feedforward_cap 0

    pass {segments 8 fingers 16 w 11 l 0.4}
    follower {w 100 l 0.5 ng 10}

    cc 2.0e-12
    cc2 3.0e-12

    tail_min 20e-9
    sense_ratio 250
    tail_per_sense 0.1
    boost_ratio 1.0
    main_mirror 0.15
    second_mirror 0.5
    sink_per_pulldown 25.0

    pair   {type nmos w 40 l 2 ng 4 vds 0.5}
    boost  {type nmos w 40 l 2 ng 4 vds 0.5}
    load   {type pmos w 20 l 2 ng 2 vds 0.6}
    mirror {type nmos w 20 l 2 ng 2 vds 0.6}
    out_n  {type nmos w 4 l 1 ng 1 vds 0.6}
    out_p  {type pmos w 4 l 1 ng 1 vds 0.6}
    second_n {type nmos w 4 l 4 ng 1 vds 0.6}
    second_p {type pmos w 4 l 4 ng 1 vds 0.6}
    second_n_cascode 1
    steer  {type nmos w 4 l 1 ng 1 vds 0.6}
    steer_drop 0.35

    vout1_wiring 20e-15
    gate_wiring 50e-15

    ibias 250e-9
    transient_rest 250e-9
    sense_mirrors 2

    detector {w 10 l 1 ng 1 rest 5e-9}
    transient {delay 20e-9 pulldown 80e-6 pullup 20e-6 couple 0.5e-12 hold 2e-9 rest_vt 0.1 clamp_vt 0.25}
}
