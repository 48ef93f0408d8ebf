# Current ratio of the extracted cascode_mirror_n4 against its schematic, at typical with the output at 1.0 V.
set root [file normalize [file join [file dirname [info script]] ..]]
set check_name mirror_compare
source [file join $root checks lib ngspice.tcl]

# The cell is extracted with capacitance only, so at DC the two netlists differ only in the device
# sizes that LVS lets through, up to 1 % each in w and l, which moves the ratio by at most 2 %.
# One output unit fewer reads -25 %, a factor of 2 -50 % or +100 %, and iin and iout swapped
# leave the ratio far from 4.
set tolerance 0.02
set netlist build/extracted/cascode_mirror_n4.spice
set schematic schematic/cascode_mirror_n4.spice
set config ""
set schematic_log ""
set extracted_log ""
set corner {process tt temp 27 vdd 1.8}
set output_v 1.0

proc usage {message} {
    fail "$message\nusage: tclsh checks/mirror_compare.tcl ?-extract CONFIG? ?-netlist FILE? ?-tolerance FRACTION?\n       tclsh checks/mirror_compare.tcl -schematic-log FILE -extracted-log FILE ?-tolerance FRACTION?"
}

# arguments
read_options $argv {
    -extract       config
    -netlist       netlist
    -tolerance     tolerance
    -schematic-log schematic_log
    -extracted-log extracted_log
}
if {![string is double -strict $tolerance] || $tolerance <= 0 || $tolerance >= 1} {
    fail "tolerance must be a fraction between 0 and 1, not '$tolerance'"
}
if {($schematic_log eq "") != ($extracted_log eq "")} {
    usage "give both -schematic-log and -extracted-log, or neither"
}

cd $root
if {$schematic_log eq ""} {
    set netlist [extracted_netlist $config cascode_mirror_n4 $netlist]
    if {![file readable $schematic]} {
        fail "no schematic $schematic"
    }

    set folder [file join build mirror_compare]
    run_folder $folder {schematic.log extracted.log}
    write_deck [file join $folder schematic.sp] "cascode_mirror_n4 schematic at typical" $corner \
        bench/mirror_n4_point.sp [list output_v $output_v] [file normalize $schematic]
    write_deck [file join $folder extracted.sp] "extracted cascode_mirror_n4 at typical" $corner \
        bench/mirror_n4_point.sp [list output_v $output_v] $netlist
    run_ngspice $folder schematic.sp schematic.log
    run_ngspice $folder extracted.sp extracted.log
    set schematic_log [file join $folder schematic.log]
    set extracted_log [file join $folder extracted.log]
}

# comparison
set drawn [read_figure $schematic_log current_ratio]
set extracted [read_figure $extracted_log current_ratio]
set deviation [expr {$extracted / $drawn - 1.0}]
set summary [format "schematic %.4f, extracted %.4f, deviation %+.2f %% (tolerance %.1f %%)" \
    $drawn $extracted [expr {100 * $deviation}] [expr {100 * $tolerance}]]
if {abs($deviation) > $tolerance} {
    fail "ratios differ: $summary"
}
puts "mirror_compare: ratios agree: $summary"
