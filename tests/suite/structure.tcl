# Structure checks: planted cases first, then the cells built by make
set structure_py [list $::env(PYTHON) checks/structure.py]
set planted build/tests/cases/structure

case structure_cases_written -says {cases written} -- \
    $::env(PYTHON) tests/cases/structure/generate.py $planted

# substrate ring, contact gaps
# The planted ring puts its contacts on a 10.2 um square centre line
# (9.7 um box plus the 0.5 um band), 30 pitches of 0.34 um per side, so
# 4 x 30 = 120 contacts and gaps of 0.34 - 0.16 = 0.18 um.
case structure_ring_good -says {contacts = 120.*worst gap = 0\.180 um} -- \
    {*}$structure_py $planted/ring_sub_good.gds sub_ring --box 0 0 9.7 9.7
case structure_ring_gap_one_pitch -expect fail \
    -says {contact gap 0\.520 um between contacts at \(4\.510, -0\.250\) and \(5\.190, -0\.250\)} -- \
    {*}$structure_py $planted/ring_sub_gap_pitch.gds sub_ring --box 0 0 9.7 9.7
case structure_ring_gap_inside -says {worst gap = 0\.515 um} -- \
    {*}$structure_py $planted/ring_sub_gap_inside.gds sub_ring --box 0 0 9.7 9.7
case structure_ring_gaps_bigger_first \
    -says {worst gap = 0\.500 um between contacts at \(1\.450, -0\.250\) and \(2\.110, -0\.250\)} -- \
    {*}$structure_py $planted/ring_sub_gaps_bigger_first.gds sub_ring --box 0 0 9.7 9.7
case structure_ring_gaps_bigger_last \
    -says {worst gap = 0\.500 um between contacts at \(7\.910, -0\.250\) and \(8\.570, -0\.250\)} -- \
    {*}$structure_py $planted/ring_sub_gaps_bigger_last.gds sub_ring --box 0 0 9.7 9.7
case structure_ring_wide_gaps_bigger_first -expect fail \
    -says {contact gap 0\.860 um between contacts at \(1\.450, -0\.250\) and \(2\.470, -0\.250\)} -- \
    {*}$structure_py $planted/ring_sub_wide_gaps_bigger_first.gds sub_ring --box 0 0 9.7 9.7
case structure_ring_wide_gaps_bigger_last -expect fail \
    -says {contact gap 0\.860 um between contacts at \(7\.910, -0\.250\) and \(8\.930, -0\.250\)} -- \
    {*}$structure_py $planted/ring_sub_wide_gaps_bigger_last.gds sub_ring --box 0 0 9.7 9.7

# substrate ring, openings and enclosure
case structure_ring_metal_open -expect fail -says {Metal1 over the taps is not closed} -- \
    {*}$structure_py $planted/ring_sub_metal_open.gds sub_ring --box 0 0 9.7 9.7
case structure_ring_active_open -expect fail -says {no closed substrate ring around the box} -- \
    {*}$structure_py $planted/ring_sub_active_open.gds sub_ring --box 0 0 9.7 9.7
case structure_ring_psd_open -expect fail -says {no closed substrate ring around the box} -- \
    {*}$structure_py $planted/ring_sub_psd_open.gds sub_ring --box 0 0 9.7 9.7
case structure_ring_nwell_across -expect fail -says {no closed substrate ring around the box} -- \
    {*}$structure_py $planted/ring_sub_nwell_across.gds sub_ring --box 0 0 9.7 9.7
case structure_ring_no_metal -expect fail -says {layer Metal1 \(8/0\) not found} -- \
    {*}$structure_py $planted/ring_sub_no_metal.gds sub_ring --box 0 0 9.7 9.7
case structure_ring_in_instance -says {contacts = 120.*taps on vss.*sub_ring passes} -- \
    {*}$structure_py $planted/ring_sub_in_cell.gds sub_ring --box 5 5 14.7 14.7
case structure_ring_box_past_hole -expect fail -says {no closed substrate ring around the box} -- \
    {*}$structure_py $planted/ring_sub_good.gds sub_ring --box 0 0 9.705 9.7
case structure_ring_nothing_inside -expect fail -says {nothing to enclose} -- \
    {*}$structure_py $planted/ring_sub_good.gds sub_ring
case structure_ring_gate_inside -says {substrate rings = 1 .*sub_ring passes} -- \
    {*}$structure_py $planted/ring_sub_gate_inside.gds sub_ring
case structure_ring_nwell_outside -expect fail \
    -says {no closed substrate ring around 4 gates and 1 NWell shapes} -- \
    {*}$structure_py $planted/ring_sub_nwell_outside.gds sub_ring

# ring ties: only the top cell's labels are ports
case structure_ring_label_in_instance -expect fail -says {no port vss labelled on metal in the top cell} -- \
    {*}$structure_py $planted/ring_sub_label_in_instance.gds sub_ring --box 5 5 14.7 14.7
case structure_ring_other_net -expect fail -says {no port vss labelled.*taps on vdd} -- \
    {*}$structure_py $planted/ring_sub_other_net.gds sub_ring --box 0 0 9.7 9.7
case structure_ring_other_net_asked -says {taps on vdd.*sub_ring passes} -- \
    {*}$structure_py $planted/ring_sub_other_net.gds sub_ring --box 0 0 9.7 9.7 --net vdd
case structure_ring_bare -expect fail -says {no port vss labelled.*taps on no port} -- \
    {*}$structure_py $planted/ring_sub_bare.gds sub_ring --box 0 0 9.7 9.7
case structure_ring_labelled_instance -says {taps on vss\n.*sub_ring passes} -- \
    {*}$structure_py $planted/ring_sub_two_instances.gds sub_ring --box 0 0 9.7 9.7
case structure_ring_unlabelled_instance -expect fail -says {taps are on no port, not on vss} -- \
    {*}$structure_py $planted/ring_sub_two_instances.gds sub_ring --box 20 0 29.7 9.7
case structure_ring_well_floating -expect fail \
    -says {NWell at \(2\.000, 6\.000\)-\(8\.000, 9\.000\) is on a floating net} -- \
    {*}$structure_py $planted/ring_sub_well_floating.gds sub_ring
case structure_ring_nwell_taps_as_sub -expect fail -says {layer pSD \(14/0\) not found} -- \
    {*}$structure_py $planted/ring_nwell_isolate.gds sub_ring --box 0 0 9.7 9.7

# n-well ring
case structure_nwell_isolate -says {hole without nBuLay = 0\.000 um2.*nwell_ring passes} -- \
    {*}$structure_py $planted/ring_nwell_isolate.gds nwell_ring --box 0 0 9.7 9.7 --isolate
case structure_nwell_bulay_corner -expect fail \
    -says {nBuLay misses 1\.000 um2 of the hole at \(8\.700, 8\.700\)-\(9\.700, 9\.700\)} -- \
    {*}$structure_py $planted/ring_nwell_bulay_corner.gds nwell_ring --box 0 0 9.7 9.7 --isolate
case structure_nwell_no_bulay -expect fail -says {layer nBuLay \(32/0\) not found} -- \
    {*}$structure_py $planted/ring_nwell_plain.gds nwell_ring --box 0 0 9.7 9.7 --isolate
case structure_nwell_plain -says {nwell_ring passes} -- \
    {*}$structure_py $planted/ring_nwell_plain.gds nwell_ring --box 0 0 9.7 9.7
case structure_nwell_floating -expect fail -says {taps on no port.*nBuLay at .* is on a floating net} -- \
    {*}$structure_py $planted/ring_nwell_floating.gds nwell_ring --box 0 0 9.7 9.7 --isolate
