# Symbols and schematic netlists: pin orders, planted symbols, netlists from an empty HOME
set pins [list tclsh checks/symbol_pins.tcl]
set cases tests/cases/xschem
set planted build/tests/cases/xschem
set out build/tests/xschem
file mkdir $out

case xschem_planted_written -says {cases written} -- \
    tclsh $cases/plant.tcl $planted

# every symbol against its subcircuit
foreach cell {pass_array follower_iso cmim_array rppd_ladder} {
    case symbol_pins_$cell -says "pins .* match \\.subckt $cell" -- \
        {*}$pins schematic/$cell.sym schematic/$cell.spice
}
case symbol_pins_error_amp -says {pins vin vss vref fb ibias vout gate match} -- \
    {*}$pins -order {vin vss vref fb ibias vout gate} schematic/error_amp.sym schematic/error_amp.sch
case symbol_pins_ldo -says {pins vin vss vout sense vref ibias match} -- \
    {*}$pins -order {vin vss vout sense vref ibias} schematic/ldo.sym schematic/ldo.sch

# planted symbols
case symbol_pins_swapped -expect fail -says {pin 2 is vout, not gate, pin 3 is gate, not vout} -- \
    {*}$pins $planted/swapped/pass_array.sym schematic/pass_array.spice
case symbol_pins_renumbered -expect fail -says {pin 2 is vout, not gate} -- \
    {*}$pins $planted/renumbered/pass_array.sym schematic/pass_array.spice
case symbol_pins_swapped_top -expect fail -says {pin 4 is vref, not sense, pin 5 is sense, not vref} -- \
    {*}$pins -order {vin vss vout sense vref ibias} $planted/swapped/ldo.sym schematic/ldo.sch
case symbol_pins_missing -expect fail -says {no pin bot} -- \
    {*}$pins $planted/missing/cmim_array.sym schematic/cmim_array.spice
case symbol_pins_missing_on_schematic -expect fail -says {no pin ibias} -- \
    {*}$pins -order {vin vss vref fb ibias vout gate} $planted/missing/error_amp.sym schematic/error_amp.sch
case symbol_pins_wrong_order -expect fail -says {pin 3 is vref, not fb, pin 4 is fb, not vref} -- \
    {*}$pins -order {vin vss fb vref ibias vout gate} schematic/error_amp.sym schematic/error_amp.sch
case symbol_pins_order_not_ports -expect fail -says {has ports .*, -order names} -- \
    {*}$pins -order {vin vss vref fb ibias vout} schematic/error_amp.sym schematic/error_amp.sch

# inputs that must never pass
case symbol_pins_no_symbol -expect fail -says {no symbol tests/cases/xschem/nokit_absent.sym} -- \
    {*}$pins $cases/nokit_absent.sym schematic/pass_array.spice
case symbol_pins_garbled -expect fail -says {garbled/pass_array.sym line 15: expected a number} -- \
    {*}$pins $cases/garbled/pass_array.sym schematic/pass_array.spice
case symbol_pins_truncated -expect fail -says {truncated/pass_array.sym line 3: brace block is not closed} -- \
    {*}$pins $cases/truncated/pass_array.sym schematic/pass_array.spice
case symbol_pins_not_xschem -expect fail -says {pass_array.spice line 1: cannot parse} -- \
    {*}$pins schematic/pass_array.spice schematic/pass_array.spice
case symbol_pins_no_spice -expect fail -says {no SPICE file tests/cases/xschem/nokit_absent.spice} -- \
    {*}$pins schematic/pass_array.sym $cases/nokit_absent.spice
case symbol_pins_other_subckt -expect fail -says {holds 0 \.subckt pass_array lines} -- \
    {*}$pins schematic/pass_array.sym schematic/follower_iso.spice
case symbol_pins_schematic_without_order -expect fail -says {give it with -order} -- \
    {*}$pins schematic/ldo.sym schematic/ldo.sch

# start-up file
set home $out/empty_home
file delete -force $home
file mkdir $home/.xschem
set xschem [list env HOME=$home xschem -n -s -q -x -r --rcfile schematic/xschemrc]
case xschemrc_kit_test -says {MODELS_NGSPICE: .*/ihp-sg13g2/libs.tech/ngspice/models} -- sh -c [join [list \
    "$xschem -o $out -N dc_hv_nmos.spice $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/sg13g2_tests/dc_hv_nmos.sch" \
    "grep -x 'XM1 net2 net1 GND GND sg13_hv_nmos w=1.0u l=0.45u ng=1 m=1' $out/dc_hv_nmos.spice"] " && "]
case xschemrc_wrong_kit -expect fail -says {PDK is nokit, the project needs ihp-sg13g2} -- \
    env PDK=nokit {*}$xschem -o $out -N wrong_kit.spice schematic/ldo.sch
case xschemrc_no_pdk_root -expect fail -says {PDK_ROOT is not set} -- \
    env -u PDK_ROOT {*}$xschem -o $out -N no_pdk_root.spice schematic/ldo.sch

# make netlists from an empty HOME
set home $out/make_home
file delete -force $home
file mkdir $home
set netlists {build/schematic/error_amp.spice build/schematic/ldo.spice}
case netlists_written -says {first \.subckt ldo vin vss vout sense vref ibias\n.*defines ldo, error_amp, pass_array, cmim_array, rppd_ladder, follower_iso once each} -- \
    sh -c [join [list "rm -f $netlists" "env HOME=$home make netlists" \
    "tclsh $cases/subckts.tcl build/schematic/error_amp.spice error_amp follower_iso" \
    "tclsh $cases/subckts.tcl build/schematic/ldo.spice ldo error_amp pass_array follower_iso cmim_array rppd_ladder"] " && "]
case netlists_without_machine_paths -- sh -c [join [list \
    "test -s [lindex $netlists 0]" "test -s [lindex $netlists 1]" "! grep -n [pwd] $netlists"] " && "]
