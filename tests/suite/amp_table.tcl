# Device table of the error amplifier: the schematic at both loads and the netlists it must refuse
set table [list tclsh doc/amp_table.tcl]
set cases tests/cases/amp_table
set planted build/tests/cases/amp_table
set out build/tests/amp_table

case amp_table_planted_written -says {plant: 6 netlists} -- \
    tclsh $cases/plant.tcl build/schematic/ldo.spice $planted

# the title line, the header, the rule and exactly 54 device rows
set whole {^Operating points at typical, 1\.4 V, no load and 10 mA, from tclsh doc/amp_table\.tcl\n\n\| device \| group \| type \| W/L \(um\) \| current at no load \(nA\) \| region at no load \| current at 10 mA \(nA\) \| region at 10 mA \|\n\|[-:| ]+\|\n(\| [^\n]+ \|\n){54}$}
case amp_table_schematic -timeout 120 -says $whole -- \
    {*}$table -folder $out/schematic

# rows whose region is known from the design: the bias at ibias, the follower off at no load,
# M15 entering strong inversion and Ms in triode at 10 mA
set number {[0-9.]+}
set rows [join [list \
    {\| Mb0 \| bias \| nmos \| 50/4, 25 fingers \| 250 \| weak, sat \| 250 \| weak, sat \|} \
    "\\| M15 \\| main output \\| pmos \\| 3/2, 3 fingers \\| $number \\| weak, sat \\| $number \\| strong, sat \\|" \
    "\\| Mvs \\| steering pair and sink \\| pmos \\| 0\\.5/4, 1 finger \\| $number \\| strong, sat \\| $number \\| strong, sat \\|" \
    "\\| fol \\| follower \\| follower \\| 100/0\\.5, 10 fingers \\| $number \\| off \\| $number \\| weak, sat \\|" \
    "\\| Ms \\| adaptive bias \\| pmos \\| 5\\.632/0\\.4, 1 finger \\| $number \\| weak, sat \\| $number \\| strong, triode \\|" \
    {\| Cc2 \| compensation \| cap_cmim \| 44\.67/44\.67 \| [^|\s0-9]+ \| [^|\s0-9]+ \| [^|\s0-9]+ \| [^|\s0-9]+ \|}] .*]
case amp_table_rows -timeout 120 -says $rows -- \
    {*}$table -folder $out/rows

# netlists that must never give a table
case amp_table_unknown_device -expect fail -says {unknown_device\.spice line 16: cannot parse error_amp line: XRx ibias vss rppd} -- \
    {*}$table -netlist $planted/unknown_device.spice -folder $out/planted
case amp_table_no_group -expect fail -says {FAIL: .*no_group\.spice: Mb1 has no group\n} -- \
    {*}$table -netlist $planted/no_group.spice -folder $out/planted
case amp_table_dropped -expect fail -says {FAIL: .*dropped\.spice: Mvs of group 'steering pair and sink' is not in error_amp} -- \
    {*}$table -netlist $planted/dropped.spice -folder $out/planted
case amp_table_garbled -expect fail -says {garbled\.spice line 20: cannot parse 'w=10uu'} -- \
    {*}$table -netlist $planted/garbled.spice -folder $out/planted
case amp_table_multiplier -expect fail -says {multiplier\.spice line 49: only m=1 is supported: XM15 } -- \
    {*}$table -netlist $planted/multiplier.spice -folder $out/planted
case amp_table_ngspice_error -expect fail -says {FAIL: ngspice failed on no_load\.sp} -- \
    {*}$table -netlist $planted/ngspice_error.spice -folder $out/planted
case amp_table_missing_netlist -expect fail -says {FAIL: no netlist .*nokit_absent\.spice} -- \
    {*}$table -netlist $planted/nokit_absent.spice -folder $out/planted
case amp_table_unknown_option -expect fail -says {unknown option -corner} -- \
    {*}$table -corner slow_hot
