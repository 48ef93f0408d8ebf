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
    load   {type pmos w 20 l 2 ng 20 vds 0.6}
    mirror {type nmos w 20 l 2 ng 20 vds 0.6}
    out_n  {type nmos w 3 l 2 ng 3 vds 0.6}
    out_p  {type pmos w 3 l 2 ng 3 vds 0.6}
    second_n {type nmos w 10 l 2 ng 10 vds 0.6}
    second_p {type pmos w 10 l 2 ng 10 vds 0.6}
    second_n_cascode 1
    steer  {type nmos w 4 l 1 ng 1 vds 0.6}
    steer_drop 0.35

    bias_diode {type nmos w 50 l 4 ng 25}
    bias_copy {type nmos w 4 l 4 ng 2}
    tail_sense {type nmos w 4 l 1 ng 4}
    load_cascode {type pmos w 80 l 2 ng 8}
    turn_cascode {type pmos w 20 l 0.5 ng 2}
    mirror_cascode {type nmos w 80 l 2 ng 8}
    cascode_diode_p {type pmos w 1 l 2 ng 1}
    cascode_diode_n {type nmos w 1 l 2 ng 1}
    cascode_sense {type nmos w 1.5 l 1 ng 1}
    out_p_cascode {type pmos w 12 l 2 ng 1}
    out_n_cascode {type nmos w 12 l 2 ng 1}
    second_cascode {type nmos w 40 l 2 ng 2}
    steer_ref {type pmos w 0.5 l 4 ng 1}
    sense_cascode {type pmos w 80 l 1 ng 8}
    sense_diode {type nmos w 40 l 1 ng 40}
    cc_plate {w 36.46 l 36.46}
    cc2_plate {w 44.67 l 44.67}

    vout1_wiring 20e-15
    gate_wiring 50e-15

    ibias 250e-9
    sense_mirrors 2

    det_n     {type nmos w 40 l 1 ng 1 vds 0.6}
    det_hold  {type pmos w 2 l 2 ng 1 vds 0.6}
    det_clamp {type nmos w 0.3 l 1 ng 1 vds 0.6}
    leg       {type nmos w 2 l 0.45 ng 1 vds 0.6}
    up_n      {type nmos w 20 l 1 ng 1 vds 0.6}
    up_hold   {type nmos w 2 l 2 ng 1 vds 0.6}
    up_clamp  {type pmos w 1 l 4 ng 1 vds 0.6}
    up_unit   {type pmos w 2 l 0.5 ng 1 vds 0.6}
    cmp       {type nmos w 10 l 2 ng 1 vds 0.6}
    down {couple 0.5e-12 rest 4e-6 sink_ratio 1.3 hold 50e-9 gate_leg 6 vout1_leg 2}
    up {couple 0.5e-12 rest 0.6e-6 load_ratio 2 hold 10e-9 switch 4 copy_ratio 512}
    startup {tail 1e-6 ratio 1.35 gain 4 vout1_gain 1 down_gain 8}
    out_wiring 10e-15
    step_limit 40000
}
