# Layout pictures: planted cases first, then a built cell
set picture [list $::env(PYTHON) layout/picture.py]
set planted build/tests/cases/picture
set cases tests/cases/picture
set out build/tests/picture
file mkdir $out

case picture_cases_written -says {cases written} -- \
    $::env(PYTHON) $cases/generate.py $planted

# good pictures
case picture_planted -says {planted, 800 x 752 pixels} -- \
    {*}$picture $planted/planted.gds $out/planted.png
case picture_planted_narrow -says {planted, 300 x 282 pixels} -- \
    {*}$picture $planted/planted.gds $out/planted_narrow.png --width 300
case picture_built_cell -says {follower_iso, 800 x \d+ pixels, 1?\d{1,5} bytes} -- \
    {*}$picture build/gds/follower_iso.gds $out/follower_iso.png
case picture_headless -says {guard_ring_sub, 800 x 800 pixels} -- \
    env -u DISPLAY HOME=$out/no_home {*}$picture build/gds/guard_ring_sub.gds $out/headless.png
case picture_same_twice -says {same bytes} -- sh -c [join [list \
    "$picture build/gds/pass_array.gds $out/first.png" \
    "$picture build/gds/pass_array.gds $out/second.png" \
    "cmp $out/first.png $out/second.png" \
    "echo same bytes"] " && "]

# layouts that cannot be drawn
case picture_missing_gds -expect fail -says {no such file: .*nokit_absent.gds} -- \
    {*}$picture $cases/nokit_absent.gds $out/missing.png
case picture_text_file -expect fail -says {cannot read .*unknown format} -- \
    {*}$picture $planted/text.gds $out/text.png
case picture_truncated -expect fail -says {cannot read .*end-of-file} -- \
    {*}$picture $planted/truncated.gds $out/truncated.png
case picture_no_cell -expect fail -says {holds no top cell} -- \
    {*}$picture $planted/no_cell.gds $out/no_cell.png
case picture_two_tops -expect fail -says {holds 2 top cells \(left, right\)} -- \
    {*}$picture $planted/two_tops.gds $out/two_tops.png
case picture_blank_cell -expect fail -says {cell blank .* has nothing to draw} -- \
    {*}$picture $planted/blank.gds $out/blank.png

# layer properties
case picture_wrong_kit -expect fail -says {PDK is nokit} -- \
    env PDK=nokit {*}$picture $planted/planted.gds $out/wrong_kit.png
case picture_no_pdk_root -expect fail -says {PDK_ROOT is not set} -- \
    env -u PDK_ROOT {*}$picture $planted/planted.gds $out/no_pdk_root.png
case picture_kit_without_layers -expect fail -says {no layer properties file: tests/cases/picture/ihp-sg13g2/} -- \
    env PDK_ROOT=$cases {*}$picture $planted/planted.gds $out/kit_without_layers.png
case picture_missing_layers -expect fail -says {no layer properties file: .*nokit_absent.lyp} -- \
    {*}$picture $planted/planted.gds $out/missing_layers.png --layers $cases/nokit_absent.lyp
case picture_garbled_layers -expect fail -says {cannot read layer properties .*XML} -- \
    {*}$picture $planted/planted.gds $out/garbled_layers.png --layers $cases/garbled.lyp
case picture_empty_layers -expect fail -says {no_layers.lyp holds no layers} -- \
    {*}$picture $planted/planted.gds $out/empty_layers.png --layers $cases/no_layers.lyp

# pictures that cannot be written
case picture_no_folder -expect fail -says {cannot write .*nokit_absent/planted.png} -- \
    {*}$picture $planted/planted.gds $out/nokit_absent/planted.png
case picture_onto_folder -expect fail -says {cannot write build/tests/picture:} -- \
    {*}$picture $planted/planted.gds $out
case picture_zero_width -expect fail -says {--width must be 16 to 8000 pixels, not 0} -- \
    {*}$picture $planted/planted.gds $out/zero_width.png --width 0
case picture_width_not_number -expect fail -says {invalid int value: 'wide'} -- \
    {*}$picture $planted/planted.gds $out/wide.png --width wide
