# The step model against an ngspice transient of the same nodes at slow_hot, 1.4 V, the full
# step from rest, and the transient's own undershoot against the undershoot row
set script step_sim
set usage "STEP_LIBRARY OUT_FOLDER ?PENDING?"
set corner_name slow_hot
set vin 1.4
source [file join [file dirname [info script]] step_setup.tcl]
source [file join [file dirname [info script]] second_sim_verdict.tcl]
lassign $argv library folder pending
if {$pending eq ""} {
    set pending [file join $root signoff pending]
}

if {[catch {
    set c [step::context $design slow_hot $vin]
    set case [lindex [step::cases] 0]
    if {[lindex $case 0] ne "full"} {
        error "the first case of step::cases is [lindex $case 0], not full"
    }
    set model [step::run_case $c $case]
    set c_divider [dict get [loop::passives $design slow_hot] c_divider]
} message]} {
    fail "the model did not run: $message"
}

# The load step of the undershoot row, 0 to 10 mA with a 1 us edge, set here and not taken
# from the model's case, so that a model with another step cannot agree with itself.
set edge_start 0.2e-6
set load_wave [list $edge_start 0 [expr {$edge_start + 1e-6}] 10e-3]
set stop [expr {$edge_start + 3e-6}]

# a table as an ngspice pwl over X, held inside its range
proc table {x values step first} {
    set points {}
    set k 0
    foreach value $values {
        lappend points [format %.6g [expr {$first + $k * $step}]] [format %.6g $value]
        incr k
    }
    set low $first
    set high [expr {$first + ($k - 1) * $step}]
    return "pwl(max($low, min($high, $x)), [join $points {, }])"
}
proc size {name} {
    global design
    format "w=%gu l=%gu ng=%d" [dict get $design $name w] [dict get $design $name l] [dict get $design $name ng]
}
proc get {key} {
    global c
    dict get $c $key
}
set caps [get caps]
set rest [get rest]
set rail_p_v [table "v(vin)-v(gate)" [get rail_p] 0.05 0]
set rail_p_v1 [table "(v(vin)-v(vout1))/2" [get rail_p] 0.05 0]
set rail_p_1 [table "v(vin)-v(vout1)" [get rail_p] 0.05 0]
set rail_n_g [table "v(gate)" [get rail_n] 0.05 0]
set rail_n_1 [table "v(vout1)/2" [get rail_n] 0.05 0]
set steer [table "v(vout1)-v(vin)+[get steer_below]" [get steer_table] 0.005 -0.8]
set d "(([get tail_min])+([get tail_per_sense])*i(vsense)/([get sense_ratio]))*(1+[get boost_ratio])/2"
set x "tanh([get atanh_rest]+[get beta]*(v(vout)-[get vout_rest])/(2*[get nvt_pair]))"
set fired "[get cmp_tail]*max(0,(exp(min(50,([get beta]*v(vout)-[get vref])/[get nvt_cmp]))/[get cmp_ratio]-1)/(exp(min(50,([get beta]*v(vout)-[get vref])/[get nvt_cmp]))/[get cmp_ratio]+1))"

set lines [list "* step model check at slow_hot, 1.4 V, the full step from rest (written by tests/cases/sizing/step_sim.tcl)"]
lappend lines {*}[devices::libs $corner] ".temp [dict get $corner temp]" ".option seed=1"
lappend lines ".include [file join $root schematic pass_array.spice]" ".include [file join $root schematic follower_iso.spice]"
lappend lines "vin vin 0 $vin" "vsense vin vinp 0" "xpass vinp gate vout pass_array" "xfollower vin vout1 gate 0 follower_iso"
# output capacitance: the cmim array of the design, one instance per unit, and half the
# divider's capacitance
set unit [dict get $design output_unit]
for {set k 0} {$k < [dict get $design output_units]} {incr k} {
    lappend lines [format "xcout%d vout 0 cap_cmim w=%gu l=%gu" $k [dict get $unit w] [dict get $unit l]]
}
lappend lines "cdivider vout 0 [expr {$c_divider / 2}]"
lappend lines "rdiv vout 0 [get r_div]" \
    "ccc2 vout gate [dict get $design cc2]" "ccc vout vout1 [dict get $design cc]" \
    "cdown vout sd [dict get $caps vout:sense_down]" "cup vout su [dict get $caps vout:sense_up]" \
    "cgate gate 0 [dict get $c wiring_caps gate:ground]" "cmain vout1 0 [dict get $c wiring_caps vout1:ground]" \
    "cad ad 0 [dict get $c wiring_caps out_down:ground]" "cbu bu vin [dict get $c wiring_caps out_up:vin]"
