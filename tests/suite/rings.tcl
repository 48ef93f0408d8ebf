# Ring generators called as another generator calls them
set magic [list magic -dnull -noconsole -rcfile \
    $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc tests/cases/rings/drive.tcl]

proc ring_call {host call} {
    return [list env RING_HOST=$host RING_CALL=$call]
}

# edit cell kept, ring placeable
case rings_nwell_keeps_caller -timeout 60 -says {before host after host\n.*placed inner_ring in host} -- \
    {*}[ring_call host {guard_ring_nwell inner_ring box {0 0 5 5} isolate 1}] {*}$magic
case rings_sub_keeps_caller -timeout 60 -says {before host after host\n.*placed outer_ring in host} -- \
    {*}[ring_call host {guard_ring_sub outer_ring box {-2 -2 7 7} net vss}] {*}$magic
case rings_unnamed_caller -timeout 60 -says {before \(UNNAMED\) after \(UNNAMED\)} -- \
    {*}[ring_call "" {guard_ring_sub lone_ring box {0 0 3 4}}] {*}$magic

# bad calls fail and still leave the caller alone
case rings_missing_box -expect fail -timeout 60 \
    -says {after host\n.*guard_ring_sub: option box is needed} -- \
    {*}[ring_call host {guard_ring_sub bad_ring net vss}] {*}$magic
case rings_empty_box -expect fail -timeout 60 -says {after host\n.*empty ring box \{5 0 1 3\}} -- \
    {*}[ring_call host {guard_ring_nwell bad_ring box {5 0 1 3}}] {*}$magic
case rings_short_box -expect fail -timeout 60 -says {after host\n.*is not \{x1 y1 x2 y2\}} -- \
    {*}[ring_call host {guard_ring_sub bad_ring box {0 0 20}}] {*}$magic
case rings_misspelt_option -expect fail -timeout 60 -says {unknown option isolated} -- \
    {*}[ring_call host {guard_ring_nwell bad_ring box {0 0 5 5} isolated 1}] {*}$magic
case rings_isolate_not_boolean -expect fail -timeout 60 -says {isolate is 0 or 1, not yes} -- \
    {*}[ring_call host {guard_ring_nwell bad_ring box {0 0 5 5} isolate yes}] {*}$magic
case rings_odd_options -expect fail -timeout 60 -says {options come in key value pairs} -- \
    {*}[ring_call host {guard_ring_sub bad_ring box}] {*}$magic
