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
case structure_unknown_check -expect fail -says {invalid choice} -- \
    {*}$structure_py $planted/ring_sub_good.gds ring_count

# run over a cell list
case structure_run_planted -says {verdict: structure passes, 4 cell} -- \
    tclsh checks/run_structure.tcl --gds $planted/cells
case structure_run_ring_deleted -expect fail -says {follower_iso: no closed substrate ring} -- \
    tclsh checks/run_structure.tcl --cells tests/cases/structure/fault_cells.tcl --gds $planted/fault
case structure_run_gds_missing -expect fail -says {pass_array: \S+/nowhere/pass_array.gds is missing} -- \
    tclsh checks/run_structure.tcl --gds $planted/nowhere
case structure_run_no_cell_list -expect fail -says {cannot read the cell list} -- \
    tclsh checks/run_structure.tcl --cells $planted/no_cells.tcl
case structure_run_unchecked_cell -expect fail -says {rppd_ladder: no structure check for rppd_ladder} -- \
    tclsh checks/run_structure.tcl --cells tests/cases/structure/unchecked_cells.tcl --gds $planted/cells
case structure_run_unknown_option -expect fail -says {unknown option} -- \
    tclsh checks/run_structure.tcl --cell layout/cells.tcl

# cells built by make
case structure_cells -says {verdict: structure passes, 4 cell} -- \
    tclsh checks/run_structure.tcl
# Hand count on guard_ring_sub (box 0 0 20 20): the contact centre line is
# the box plus the 0.5 um band, 20.5 um, rounded up to whole 0.34 um
# pitches, 61 x 0.34 = 20.74 um a side. One contact per pitch round the
# four sides gives 4 x 61 = 244 contacts and gaps of 0.34 - 0.16 = 0.18 um.
case structure_hand_count_sub_ring -says {contacts = 244\n.*worst gap = 0\.180 um} -- \
    {*}$structure_py build/gds/guard_ring_sub.gds sub_ring --box 0 0 20 20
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
case structure_cut_nothing_there -expect fail -says {nothing to erase} -- \
    {*}$cut build/gds/pass_array.gds $real/unused.gds Via1@500,500,501,501
case structure_cut_unknown_layer -expect fail -says {unknown layer Metal9} -- \
    {*}$cut build/gds/pass_array.gds $real/unused.gds Metal9

# a missing corner contact leaves one pitch along the ring
case structure_ring_corner_contact_missing -expect fail -says {contact gap 0\.520 um} -- \
    {*}$structure_py $planted/ring_sub_corner_drop.gds sub_ring --box 0 0 9.7 9.7