lappend lines "iload vout 0 pwl(0 0 [join [lmap v $load_wave {format %.6g $v}]])"

# pull-down detector: input, hold follower and its bias, load, clamp, the two legs
lappend lines "xdn ad sd 0 0 sg13_hv_nmos [size det_n]" \
    "xdh 0 hd sd sd sg13_hv_pmos [size det_hold]" "vhd hd 0 [get hold_gate_d]" "ihd vin sd [get hold_d]" \
    "xdl ad lgd vin vin sg13_hv_pmos [size up_unit]" "vlgd vin lgd [get load_gate_d]" \
    "xdc ad ad 0 0 sg13_hv_nmos [size det_clamp]"
for {set k 0} {$k < [get gate_leg]} {incr k} {
    lappend lines "xlegg$k gate ad 0 0 sg13_hv_nmos [size leg]"
}
for {set k 0} {$k < [get vout1_leg]} {incr k} {
    lappend lines "xlegv$k vout1 ad 0 0 sg13_hv_nmos [size leg]"
}
# pull-up detector: input, hold follower and its bias, load, clamp, the switch and the pass copy
lappend lines "xun bu su 0 0 sg13_hv_nmos [size up_n]" \
    "xuh vin hu su su sg13_hv_nmos [size up_hold]" "vhu hu 0 [get hold_gate_u]" "ihu su 0 [get hold_u]" \
    "xul bu lgu vin vin sg13_hv_pmos [size up_unit]" "vlgu vin lgu [get load_gate]" \
    "xuc bu bu vin vin sg13_hv_pmos [size up_clamp]"
for {set k 0} {$k < [get switch_units]} {incr k} {
    lappend lines "xsw$k w bu vin vin sg13_hv_pmos [size up_unit]"
}
set pass [dict get $design pass]
set copy_width [expr {[dict get $pass segments] * [dict get $pass fingers] * [dict get $pass w] / double([get copy_ratio])}]
lappend lines [format "xcopy gate gate w w sg13_hv_pmos w=%gu l=%gu ng=1" $copy_width [dict get $pass l]]

# the amplifier's outputs, the sink and the comparator as the model's currents
lappend lines "bsecup vin gate i=[get second_mirror]*$d*(1+$x)*[get e_up]*$rail_p_v" \
    "bsecdown gate 0 i=[get second_mirror]*$d*(1-$x)*[get e_down]*$rail_n_g" \
    "bmainup vin vout1 i=[get main_mirror]*$d*(1+$x)*$rail_p_v1" \
    "bmaindown vout1 0 i=[get main_mirror]*$d*(1-$x)*$rail_n_1" \
    "bsink gate 0 i=[get sink_per_pulldown]*[get main_mirror]*$d*(1-$x)*$steer*[get e_sink]*$rail_n_1" \
    "bcmpgate vin gate i=[get cmp_gain]*$fired*$rail_p_v" \
    "bcmpvout1 vin vout1 i=[get cmp_vout1_gain]*$fired*$rail_p_1" \
    "bcmpdown ad 0 i=[get cmp_down_gain]*$fired*[table "v(ad)" [get rail_n] 0.05 0]"

# start from the model's rest: the operating point holds the seven nodes there, and the
# transient lets them go at its start
lassign $rest r_vout r_gate r_v1 r_sd r_ad r_su r_bu
lappend lines [format ".ic v(vout)=%.6f v(gate)=%.6f v(vout1)=%.6f v(sd)=%.6f v(ad)=%.6f v(su)=%.6f v(bu)=%.6f" \
    $r_vout $r_gate $r_v1 $r_sd $r_ad $r_su $r_bu]
