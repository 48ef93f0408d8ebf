# Drop of the extracted pass array at 10 mA against one schematic finger carrying its share.
set root [file normalize [file join [file dirname [info script]] ..]]
set check_name pass_compare
source [file join $root checks lib ngspice.tcl]

# Routing adds about 3 % to the array's drop when extracted with resistance (2.7 mV of 87 mV at
# typical), so 5 % still passes a sound array. One finger fewer in each segment reads +10.7 % with
# that routing and about +7 % without it, and a missing segment about +16 %, so both fail.
set tolerance 0.05
set netlist build/extracted/pass_array.spice
set config ""
set array_log ""
set finger_log ""
set load 10e-3
set corner {process tt temp 27 vdd 1.4}

proc usage {message} {
    fail "$message\nusage: tclsh checks/pass_compare.tcl ?-extract CONFIG? ?-netlist FILE? ?-tolerance FRACTION?\n       tclsh checks/pass_compare.tcl -array-log FILE -finger-log FILE ?-tolerance FRACTION?"
}

# arguments
read_options $argv {
    -extract    config
    -netlist    netlist
    -tolerance  tolerance
    -array-log  array_log
    -finger-log finger_log
}
if {![string is double -strict $tolerance] || $tolerance <= 0 || $tolerance >= 1} {
    fail "tolerance must be a fraction between 0 and 1, not '$tolerance'"
}
if {($array_log eq "") != ($finger_log eq "")} {
    usage "give both -array-log and -finger-log, or neither"
}

cd $root
if {$array_log eq ""} {
    set netlist [extracted_netlist $config pass_array $netlist]

    # finger size and count from the cell list
    source [file join layout cells.tcl]
    set options [dict merge {segments 8 fingers 16 w 11 l 0.4} [lrange [dict get $cells pass_array] 1 end]]
    set count [expr {[dict get $options segments] * [dict get $options fingers]}]

    set folder [file join build pass_compare]
    run_folder $folder {array.log finger.log}

    write_deck [file join $folder array.sp] "pass array at typical" $corner bench/pass.sp {} $netlist
    write_deck [file join $folder finger.sp] "one pass finger at typical" $corner bench/pass_finger.sp \
        [list finger_load [expr {$load / $count}] finger_w [dict get $options w]u \
             finger_l [dict get $options l]u] ""
    run_ngspice $folder array.sp array.log
    run_ngspice $folder finger.sp finger.log
    set array_log [file join $folder array.log]
    set finger_log [file join $folder finger.log]
}

# comparison
set array [read_figure $array_log dropout_mv]
set finger [read_figure $finger_log finger_mv]
set deviation [expr {$array / $finger - 1.0}]
set summary [format "array %.3f mV, one finger %.3f mV, deviation %+.2f %% (tolerance %.1f %%)" \
    $array $finger [expr {100 * $deviation}] [expr {100 * $tolerance}]]
if {abs($deviation) > $tolerance} {
    fail "drops differ: $summary"
}
puts "pass_compare: drops agree: $summary"