case structure_nwell_bulay_apart -expect fail \
    -says {nBuLay at \(0\.500, 0\.500\)-\(9\.200, 9\.200\) is on no port, not on the ring's vdd} -- \
    {*}$structure_py $planted/ring_nwell_bulay_apart.gds nwell_ring --box 0 0 9.7 9.7 --isolate
case structure_nwell_gap_one_pitch -expect fail \
    -says {contact gap 0\.520 um between contacts at \(-0\.250, 4\.510\) and \(-0\.250, 5\.190\)} -- \
    {*}$structure_py $planted/ring_nwell_gap_pitch.gds nwell_ring --box 0 0 9.7 9.7 --isolate

# pass array
case structure_comb_good -says {fingers = 8 .*strapped ends = 16 of 16.*pass_array passes} -- \
    {*}$structure_py $planted/comb_good.gds pass_array --segments 2 --fingers 4 --hv
case structure_comb_finger_extra -expect fail -says {9 gates drawn, expected 2 x 4 = 8} -- \
    {*}$structure_py $planted/comb_finger_extra.gds pass_array --segments 2 --fingers 4 --hv
case structure_comb_finger_short -expect fail -says {7 gates drawn, expected 2 x 4 = 8} -- \
    {*}$structure_py $planted/comb_finger_short.gds pass_array --segments 2 --fingers 4 --hv
case structure_comb_count_asked_wrong -expect fail -says {8 gates drawn, expected 2 x 5 = 10} -- \
    {*}$structure_py $planted/comb_good.gds pass_array --segments 2 --fingers 5 --hv
case structure_comb_one_side -expect fail \
    -says {gate 3 at \(1\.800, 1\.000\) is strapped on one side only, its top end} -- \
    {*}$structure_py $planted/comb_one_side.gds pass_array --segments 2 --fingers 4 --hv
case structure_comb_strap_bare -expect fail \
    -says {gate 7 at \(3\.800, 1\.000\) is strapped on one side only.*strapped ends = 12 of 16} -- \
    {*}$structure_py $planted/comb_strap_bare.gds pass_array --segments 2 --fingers 4 --hv
case structure_comb_gate_line_cut -expect fail \
    -says {gate 1 at \(0\.800, 1\.000\) is strapped on one side only, its bottom end.*strapped ends = 12 of 16} -- \
    {*}$structure_py $planted/comb_gate_line_cut.gds pass_array --segments 2 --fingers 4 --hv
case structure_comb_contact_bare -expect fail \
    -says {poly strap at \(0\.600, -0\.900\)-\(4\.000, 0\.000\) carries 1 contact\(s\) not joined} -- \
    {*}$structure_py $planted/comb_contact_bare.gds pass_array --segments 2 --fingers 4 --hv
case structure_comb_strap_one_contact -says {contacts joined to the gate port = 13\n.*pass_array passes} -- \
    {*}$structure_py $planted/comb_strap_one_contact.gds pass_array --segments 2 --fingers 4 --hv
case structure_comb_no_gate_label -expect fail -says {no port gate labelled} -- \
    {*}$structure_py $planted/comb_no_gate_label.gds pass_array --segments 2 --fingers 4 --hv
case structure_comb_gate_label_off_metal -expect fail -says {port gate label at \(-1\.000, 3\.000\) lies on no Metal1} -- \
    {*}$structure_py $planted/comb_gate_label_off_metal.gds pass_array --segments 2 --fingers 4 --hv
case structure_comb_gate_two_pieces -expect fail -says {port gate is labelled on 2 nets} -- \
    {*}$structure_py $planted/comb_gate_two_pieces.gds pass_array --segments 2 --fingers 4 --hv
case structure_comb_no_metal -expect fail -says {lies on no Metal1} -- \
    {*}$structure_py $planted/comb_no_metal.gds pass_array --segments 2 --fingers 4 --hv
case structure_comb_thin_oxide -expect fail -says {gate 8 at \(3\.800, 6\.000\) is not under ThickGateOx} -- \
    {*}$structure_py $planted/comb_thin_oxide.gds pass_array --segments 2 --fingers 4 --hv
case structure_comb_no_oxide -expect fail -says {layer ThickGateOx \(44/0\) not found} -- \
    {*}$structure_py $planted/comb_no_oxide.gds pass_array --segments 2 --fingers 4 --hv
case structure_comb_no_oxide_thin_asked -says {pass_array passes} -- \
    {*}$structure_py $planted/comb_no_oxide.gds pass_array --segments 2 --fingers 4

# follower in its isolated well
case structure_follower_good \
    -says {isolating n-well rings = 1 .*taps on d\n.*substrate rings = 1 .*taps on vss\n.*floating well nets = 0\n.*follower_iso passes} -- \
    {*}$structure_py $planted/follower_good.gds follower_iso
case structure_follower_tub_floating -expect fail \
    -says {isolating n-well ring 1 [^:]*: taps are on no port, not on d.*NWell at .* is on a floating net} -- \
    {*}$structure_py $planted/follower_tub_floating.gds follower_iso
case structure_follower_sub_cut -expect fail -says {substrate ring 1 [^:]*: taps are on no port, not on vss} -- \
    {*}$structure_py $planted/follower_sub_cut.gds follower_iso
case structure_follower_no_sub -expect fail -says {no closed substrate ring} -- \
    {*}$structure_py $planted/follower_no_sub.gds follower_iso
case structure_follower_nwell_open -expect fail -says {no closed isolating n-well ring around 4 gates} -- \
    {*}$structure_py $planted/follower_nwell_open.gds follower_iso
case structure_follower_bulay_partial -expect fail -says {nBuLay misses 38\.800 um2} -- \
    {*}$structure_py $planted/follower_bulay_partial.gds follower_iso
case structure_follower_device_outside -expect fail -says {no closed isolating n-well ring around 8 gates} -- \
    {*}$structure_py $planted/follower_device_outside.gds follower_iso

# common-centroid pair
# The planted pair has rows 0 (1 2 2 1) at y 15 and 1 (2 1 1 2) at y 0,
# 10 um by 2 um gates on a 4 um pitch, so moving one of the four side 1
# units by 20 nm moves its side's centroid by 5 nm, one grid step.
case structure_pair_good \
    -says {row 0 at y = 20\.000 um: dummy 1 2 2 1 dummy\nrow 1 at y = 5\.000 um: dummy 2 1 1 2 dummy\n.*dummies at the left end 1, at the right end 1\n.*units on side 1 = 4 \(expected 4\)\nunits on side 2 = 4 .*dx = 0\.0000 um, dy = 0\.0000 um.*diff_pair passes} -- \
    {*}$structure_py $planted/cells/diff_pair_cc.gds diff_pair --units 4
case structure_pair_small_good -says {row 0 at y = 2\.000 um: dummy 1 2 2 1 dummy\n.*units on side 2 = 2 .*diff_pair passes} -- \
    {*}$structure_py $planted/cells/diff_pair_cc_small.gds diff_pair --units 2
case structure_pair_units_one_more -expect fail -says {side 1 has 4 units on g1, expected 5} -- \
    {*}$structure_py $planted/cells/diff_pair_cc.gds diff_pair --units 5
case structure_pair_units_one_fewer -expect fail -says {side 2 has 4 units on g2, expected 3} -- \
    {*}$structure_py $planted/cells/diff_pair_cc.gds diff_pair --units 3
case structure_pair_side1_extra -expect fail -says {side 1 has 5 units on g1, expected 4} -- \
    {*}$structure_py $planted/pair_side1_extra.gds diff_pair --units 4
case structure_pair_side2_short -expect fail -says {side 2 has 3 units on g2, expected 4} -- \
    {*}$structure_py $planted/pair_side2_short.gds diff_pair --units 4

# centroids one and two grid steps apart, each axis alone and both together
case structure_pair_dx_one_step -says {dx = 0\.0050 um, dy = 0\.0000 um.*diff_pair passes} -- \
    {*}$structure_py $planted/pair_dx_one_step.gds diff_pair --units 4
case structure_pair_dx_two_steps -expect fail -says {lie 0\.0100 um apart in x, more than 0\.005 um} -- \
    {*}$structure_py $planted/pair_dx_two_steps.gds diff_pair --units 4
case structure_pair_dy_one_step -says {dx = 0\.0000 um, dy = 0\.0050 um.*diff_pair passes} -- \
    {*}$structure_py $planted/pair_dy_one_step.gds diff_pair --units 4
case structure_pair_dy_two_steps -expect fail -says {lie 0\.0100 um apart in y, more than 0\.005 um} -- \
    {*}$structure_py $planted/pair_dy_two_steps.gds diff_pair --units 4
case structure_pair_dx_two_dy_one -expect fail \
    -says {dx = 0\.0100 um, dy = 0\.0050 um.*apart in x, more than 0\.005 um\nverdict: diff_pair fails, 1 finding} -- \
    {*}$structure_py $planted/pair_dx_two_dy_one.gds diff_pair --units 4
case structure_pair_dx_one_dy_two -expect fail \
    -says {dx = 0\.0050 um, dy = 0\.0100 um.*apart in y, more than 0\.005 um\nverdict: diff_pair fails, 1 finding} -- \
    {*}$structure_py $planted/pair_dx_one_dy_two.gds diff_pair --units 4

# end dummies
case structure_pair_left_dummy_missing -expect fail \
    -says {row 0 at y = 20\.000 um: no dummy at the left end, it holds a side 1 unit at \(5\.600, 20\.000\).*fails, 1 finding} -- \
    {*}$structure_py $planted/pair_left_dummy_missing.gds diff_pair --units 4
case structure_pair_right_dummy_missing -expect fail \
    -says {row 1 at y = 5\.000 um: no dummy at the right end, it holds a side 2 unit at \(17\.600, 5\.000\).*fails, 1 finding} -- \
    {*}$structure_py $planted/pair_right_dummy_missing.gds diff_pair --units 4
case structure_pair_ends_left_then_right -expect fail \
    -says {row 0 [^\n]*no dummy at the left end.*fail: row 1 [^\n]*no dummy at the right end.*fails, 2 finding} -- \
    {*}$structure_py $planted/pair_ends_left_then_right.gds diff_pair --units 4
case structure_pair_ends_right_then_left -expect fail \
    -says {row 0 [^\n]*no dummy at the right end.*fail: row 1 [^\n]*no dummy at the left end.*fails, 2 finding} -- \
    {*}$structure_py $planted/pair_ends_right_then_left.gds diff_pair --units 4
case structure_pair_dummy_diffusion -expect fail \
    -says {row 0 at y = 20\.000 um: dummy at \(21\.600, 20\.000\) has a diffusion on s, not on vss} -- \
    {*}$structure_py $planted/pair_dummy_diffusion.gds diff_pair --units 4

# gates and ports
case structure_pair_gate_no_port -expect fail \
    -says {row 1 at y = 5\.000 um: dummy 2 \[none\] 1 2 dummy.*gate at \(9\.600, 5\.000\) is on no port, not on g1, g2 or vss} -- \
    {*}$structure_py $planted/pair_gate_no_port.gds diff_pair --units 4
case structure_pair_gate_on_drain -expect fail -says {gate at \(9\.600, 20\.000\) is on d2, not on g1, g2 or vss} -- \
    {*}$structure_py $planted/pair_gate_on_drain.gds diff_pair --units 4
case structure_pair_no_g2_label -expect fail -says {no port g2 labelled on metal} -- \
    {*}$structure_py $planted/pair_no_g2_label.gds diff_pair --units 4
case structure_pair_g1_on_vss -expect fail -says {ports g1 and vss are one net} -- \
    {*}$structure_py $planted/pair_g1_on_vss.gds diff_pair --units 4
case structure_pair_no_side2 -expect fail -says {side 2 has 0 units on g2.*side 2 has no gate area, so no centroid} -- \
    {*}$structure_py $planted/pair_no_side2.gds diff_pair --units 4
case structure_pair_no_poly -expect fail -says {layer GatPoly \(5/0\) not found.*diff_pair cannot run} -- \
    {*}$structure_py $planted/pair_no_poly.gds diff_pair --units 4

# cascoded mirror
# The NMOS cases have the cascode row (row 0) at y 15 over the mirror row,
# the PMOS ones the mirror row (row 0) over the cascodes.
case structure_mirror_n4_good \
    -says {cascode row 0 at y = 20\.000 um: dummy ref out out out out dummy\ncascode row 0 [^\n]*reference units 1, output units 4 \(expected 1 and 4\)\nmirror row 1 at y = 5\.000 um: dummy ref out out out out dummy\n.*dummies at the left end 1, at the right end 1\n.*mirror passes} -- \
    {*}$structure_py $planted/cells/cascode_mirror_n4.gds mirror --ratio 4 --polarity n
# cascode-row dummies inside the cascodes' own well, shorted on its net
case structure_mirror_well_dummies -says {cascode row 0 [^\n]*: dummy ref out out out out dummy\n.*dummies at the left end 1, at the right end 1\n.*mirror passes} -- \
    {*}$structure_py $planted/mirror_n_well_dummies.gds mirror --ratio 4 --polarity n
case structure_mirror_well_dummy_open -expect fail \
    -says {cascode row 0 [^\n]*: no dummy at the left end} -- \
    {*}$structure_py $planted/mirror_n_well_dummy_open.gds mirror --ratio 4 --polarity n
case structure_mirror_n1_good -says {reference units 1, output units 1 .*reference units 1, output units 1 .*mirror passes} -- \
    {*}$structure_py $planted/cells/cascode_mirror_n1.gds mirror --ratio 1 --polarity n
case structure_mirror_p4_good \
    -says {mirror row 0 at y = 20\.000 um: dummy ref out out out out dummy\n.*cascode row 1 at y = 5\.000 um: dummy ref out out out out dummy\n.*mirror passes} -- \
    {*}$structure_py $planted/cells/cascode_mirror_p4.gds mirror --ratio 4 --polarity p
case structure_mirror_p1_good -says {mirror passes} -- \
    {*}$structure_py $planted/cells/cascode_mirror_p1.gds mirror --ratio 1 --polarity p
case structure_mirror_ratio_one_more -expect fail -says {4 output units, expected 5} -- \
    {*}$structure_py $planted/cells/cascode_mirror_n4.gds mirror --ratio 5 --polarity n
case structure_mirror_ratio_one_fewer -expect fail -says {4 output units, expected 3} -- \
    {*}$structure_py $planted/cells/cascode_mirror_n4.gds mirror --ratio 3 --polarity n
case structure_mirror_n1_as_ratio_two -expect fail -says {1 output units, expected 2} -- \
    {*}$structure_py $planted/cells/cascode_mirror_n1.gds mirror --ratio 2 --polarity n
case structure_mirror_out_extra_mirror_row -expect fail \
    -says {mirror row 1 at y = 5\.000 um: 5 output units, expected 4\n.*fails, 1 finding} -- \
    {*}$structure_py $planted/mirror_n_out_extra_mirror.gds mirror --ratio 4 --polarity n
case structure_mirror_out_extra_cascode_row -expect fail \
    -says {cascode row 0 at y = 20\.000 um: 5 output units, expected 4\n.*fails, 1 finding} -- \
    {*}$structure_py $planted/mirror_n_out_extra_cascode.gds mirror --ratio 4 --polarity n
case structure_mirror_p_out_extra -expect fail -says {cascode row 1 at y = 5\.000 um: 5 output units, expected 4} -- \
    {*}$structure_py $planted/mirror_p_out_extra.gds mirror --ratio 4 --polarity p
case structure_mirror_two_references -expect fail -says {mirror row 1 [^\n]*: 2 reference units, expected 1} -- \
    {*}$structure_py $planted/mirror_n_two_references.gds mirror --ratio 4 --polarity n

# mirror end dummies
case structure_mirror_left_dummy_missing -expect fail \
    -says {mirror row 1 at y = 5\.000 um: no dummy at the left end, it holds the reference unit at \(5\.600, 5\.000\).*fails, 1 finding} -- \
    {*}$structure_py $planted/mirror_n_left_dummy_missing.gds mirror --ratio 4 --polarity n
case structure_mirror_right_dummy_missing -expect fail \
    -says {cascode row 0 at y = 20\.000 um: no dummy at the right end, it holds an output unit at \(21\.100, 20\.000\).*fails, 1 finding} -- \
    {*}$structure_py $planted/mirror_n_right_dummy_missing.gds mirror --ratio 4 --polarity n
case structure_mirror_ends_left_then_right -expect fail \
    -says {cascode row 0 [^\n]*no dummy at the right end[^\n]*\n.*fail: mirror row 1 [^\n]*no dummy at the left end.*fails, 2 finding} -- \
    {*}$structure_py $planted/mirror_n_ends_left_then_right.gds mirror --ratio 4 --polarity n
case structure_mirror_ends_right_then_left -expect fail \
    -says {cascode row 0 [^\n]*no dummy at the left end[^\n]*\n.*fail: mirror row 1 [^\n]*no dummy at the right end.*fails, 2 finding} -- \
    {*}$structure_py $planted/mirror_n_ends_right_then_left.gds mirror --ratio 4 --polarity n
case structure_mirror_p_right_dummy_missing -expect fail \
    -says {mirror row 0 at y = 20\.000 um: no dummy at the right end, it holds an output unit} -- \
    {*}$structure_py $planted/mirror_p_right_dummy_missing.gds mirror --ratio 4 --polarity p

# mirror branches, rows and ports
case structure_mirror_drain_open -expect fail \
    -says {mirror row 1 [^\n]*: mirror unit at \(13\.600, 5\.000\) drains into no cascode} -- \
    {*}$structure_py $planted/mirror_n_drain_open.gds mirror --ratio 4 --polarity n
case structure_mirror_cascode_astray -expect fail \
    -says {cascode unit at \(17\.100, 20\.000\) has no diffusion on iin or iout} -- \
    {*}$structure_py $planted/mirror_n_cascode_astray.gds mirror --ratio 4 --polarity n
case structure_mirror_cascode_across -expect fail \
    -says {cascode unit at \(13\.100, 20\.000\) has its diffusions on both iin and iout} -- \
    {*}$structure_py $planted/mirror_n_cascode_across.gds mirror --ratio 4 --polarity n
case structure_mirror_unit_shorted -expect fail -says {mirror unit at \(5\.600, 5\.000\) has both diffusions on vss} -- \
    {*}$structure_py $planted/mirror_n_mirror_shorted.gds mirror --ratio 4 --polarity n
case structure_mirror_branches_joined -expect fail -says {mirror unit at \(5\.600, 5\.000\) drains into both branches} -- \
    {*}$structure_py $planted/mirror_n_branches_joined.gds mirror --ratio 4 --polarity n
case structure_mirror_cascode_gate_below -expect fail \
    -says {mirror row 1 [^\n]*: gate at \(21\.600, 5\.000\) is on vcas, not on iin or vss} -- \
    {*}$structure_py $planted/mirror_n_cascode_gate_below.gds mirror --ratio 4 --polarity n
case structure_mirror_one_row -expect fail \
    -says {0 cascode rows, expected 1\nfail: 1 row\(s\), expected a mirror and a cascode row} -- \
    {*}$structure_py $planted/mirror_n_one_row.gds mirror --ratio 4 --polarity n
case structure_mirror_dummy_row -expect fail \
    -says {row 0 at y = 35\.000 um holds 0 gate\(s\) on iin and 0 on vcas.*3 row\(s\), expected} -- \
    {*}$structure_py $planted/mirror_n_dummy_row.gds mirror --ratio 4 --polarity n
case structure_mirror_no_vcas_label -expect fail -says {no port vcas labelled on metal} -- \
    {*}$structure_py $planted/mirror_n_no_vcas_label.gds mirror --ratio 4 --polarity n
case structure_mirror_p_checked_as_n -expect fail -says {no port vss labelled on metal} -- \
    {*}$structure_py $planted/cells/cascode_mirror_p4.gds mirror --ratio 4 --polarity n
case structure_mirror_n_checked_as_p -expect fail -says {no port vdd labelled on metal} -- \
    {*}$structure_py $planted/cells/cascode_mirror_n4.gds mirror --ratio 4 --polarity p
case structure_mirror_polarity_unknown -expect fail -says {invalid choice: 'x'} -- \
    {*}$structure_py $planted/cells/cascode_mirror_n4.gds mirror --ratio 4 --polarity x

# unreadable inputs
case structure_missing_pass_array -expect fail -says {no such file} -- \
    {*}$structure_py $planted/missing.gds pass_array --segments 2 --fingers 4
case structure_missing_sub_ring -expect fail -says {no such file} -- \
    {*}$structure_py $planted/missing.gds sub_ring --box 0 0 9.7 9.7
case structure_missing_nwell_ring -expect fail -says {no such file} -- \
    {*}$structure_py $planted/missing.gds nwell_ring --box 0 0 9.7 9.7 --isolate
case structure_missing_follower -expect fail -says {no such file} -- \
    {*}$structure_py $planted/missing.gds follower_iso
case structure_text_file -expect fail -says {cannot read .*unknown format} -- \
    {*}$structure_py $planted/text_file.gds sub_ring --box 0 0 9.7 9.7
case structure_truncated -expect fail -says {cannot read .*end-of-file} -- \
    {*}$structure_py $planted/truncated.gds sub_ring --box 0 0 9.7 9.7
case structure_no_top_cell -expect fail -says {holds no top cell} -- \
    {*}$structure_py $planted/no_cell.gds pass_array --segments 2 --fingers 4
case structure_two_top_cells -expect fail -says {holds 2 top cells} -- \
    {*}$structure_py $planted/two_tops.gds sub_ring --box 0 0 9.7 9.7
case structure_missing_diff_pair -expect fail -says {no such file.*verdict: diff_pair cannot run} -- \
    {*}$structure_py $planted/missing.gds diff_pair --units 4
case structure_missing_mirror -expect fail -says {no such file.*verdict: mirror cannot run} -- \
    {*}$structure_py $planted/missing.gds mirror --ratio 4 --polarity n
case structure_text_file_diff_pair -expect fail -says {cannot read .*unknown format.*verdict: diff_pair cannot run} -- \
    {*}$structure_py $planted/text_file.gds diff_pair --units 4
case structure_text_file_mirror -expect fail -says {cannot read .*unknown format.*verdict: mirror cannot run} -- \
    {*}$structure_py $planted/text_file.gds mirror --ratio 4 --polarity p
case structure_truncated_diff_pair -expect fail -says {cannot read .*end-of-file.*verdict: diff_pair cannot run} -- \
    {*}$structure_py $planted/truncated.gds diff_pair --units 4
case structure_truncated_mirror -expect fail -says {cannot read .*end-of-file.*verdict: mirror cannot run} -- \
    {*}$structure_py $planted/truncated.gds mirror --ratio 4 --polarity n
case structure_unknown_check -expect fail -says {invalid choice} -- \
    {*}$structure_py $planted/ring_sub_good.gds ring_count

# run over a cell list
# The matched stand-ins in cells/ carry no tap rings, and the run asks for rings on the matched
# cells, so exactly those six fail while the eight others pass. The descriptions cannot draw MIM
# or PolyRes, so the capacitor arrays and ladders stand in as copies of the built GDS.
case structure_run_planted_copies -- \
    cp build/gds/cmim_array.gds build/gds/cmim_array_small.gds build/gds/rppd_ladder.gds \
    build/gds/rppd_ladder_small.gds $planted/cells
case structure_run_planted -expect fail \
    -says {diff_pair_cc: no closed substrate ring around every gate.*cascode_mirror_n4: no closed isolating n-well ring around the cascode row.*rppd_ladder_small: passes\nverdict: structure fails, 14 cell\(s\) checked, failed: diff_pair_cc, diff_pair_cc_small, cascode_mirror_n1, cascode_mirror_n4, cascode_mirror_p1, cascode_mirror_p4\n} -- \
    tclsh checks/run_structure.tcl --gds $planted/cells
case structure_run_ring_deleted -expect fail -says {follower_iso: no closed substrate ring} -- \
    tclsh checks/run_structure.tcl --cells tests/cases/structure/fault_cells.tcl --gds $planted/fault
case structure_run_gds_missing -expect fail -says {pass_array: \S+/nowhere/pass_array.gds is missing} -- \
    tclsh checks/run_structure.tcl --gds $planted/nowhere
case structure_run_no_cell_list -expect fail -says {cannot read the cell list} -- \
    tclsh checks/run_structure.tcl --cells $planted/no_cells.tcl
case structure_run_unchecked_cell -expect fail -says {unchecked_block: no structure check for unchecked_block} -- \
    tclsh checks/run_structure.tcl --cells tests/cases/structure/unchecked_cells.tcl --gds $planted/cells
case structure_run_pair_no_units -expect fail -says {diff_pair_cc: cannot check, no units in the cell list} -- \
    tclsh checks/run_structure.tcl --cells $planted/list_pair_no_units.tcl --gds $planted/cells
case structure_run_mirror_no_ratio -expect fail -says {cascode_mirror_n4: cannot check, no ratio in the cell list} -- \
    tclsh checks/run_structure.tcl --cells $planted/list_mirror_no_ratio.tcl --gds $planted/cells
case structure_run_mirror_no_polarity -expect fail \
    -says {cascode_mirror_n4: cannot check, no polarity in the cell list} -- \
    tclsh checks/run_structure.tcl --cells $planted/list_mirror_no_polarity.tcl --gds $planted/cells
case structure_run_unknown_option -expect fail -says {unknown option} -- \
    tclsh checks/run_structure.tcl --cell layout/cells.tcl

# cells built by make
case structure_cells -says {verdict: structure passes, 14 cell} -- \
    tclsh checks/run_structure.tcl
# Hand count on guard_ring_sub (box 0 0 20 20): the contact centre line is
# the box plus the 0.5 um band, 20.5 um, rounded up to whole 0.34 um
# pitches, 61 x 0.34 = 20.74 um a side. One contact per pitch round the
# four sides gives 4 x 61 = 244 contacts and gaps of 0.34 - 0.16 = 0.18 um.
case structure_hand_count_sub_ring -says {contacts = 244\n.*worst gap = 0\.180 um} -- \
    {*}$structure_py build/gds/guard_ring_sub.gds sub_ring --box 0 0 20 20
# Hand count on diff_pair_cc: columns 3.48 um apart (2.68 um of active and a 0.8 um gap), each
# gate 1.34 um into its active, rows with their active at 0 to 10 um and -15.1 to -5.1 um. Side 1
# holds columns 1 and 4 of the top row and 2 and 3 of the bottom row, side 2 the others, so both
# centroids are x = 1.34 + 3.48 * (1 + 4 + 2 + 3) / 4 = 10.04 um, y = (5 + 5 - 10.1 - 10.1) / 4 = -2.55 um.
case structure_diff_pair_cc_figures \
    -says {: dummy 1 2 2 1 dummy\n[^\n]*: dummy 2 1 1 2 dummy\n.*side 1 centroid = \(10\.0400, -2\.5500\) um\nside 2 centroid = \(10\.0400, -2\.5500\) um\n.*dx = 0\.0000 um, dy = 0\.0000 um} -- \
    {*}$structure_py build/gds/diff_pair_cc.gds diff_pair --units 4
case structure_cascode_mirror_n4_figures \
    -says {reference units 1, output units 4 .*reference units 1, output units 4 .*mirror passes} -- \
    {*}$structure_py build/gds/cascode_mirror_n4.gds mirror --ratio 4 --polarity n
case structure_cascode_mirror_p4_figures \
    -says {reference units 1, output units 4 .*reference units 1, output units 4 .*mirror passes} -- \
    {*}$structure_py build/gds/cascode_mirror_p4.gds mirror --ratio 4 --polarity p
case structure_pass_array_figures -says {fingers = 128 .*strapped ends = 256 of 256} -- \
    {*}$structure_py build/gds/pass_array.gds pass_array --segments 8 --fingers 16 --hv

# built cells with their ties cut in a copy
set cut [list $::env(PYTHON) tests/cases/structure/cut.py]
set real $planted/real
file mkdir $real
case structure_cut_follower_via1 -says {erased 9 shape} -- \
    {*}$cut build/gds/follower_iso.gds $real/follower_iso_no_via1.gds Via1@6.9,-4.1,7.4,-0.4
case structure_follower_iso_via1_deleted -expect fail \
    -says {taps are on no port, not on d.*floating well nets = 2} -- \
    {*}$structure_py $real/follower_iso_no_via1.gds follower_iso
case structure_cut_pass_bottom_line -says {erased} -- \
    {*}$cut build/gds/pass_array.gds $real/pass_array_bottom_line.gds Metal1@1.0,-5.915,123.3,-5.615
case structure_pass_array_bottom_line_removed -expect fail \
    -says {its bottom end reaches no contact.*strapped ends = 128 of 256} -- \
    {*}$structure_py $real/pass_array_bottom_line.gds pass_array --segments 8 --fingers 16 --hv
case structure_cut_pass_metals -says {Metal2: erased} -- \
    {*}$cut build/gds/pass_array.gds $real/pass_array_no_metal.gds Metal1 Via1 Metal2
case structure_pass_array_metals_removed -expect fail -says {port gate label at .* lies on no Metal1} -- \
    {*}$structure_py $real/pass_array_no_metal.gds pass_array --segments 8 --fingers 16 --hv
# matched cells with their rings' contacts removed all round (windows over each ring's sides)
case structure_cut_mirror_n4_isolating_ring -says {erased} -- \
    {*}$cut build/gds/cascode_mirror_n4.gds $real/mirror_n4_isolation_open.gds \
    Cont@-4.84,-7.475,-3.84,25.145 Cont@41.4,-7.475,42.4,25.145 \
    Cont@-4.84,24.145,42.4,25.145 Cont@-4.84,-7.475,42.4,-6.475
case structure_mirror_n4_isolating_ring_open -expect fail \
    -says {isolating n-well ring 1 [^\n]*taps are on no port, not on vdd.*is on a floating net} -- \
    {*}$structure_py $real/mirror_n4_isolation_open.gds mirror --ratio 4 --polarity n --rings
case structure_mirror_n4_isolating_ring_open_unasked -- \
    {*}$structure_py $real/mirror_n4_isolation_open.gds mirror --ratio 4 --polarity n
case structure_cut_mirror_p4_cascode_well -says {erased} -- \
    {*}$cut build/gds/cascode_mirror_p4.gds $real/mirror_p4_well_open.gds \
    Cont@-3.31,-5.775,-2.31,23.445 Cont@39.87,-5.775,40.87,23.445 \
    Cont@-3.31,22.445,40.87,23.445 Cont@-3.31,-5.775,40.87,-4.775
case structure_mirror_p4_cascode_well_open -expect fail -says {NWell at [^\n]* is on a floating net} -- \
    {*}$structure_py $real/mirror_p4_well_open.gds mirror --ratio 4 --polarity p --rings
case structure_cut_mirror_p4_substrate_ring -says {erased} -- \
    {*}$cut build/gds/cascode_mirror_p4.gds $real/mirror_p4_substrate_open.gds \
    Cont@-4.96,-28.52,-4.16,25.08 Cont@41.72,-28.52,42.52,25.08 \
    Cont@-4.96,24.28,42.52,25.08 Cont@-4.96,-28.52,42.52,-27.72
case structure_mirror_p4_substrate_ring_open -expect fail \
    -says {substrate ring 1 [^\n]*taps are on no port, not on vss} -- \
    {*}$structure_py $real/mirror_p4_substrate_open.gds mirror --ratio 4 --polarity p --rings
case structure_cut_pair_substrate_ring -says {erased} -- \
    {*}$cut build/gds/diff_pair_cc.gds $real/pair_substrate_open.gds \
    Cont@-3.67,-18.98,-2.87,13.88 Cont@22.95,-18.98,23.75,13.88 \
    Cont@-3.67,13.08,23.75,13.88 Cont@-3.67,-18.98,23.75,-18.18
case structure_pair_substrate_ring_open -expect fail \
    -says {substrate ring 1 [^\n]*taps are on no port, not on vss} -- \
    {*}$structure_py $real/pair_substrate_open.gds diff_pair --units 4 --rings
case structure_cut_nothing_there -expect fail -says {nothing to erase} -- \
    {*}$cut build/gds/pass_array.gds $real/unused.gds Via1@500,500,501,501
case structure_cut_unknown_layer -expect fail -says {unknown layer Metal9} -- \
    {*}$cut build/gds/pass_array.gds $real/unused.gds Metal9

# a missing corner contact leaves one pitch along the ring
case structure_ring_corner_contact_missing -expect fail -says {contact gap 0\.520 um} -- \
    {*}$structure_py $planted/ring_sub_corner_drop.gds sub_ring --box 0 0 9.7 9.7

# capacitor array, built cells
# Hand count on cmim_array_small: 2 x 2 units of 10 um on a 12.2 um pitch (the 10 um MIM, a
# 0.6 um Metal5 rim on each side and the 1 um gap), centred at (0, 0), (12.2, 0), (0, 12.2) and
# (12.2, 12.2). That is 4 x 10 x 10 = 400 um2 of MIM, all four top plates on top and all four
# bottom plates on bot.
case structure_cmim_array_small \
    -says {units = 4 \(expected 2 x 2 = 4\)\nunit grid = 2 rows x 2 columns\nunit size = 10\.000 x 10\.000 um \(expected 10\.000 um square\)\nMIM area = 400\.000 um2\nunits with the top plate on top = 4 of 4\nunits with the bottom plate on bot = 4 of 4\nverdict: cmim_array passes} -- \
    {*}$structure_py build/gds/cmim_array_small.gds cmim_array --rows 2 --columns 2 --size 10
# 6 x 7 = 42 units of 40 um, 42 x 1600 = 67200 um2
case structure_cmim_array \
    -says {units = 42 .*unit grid = 6 rows x 7 columns\nunit size = 40\.000 x 40\.000 um .*MIM area = 67200\.000 um2\n.*top = 42 of 42\n.*bot = 42 of 42\nverdict: cmim_array passes} -- \
    {*}$structure_py build/gds/cmim_array.gds cmim_array --rows 6 --columns 7 --size 40

# capacitor array, asked wrong
case structure_cmim_count_one_more -expect fail -says {4 MIM units drawn, expected 1 x 5 = 5} -- \
    {*}$structure_py build/gds/cmim_array_small.gds cmim_array --rows 1 --columns 5 --size 10
case structure_cmim_count_one_fewer -expect fail -says {4 MIM units drawn, expected 1 x 3 = 3} -- \
    {*}$structure_py build/gds/cmim_array_small.gds cmim_array --rows 1 --columns 3 --size 10
case structure_cmim_grid_asked_wrong -expect fail \
    -says {units = 4 \(expected 4 x 1 = 4\)\n.*units stand in 2 rows, expected 4\nfail: units stand in 2 columns, expected 1\n.*fails, 2 finding} -- \
    {*}$structure_py build/gds/cmim_array_small.gds cmim_array --rows 4 --columns 1 --size 10
case structure_cmim_size_asked_bigger -expect fail \
    -says {4 unit\(s\) of 10\.000 x 10\.000 um, unit_0_0 at \(0\.000, 0\.000\), .* expected 10\.005 um square} -- \
    {*}$structure_py build/gds/cmim_array_small.gds cmim_array --rows 2 --columns 2 --size 10.005
case structure_cmim_size_asked_smaller -expect fail -says {4 unit\(s\) of 10\.000 x 10\.000 um, .* expected 9\.995 um square} -- \
    {*}$structure_py build/gds/cmim_array_small.gds cmim_array --rows 2 --columns 2 --size 9.995
case structure_cmim_size_asked_off_grid -says {cmim_array passes} -- \
    {*}$structure_py build/gds/cmim_array_small.gds cmim_array --rows 2 --columns 2 --size 10.002

# capacitor array, planted faults on copies of cmim_array_small
# unit_1_1 joins its neighbours through the straps at y 12.2 (x 4.8 to 7.4 between the top plates,
# 5.6 to 6.6 between the bottom plates) and at x 12.2 in the same spans of y.
case structure_cut_cmim_top_straps -says {erased 1 shape.*erased 1 shape} -- \
    {*}$cut build/gds/cmim_array_small.gds $real/cmim_top_straps.gds \
    TopMetal1@5,10.9,7.2,13.5 TopMetal1@10.9,5,13.5,7.2
case structure_cmim_unit_top_floating -expect fail \
    -says {fail: unit_1_1 at \(12\.200, 12\.200\): top plate floats, it is on no port\nunits with the top plate on top = 3 of 4\nunits with the bottom plate on bot = 4 of 4\nverdict: cmim_array fails, 1 finding} -- \
    {*}$structure_py $real/cmim_top_straps.gds cmim_array --rows 2 --columns 2 --size 10
case structure_cut_cmim_bottom_straps -says {erased 1 shape.*erased 1 shape} -- \
    {*}$cut build/gds/cmim_array_small.gds $real/cmim_bottom_straps.gds \
    Metal5@5.7,10.9,6.5,13.5 Metal5@10.9,5.7,13.5,6.5
case structure_cmim_unit_bottom_floating -expect fail \
    -says {fail: unit_1_1 at \(12\.200, 12\.200\): bottom plate floats.*bot = 3 of 4\nverdict: cmim_array fails, 1 finding} -- \
    {*}$structure_py $real/cmim_bottom_straps.gds cmim_array --rows 2 --columns 2 --size 10
# TopMetal1 over the MIM is no contact, only Vmim is
case structure_cut_cmim_vmim -says {erased 49 shape} -- \
    {*}$cut build/gds/cmim_array_small.gds $real/cmim_no_vmim.gds Vmim@7.2,7.2,17.2,17.2
case structure_cmim_unit_without_vmim -expect fail \
    -says {fail: unit_1_1 at \(12\.200, 12\.200\): top plate floats.*fails, 1 finding} -- \
    {*}$structure_py $real/cmim_no_vmim.gds cmim_array --rows 2 --columns 2 --size 10
case structure_cut_cmim_unit_shorted -says {TopVia1\+12,12,12\.5,12\.5: drawn} -- \
    {*}$cut build/gds/cmim_array_small.gds $real/cmim_unit_shorted.gds \
    TopMetal1@5,10.9,7.2,13.5 TopMetal1@10.9,5,13.5,7.2 TopVia1+12,12,12.5,12.5
case structure_cmim_unit_shorted -expect fail \
    -says {fail: unit_1_1 at \(12\.200, 12\.200\) is shorted, both plates on bot\n.*fails, 1 finding} -- \
    {*}$structure_py $real/cmim_unit_shorted.gds cmim_array --rows 2 --columns 2 --size 10
case structure_cut_cmim_ports_shorted -says {drawn} -- \
    {*}$cut build/gds/cmim_array_small.gds $real/cmim_ports_shorted.gds TopVia1+12,12,12.5,12.5
case structure_cmim_ports_shorted -expect fail -says {ports top and bot are one net} -- \
    {*}$structure_py $real/cmim_ports_shorted.gds cmim_array --rows 2 --columns 2 --size 10
# unit_1_1 one grid step smaller and one larger, cut or grown at its right and top edges
case structure_cut_cmim_unit_smaller -says {erased 1 shape.*erased 1 shape} -- \
    {*}$cut build/gds/cmim_array_small.gds $real/cmim_unit_smaller.gds \
    MIM@17.195,7,17.3,17.3 MIM@7,17.195,17.3,17.3
case structure_cmim_unit_smaller -expect fail \
    -says {unit sizes = 3 of 10\.000 x 10\.000 um, 1 of 9\.995 x 9\.995 um .*fail: 1 unit\(s\) of 9\.995 x 9\.995 um, unit_1_1 at .*MIM area = 399\.900 um2.*fails, 1 finding} -- \
    {*}$structure_py $real/cmim_unit_smaller.gds cmim_array --rows 2 --columns 2 --size 10
case structure_cut_cmim_unit_larger -says {drawn.*drawn} -- \
    {*}$cut build/gds/cmim_array_small.gds $real/cmim_unit_larger.gds \
    MIM+17.2,7.2,17.205,17.205 MIM+7.2,17.2,17.205,17.205
case structure_cmim_unit_larger -expect fail \
    -says {unit sizes = 3 of 10\.000 x 10\.000 um, 1 of 10\.005 x 10\.005 um .*fail: 1 unit\(s\) of 10\.005 x 10\.005 um, unit_1_1 at .*fails, 1 finding} -- \
    {*}$structure_py $real/cmim_unit_larger.gds cmim_array --rows 2 --columns 2 --size 10

# unit_1_1 keeps the left TopMetal1 strap, cut off unit_1_0 and tied through TopVia1 to the
# Metal5 strap of unit_1_0, which is cut off unit_1_1; its other straps are cut
case structure_cut_cmim_top_on_bot -says {drawn} -- \
    {*}$cut build/gds/cmim_array_small.gds $real/cmim_top_on_bot.gds \
    TopMetal1@4.85,10.9,5.1,13.5 Metal5@6.45,10.9,6.55,13.5 TopVia1+5.7,11.5,6.2,12.9 \
    TopMetal1@10.9,5,13.5,7.2 Metal5@10.9,5.7,13.5,6.5
case structure_cmim_unit_top_on_bot -expect fail \
    -says {fail: unit_1_1 at \(12\.200, 12\.200\): top plate is on bot, not on top\nfail: unit_1_1 at \(12\.200, 12\.200\): bottom plate floats.*fails, 2 finding} -- \
    {*}$structure_py $real/cmim_top_on_bot.gds cmim_array --rows 2 --columns 2 --size 10
case structure_cut_cmim_no_metal5 -says {erased 3 shape} -- \
    {*}$cut build/gds/cmim_array_small.gds $real/cmim_no_metal5.gds Metal5@6.6,6.6,17.8,17.8
case structure_cmim_unit_without_metal5 -expect fail \
    -says {fail: unit_1_1 at \(12\.200, 12\.200\): no Metal5 under the MIM, so no bottom plate\n.*fails, 1 finding} -- \
    {*}$structure_py $real/cmim_no_metal5.gds cmim_array --rows 2 --columns 2 --size 10
case structure_cut_cmim_unit_notched -says {drawn} -- \
    {*}$cut build/gds/cmim_array_small.gds $real/cmim_unit_notched.gds MIM+17.2,12,17.4,12.4
case structure_cmim_unit_not_rectangle -expect fail \
    -says {fail: unit_1_1 at \(7\.200, 7\.200\)-\(17\.400, 17\.200\): MIM is not a rectangle\n.*1 unit\(s\) of 10\.200 x 10\.000 um} -- \
    {*}$structure_py $real/cmim_unit_notched.gds cmim_array --rows 2 --columns 2 --size 10

# ladder, built cells
# Hand count on rppd_ladder_small: 2 rows of 6 units with a dummy at each end, 8 units a row on a
# 2 um pitch (W 1 um and a 1 um gap) from x 0 to 14, rows 6.86 um apart (the 4.86 um unit with
# its heads and a 2 um gap). Row 0 at y 0 holds units 1 to 6 at x 2 to 12, row 1 at y 6.86 holds
# units 7 to 12 back from x 12 to 2. The tap after unit 10 is in row 1, on the Metal1 link
# between unit 10 at x 6 and unit 11 at x 4 at their bottom heads, (5, 4.58).
case structure_rppd_ladder_small \
    -says {unit size = W 1\.000 um, L 4\.000 um \(expected W 1\.000 um, L 4\.000 um\)\nunits in the chain from vss to top = 12 \(expected 12\)\nrows = 2 \(expected 2\)\nrow 0 at y = 0\.000 um: units 1 to 6, dummies at the left end 1, at the right end 1\nrow 1 at y = 6\.860 um: units 7 to 12, dummies at the left end 1, at the right end 1\ntap position = after unit 10 \(expected after unit 10\)\nverdict: rppd_ladder passes} -- \
    {*}$structure_py build/gds/rppd_ladder_small.gds rppd_ladder --units 12 --rows 2 --w 1 --l 4 --taps 10
# 228 / 6 = 38 units a row, so unit 190 = 5 x 38 ends row 4 and the tap is on the Metal2 strap
# up to row 5
case structure_rppd_ladder \
    -says {W 1\.000 um, L 20\.000 um .*= 228 \(expected 228\)\nrows = 6 .*row 4 at y = 91\.440 um: units 153 to 190, dummies at the left end 1, at the right end 1\nrow 5 at y = 114\.300 um: units 191 to 228, .*tap position = after unit 190 .*rppd_ladder passes} -- \
    {*}$structure_py build/gds/rppd_ladder.gds rppd_ladder --units 228 --rows 6 --w 1 --l 20 --taps 190

# ladder's substrate ring: the band of rppd_ladder_small spans (-2.26, -3.96)-(16.26, 10.82),
# so its centre line is 18.02 um by 14.28 um, 53 and 42 pitches of 0.34 um, and one contact per
# pitch round it gives 2 x (53 + 42) = 190 contacts
case structure_rppd_ladder_small_rings \
    -says {tap position = after unit 10 .*substrate rings = 1 .*contacts = 190\n.*worst gap = 0\.180 um.*taps on vss\nverdict: rppd_ladder passes} -- \
    {*}$structure_py build/gds/rppd_ladder_small.gds rppd_ladder --units 12 --rows 2 --w 1 --l 4 --taps 10 --rings
case structure_cut_ladder_ring -says {Activ@6\.0,-4\.0,7\.0,-3\.4: erased 1 shape} -- \
    {*}$cut build/gds/rppd_ladder_small.gds $real/rppd_ring_open.gds Activ@6.0,-4.0,7.0,-3.4
case structure_rppd_ring_open -expect fail \
    -says {no closed substrate ring around every unit, the taps form no closed ring} -- \
    {*}$structure_py $real/rppd_ring_open.gds rppd_ladder --units 12 --rows 2 --w 1 --l 4 --taps 10 --rings
case structure_rppd_ring_open_not_asked -says {verdict: rppd_ladder passes} -- \
    {*}$structure_py $real/rppd_ring_open.gds rppd_ladder --units 12 --rows 2 --w 1 --l 4 --taps 10

# ladder, asked wrong
case structure_rppd_units_one_more -expect fail -says {12 units in the chain from vss to top, expected 13} -- \
    {*}$structure_py build/gds/rppd_ladder_small.gds rppd_ladder --units 13 --rows 2 --w 1 --l 4 --taps 10
case structure_rppd_units_one_fewer -expect fail -says {12 units in the chain from vss to top, expected 11} -- \
    {*}$structure_py build/gds/rppd_ladder_small.gds rppd_ladder --units 11 --rows 2 --w 1 --l 4 --taps 10
case structure_rppd_rows_asked_wrong -expect fail -says {units stand in 2 rows, expected 3\n.*fails, 1 finding} -- \
    {*}$structure_py build/gds/rppd_ladder_small.gds rppd_ladder --units 12 --rows 3 --w 1 --l 4 --taps 10
case structure_rppd_w_asked_wrong -expect fail \
    -says {16 unit\(s\) of W 1\.000 um, L 4\.000 um at \(0\.000, 0\.000\), .* and 13 more, expected W 1\.005 um, L 4\.000 um} -- \
    {*}$structure_py build/gds/rppd_ladder_small.gds rppd_ladder --units 12 --rows 2 --w 1.005 --l 4 --taps 10
case structure_rppd_l_asked_wrong -expect fail -says {16 unit\(s\) of W 1\.000 um, L 4\.000 um .*expected W 1\.000 um, L 3\.995 um} -- \
    {*}$structure_py build/gds/rppd_ladder_small.gds rppd_ladder --units 12 --rows 2 --w 1 --l 3.995 --taps 10
case structure_rppd_l_asked_off_grid -says {rppd_ladder passes} -- \
    {*}$structure_py build/gds/rppd_ladder_small.gds rppd_ladder --units 12 --rows 2 --w 1 --l 4.002 --taps 10
case structure_rppd_tap_asked_lower -expect fail -says {tap sits after unit 10, asked 9\n.*fails, 1 finding} -- \
    {*}$structure_py build/gds/rppd_ladder_small.gds rppd_ladder --units 12 --rows 2 --w 1 --l 4 --taps 9
case structure_rppd_tap_asked_higher -expect fail -says {tap sits after unit 10, asked 11\n.*fails, 1 finding} -- \
    {*}$structure_py build/gds/rppd_ladder_small.gds rppd_ladder --units 12 --rows 2 --w 1 --l 4 --taps 11
case structure_rppd_tap_asked_higher_large -expect fail -says {tap sits after unit 190, asked 191\n} -- \
    {*}$structure_py build/gds/rppd_ladder.gds rppd_ladder --units 228 --rows 6 --w 1 --l 20 --taps 191
case structure_rppd_two_taps_asked -expect fail \
    -says {port tap is labelled, but the taps asked are tap1, tap2\nfail: no port tap1 labelled.*no port tap2 labelled} -- \
    {*}$structure_py build/gds/rppd_ladder_small.gds rppd_ladder --units 12 --rows 2 --w 1 --l 4 --taps 10 11

# ladder, planted faults on copies of rppd_ladder_small
# the right dummy of row 1, x 13.3 to 14.7 and y 4.25 to 9.47
case structure_cut_rppd_dummy -says {PolyRes@[^\n]*: erased 1 shape.*GatPoly@[^\n]*: erased 2 shape} -- \
    {*}$cut build/gds/rppd_ladder_small.gds $real/rppd_no_dummy.gds \
    PolyRes@13.3,4.25,14.7,9.47 GatPoly@13.3,4.25,14.7,9.47 Cont@13.3,4.25,14.7,9.47 \
    Metal1@13.3,4.25,14.7,9.47 SalBlock@13.3,4.25,14.7,9.47 pSD@13.3,4.25,14.7,9.47 \
    EXTBlock@13.3,4.25,14.7,9.47
case structure_rppd_dummy_missing -expect fail \
    -says {row 1 at y = 6\.860 um: units 7 to 12, dummies at the left end 1, at the right end 0\nfail: row 1 at y = 6\.860 um: no dummy at the right end, it holds unit 7 of the chain at \(12\.000, 6\.860\)\n.*fails, 1 finding} -- \
    {*}$structure_py $real/rppd_no_dummy.gds rppd_ladder --units 12 --rows 2 --w 1 --l 4 --taps 10
# the top head of the right dummy of row 0 loses its tie to the ring
case structure_cut_rppd_dummy_tie -says {erased 1 shape} -- \
    {*}$cut build/gds/rppd_ladder_small.gds $real/rppd_dummy_tie.gds Metal1@14.55,2.1,15.0,2.5
case structure_rppd_dummy_tie_cut -expect fail \
    -says {units in the chain from vss to top = 12 .*row 0 [^\n]*: no dummy at the right end, it holds a unit outside the chain, its heads on (vss and on no port|no port and on vss), at \(14\.000, 0\.000\)\n.*fails, 1 finding} -- \
    {*}$structure_py $real/rppd_dummy_tie.gds rppd_ladder --units 12 --rows 2 --w 1 --l 4 --taps 10
# the tap label moved to the links after unit 9 (top heads of x 8 and 6) and unit 11 (x 4 and 2)
case structure_cut_rppd_tap_after_9 -says {moved tap from \(5\.000, 4\.580\)} -- \
    {*}$cut build/gds/rppd_ladder_small.gds $real/rppd_tap_after_9.gds label:tap@7,9.14
case structure_rppd_tap_after_9 -expect fail \
    -says {tap position = after unit 9 \(expected after unit 10\)\nfail: tap sits after unit 9, asked 10\nverdict: rppd_ladder fails, 1 finding} -- \
    {*}$structure_py $real/rppd_tap_after_9.gds rppd_ladder --units 12 --rows 2 --w 1 --l 4 --taps 10
case structure_cut_rppd_tap_after_11 -says {moved tap} -- \
    {*}$cut build/gds/rppd_ladder_small.gds $real/rppd_tap_after_11.gds label:tap@3,9.14
case structure_rppd_tap_after_11 -expect fail \
    -says {fail: tap sits after unit 11, asked 10\nverdict: rppd_ladder fails, 1 finding} -- \
    {*}$structure_py $real/rppd_tap_after_11.gds rppd_ladder --units 12 --rows 2 --w 1 --l 4 --taps 10
case structure_cut_rppd_tap_off_metal -says {moved tap} -- \
    {*}$cut build/gds/rppd_ladder_small.gds $real/rppd_tap_off_metal.gds label:tap@5,5.5
case structure_rppd_tap_off_metal -expect fail -says {port tap label at \(5\.000, 5\.500\) lies on no Metal1} -- \
    {*}$structure_py $real/rppd_tap_off_metal.gds rppd_ladder --units 12 --rows 2 --w 1 --l 4 --taps 10
# the top-head link between units 3 and 4 cut
case structure_cut_rppd_link -says {erased 1 shape} -- \
    {*}$cut build/gds/rppd_ladder_small.gds $real/rppd_link_cut.gds Metal1@6.7,2.2,7.3,2.4
case structure_rppd_link_cut -expect fail \
    -says {fail: chain stops after unit 3 at \(6\.000, 0\.000\).*units in the chain from vss to top = 3 .*tap sits on no joint of the chain} -- \
    {*}$structure_py $real/rppd_link_cut.gds rppd_ladder --units 12 --rows 2 --w 1 --l 4 --taps 10
# unit 3 shorted by Metal1 from head to head, and unit 3 with GatPoly under its body
case structure_cut_rppd_unit_shorted -says {drawn} -- \
    {*}$cut build/gds/rppd_ladder_small.gds $real/rppd_unit_shorted.gds Metal1+5.9,-2.3,6.1,2.3
case structure_rppd_unit_shorted -expect fail \
    -says {fail: 11 units in the chain from vss to top, expected 12\n.*unit at \(6\.000, 0\.000\) lies outside the chain, its heads shorted together on no port\n.*tap sits after unit 9, asked 10} -- \
    {*}$structure_py $real/rppd_unit_shorted.gds rppd_ladder --units 12 --rows 2 --w 1 --l 4 --taps 10
case structure_cut_rppd_poly_under_body -says {drawn} -- \
    {*}$cut build/gds/rppd_ladder_small.gds $real/rppd_poly_under_body.gds GatPoly+5.5,-2,6.5,2
case structure_rppd_poly_under_body -expect fail \
    -says {fail: unit at \(6\.000, 0\.000\) has 1 GatPoly head\(s\), expected 2\n.*11 units in the chain} -- \
    {*}$structure_py $real/rppd_poly_under_body.gds rppd_ladder --units 12 --rows 2 --w 1 --l 4 --taps 10

# the tap label on the ring and on the top head
case structure_cut_rppd_tap_on_vss -says {moved tap} -- \
    {*}$cut build/gds/rppd_ladder_small.gds $real/rppd_tap_on_vss.gds label:tap@7,-3.71
case structure_rppd_tap_on_vss -expect fail -says {fail: tap sits on vss, before unit 1, asked after unit 10\n} -- \
    {*}$structure_py $real/rppd_tap_on_vss.gds rppd_ladder --units 12 --rows 2 --w 1 --l 4 --taps 10
case structure_cut_rppd_tap_on_top -says {moved tap} -- \
    {*}$cut build/gds/rppd_ladder_small.gds $real/rppd_tap_on_top.gds label:tap@2,4.58
case structure_rppd_tap_on_top -expect fail -says {fail: tap sits on top, after the last unit, asked after unit 10\n} -- \
    {*}$structure_py $real/rppd_tap_on_top.gds rppd_ladder --units 12 --rows 2 --w 1 --l 4 --taps 10
# unit 1 loses its tie to the ring, and the joint of units 2 and 3 is joined to that of 4 and 5
case structure_cut_rppd_start -says {erased 1 shape} -- \
    {*}$cut build/gds/rppd_ladder_small.gds $real/rppd_start_cut.gds Metal1@1.8,-3.3,2.2,-2.9
case structure_rppd_start_cut -expect fail \
    -says {fail: no unit has one head on vss, so the chain does not start\nunits in the chain from vss to top = 0 } -- \
    {*}$structure_py $real/rppd_start_cut.gds rppd_ladder --units 12 --rows 2 --w 1 --l 4 --taps 10
case structure_cut_rppd_branch -says {drawn} -- \
    {*}$cut build/gds/rppd_ladder_small.gds $real/rppd_branch.gds Metal1+5.6,-2.36,7.6,-2.2
case structure_rppd_branch -expect fail \
    -says {fail: chain branches after unit 2: 3 units have a head on that joint, at \(6\.000, 0\.000\), \(8\.000, 0\.000\), \(10\.000, 0\.000\)} -- \
    {*}$structure_py $real/rppd_branch.gds rppd_ladder --units 12 --rows 2 --w 1 --l 4 --taps 10
case structure_cut_label_missing -expect fail -says {0 labels tap2 in the top cell, expected 1} -- \
    {*}$cut build/gds/rppd_ladder_small.gds $real/unused.gds label:tap2@5,4.58

# capacitor array and ladder, unreadable or of another family
case structure_missing_cmim -expect fail -says {no such file.*verdict: cmim_array cannot run} -- \
    {*}$structure_py $planted/missing.gds cmim_array --rows 2 --columns 2 --size 10
case structure_missing_rppd -expect fail -says {no such file.*verdict: rppd_ladder cannot run} -- \
    {*}$structure_py $planted/missing.gds rppd_ladder --units 12 --rows 2 --w 1 --l 4 --taps 10
case structure_text_file_cmim -expect fail -says {cannot read .*unknown format.*verdict: cmim_array cannot run} -- \
    {*}$structure_py $planted/text_file.gds cmim_array --rows 2 --columns 2 --size 10
case structure_text_file_rppd -expect fail -says {cannot read .*unknown format.*verdict: rppd_ladder cannot run} -- \
    {*}$structure_py $planted/text_file.gds rppd_ladder --units 12 --rows 2 --w 1 --l 4 --taps 10
case structure_truncated_cmim -expect fail -says {cannot read .*end-of-file.*verdict: cmim_array cannot run} -- \
    {*}$structure_py $planted/truncated.gds cmim_array --rows 2 --columns 2 --size 10
case structure_truncated_rppd -expect fail -says {cannot read .*end-of-file.*verdict: rppd_ladder cannot run} -- \
    {*}$structure_py $planted/truncated.gds rppd_ladder --units 12 --rows 2 --w 1 --l 4 --taps 10
case structure_ladder_checked_as_cmim -expect fail -says {layer MIM \(36/0\) not found.*cannot run} -- \
    {*}$structure_py build/gds/rppd_ladder_small.gds cmim_array --rows 2 --columns 2 --size 10
case structure_cmim_checked_as_ladder -expect fail -says {layer PolyRes \(128/0\) not found.*cannot run} -- \
    {*}$structure_py build/gds/cmim_array_small.gds rppd_ladder --units 12 --rows 2 --w 1 --l 4 --taps 10

# capacitor array and ladder in a run over a cell list
case structure_run_cmim_no_size -expect fail -says {cmim_array_small: cannot check, no size in the cell list} -- \
    tclsh checks/run_structure.tcl --cells $planted/list_cmim_no_size.tcl --gds $planted/cells
case structure_run_ladder_no_taps -expect fail -says {rppd_ladder_small: cannot check, no taps in the cell list} -- \
    tclsh checks/run_structure.tcl --cells $planted/list_ladder_no_taps.tcl --gds $planted/cells
set faulty $planted/fault_arrays
file mkdir $faulty
case structure_cut_run_cmim -says {wrote} -- \
    {*}$cut build/gds/cmim_array_small.gds $faulty/cmim_array_small.gds \
    TopMetal1@5,10.9,7.2,13.5 TopMetal1@10.9,5,13.5,7.2
case structure_cut_run_rppd -says {wrote} -- \
    {*}$cut build/gds/rppd_ladder_small.gds $faulty/rppd_ladder_small.gds label:tap@7,9.14
case structure_run_array_faults -expect fail \
    -says {cmim_array_small: unit_1_1 at \(12\.200, 12\.200\): top plate floats.*rppd_ladder_small: tap sits after unit 9, asked 10\n.*verdict: structure fails, 2 cell\(s\) checked, failed: cmim_array_small, rppd_ladder_small\n} -- \
    tclsh checks/run_structure.tcl --cells tests/cases/structure/fault_array_cells.tcl --gds $faulty