lappend lines ".control" "set num_threads=1" "tran 0.05n [format %.6g $stop]" \
    "meas tran v_start find v(vout) at=[format %.6g [expr {$edge_start * 0.9}]]" \
    "meas tran v_low min v(vout) from=[format %.6g $edge_start] to=[format %.6g $stop]" \
    "meas tran t_low min_at v(vout) from=[format %.6g $edge_start] to=[format %.6g $stop]" \
    "meas tran v1_start find v(vout1) at=[format %.6g [expr {$edge_start * 0.9}]]" \
    "meas tran v1_low min v(vout1) from=0 to=[format %.6g $stop]" \
    "print v_start v_low t_low v1_start v1_low" ".endc" ".end"

file mkdir $folder
set deck [file join $folder step_sim.sp]
set handle [open $deck w]
puts $handle [join $lines \n]
close $handle
file copy -force [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] [file join $folder .spiceinit]
set env(PDK) ihp-sg13g2

# A planted copy of the model that leaves the deck as it is (the deck takes only the model's
# rest state and tables) reuses the output of the same deck from an earlier run in this build.
package require md5
set cache [file join $root build tests step_sim_cache]
set cached [file join $cache [md5::md5 -hex [join $lines \n]].out]
if {[file readable $cached]} {
    file copy -force $cached [file join $folder step_sim.out]
    puts "step_sim: the deck is the one of an earlier run, whose output is reused"
} else {
    if {[catch {exec sh -c "cd '$folder' && ngspice -b step_sim.sp > step_sim.out 2>&1"}]} {
        fail "ngspice failed on $deck, see [file join $folder step_sim.out]"
    }
    file mkdir $cache
    file copy -force [file join $folder step_sim.out] $cached
}
set values {}
set handle [open [file join $folder step_sim.out] r]
set output [read $handle]
close $handle
foreach name {v_start v_low t_low v1_start v1_low} {
    # the measure and the print both give the value; they must agree
    set found [lmap {all value} [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)" $output] {set value}]
    if {[llength $found] == 0 || [llength [lsort -unique $found]] != 1 || ![string is double -strict [lindex $found 0]]} {
        fail "no single value of '$name' in [file join $folder step_sim.out]: $found"
    }
    dict set values $name [lindex $found 0]
}
foreach line [split $output \n] {
    if {[regexp -nocase {error|aborted} $line] && ![regexp {^\s*\*} $line]} {
        fail "ngspice reported: [string trim $line]"
    }
}

set model_undershoot [expr {1000 * [dict get $model undershoot]}]
set model_time [expr {1e9 * [dict get $model low_after]}]
set model_fall [expr {1000 * ([lindex [dict get $c rest] 2] - [dict get $model vout1_low])}]
set sim_undershoot [expr {1000 * ([dict get $values v_start] - [dict get $values v_low])}]
set sim_time [expr {1e9 * ([dict get $values t_low] - $edge_start)}]
set sim_fall [expr {1000 * ([dict get $values v1_start] - [dict get $values v1_low])}]
set text [format "model undershoot %.1f mV at %.1f ns after the edge starts and vout1 %.1f mV down, ngspice %.1f mV at %.1f ns and %.1f mV" \
    $model_undershoot $model_time $model_fall $sim_undershoot $sim_time $sim_fall]
if {$sim_undershoot <= 0 || $sim_time <= 0 || $sim_fall <= 0} {
    fail "the second simulation shows no undershoot or no fall of vout1: $text"
}
if {abs($model_undershoot - $sim_undershoot) > 0.1 * $sim_undershoot} {
    fail "the undershoot differs by more than 10 %: $text"
}
if {abs($model_time - $sim_time) > 0.1 * $sim_time} {
    fail "the time of the lowest vout differs by more than 10 %: $text"
}
if {abs($model_fall - $sim_fall) > 0.1 * $sim_fall} {
    fail "the fall of vout1 differs by more than 10 %: $text"
}
puts "step_sim: $text; they agree within 10 %"

lassign [second_sim::verdict $sim_undershoot $pending] result line
if {$result ne "pass"} {
    fail $line
}
puts "step_sim: $line"
