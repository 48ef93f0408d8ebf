# Gate-source voltage of the extracted follower_iso against the bare device with its body on the
# source and with its body on vss, at typical with the drain at 3.3 V.
set root [file normalize [file join [file dirname [info script]] ..]]
set check_name follower_compare
source [file join $root checks lib ngspice.tcl]

# The extracted cell matches the body-tied device to a few microvolts at 2 uA (the wiring adds
# only capacitance), while the body at vss reads about 400 mV higher. 2 mV is tight enough to
# catch any stray body connection and loose enough for the sweep's 1 mV steps.
set tolerance 2.0
set separation_factor 10
set netlist build/extracted/follower_iso.spice
set config ""
set cell_log ""
set tied_log ""
set vss_log ""
set corner {process tt temp 27 vdd 3.3}
set source_v 2.3

proc usage {message} {
    fail "$message\nusage: tclsh checks/follower_compare.tcl ?-extract CONFIG? ?-netlist FILE? ?-tolerance MV?\n       tclsh checks/follower_compare.tcl -cell-log FILE -tied-log FILE -vss-log FILE ?-tolerance MV?"
}

# arguments
read_options $argv {
    -extract   config
    -netlist   netlist
    -tolerance tolerance
    -cell-log  cell_log
    -tied-log  tied_log
    -vss-log   vss_log
}
if {![string is double -strict $tolerance] || $tolerance <= 0 || $tolerance >= 100} {
    fail "tolerance must be a number of millivolts above 0 and below 100, not '$tolerance'"
}
set given [expr {($cell_log ne "") + ($tied_log ne "") + ($vss_log ne "")}]
if {$given != 0 && $given != 3} {
    usage "give all of -cell-log, -tied-log and -vss-log, or none"
}

cd $root
if {$cell_log eq ""} {
    set netlist [extracted_netlist $config follower_iso $netlist]

    # device size from the cell list
    source [file join layout cells.tcl]
    set options [dict merge {fingers 10 w 10 l 0.5} [lrange [dict get $cells follower_iso] 1 end]]
    set device [list device_w [expr {[dict get $options fingers] * [dict get $options w]}]u \
        device_l [dict get $options l]u device_ng [dict get $options fingers]]

    set folder [file join build follower_compare]
    run_folder $folder {cell.log tied.log vss.log}

    write_deck [file join $folder cell.sp] "extracted follower_iso at typical" $corner bench/follower.sp {} \
        $netlist
    write_deck [file join $folder tied.sp] "bare follower, body on the source" $corner bench/follower_body.sp \
        [concat [list body_v $source_v] $device] ""
    write_deck [file join $folder vss.sp] "bare follower, body on vss" $corner bench/follower_body.sp \
        [concat [list body_v 0] $device] ""
    foreach name {cell tied vss} {
        run_ngspice $folder $name.sp $name.log
    }
    set cell_log [file join $folder cell.log]
    set tied_log [file join $folder tied.log]
    set vss_log [file join $folder vss.log]
}

# comparison
set cell [read_figure $cell_log vgs_mv]
set tied [read_figure $tied_log vgs_mv]
set vss [read_figure $vss_log vgs_mv]
set from_tied [expr {$cell - $tied}]
set from_vss [expr {$cell - $vss}]
set separation [expr {$separation_factor * $tolerance}]
set summary [format "cell %.3f mV, body on source %.3f mV (%+.3f mV, tolerance %.2f mV), body on vss %.3f mV (%+.3f mV, at least %.2f mV)" \
    $cell $tied $from_tied $tolerance $vss $from_vss $separation]
if {abs($from_tied) > $tolerance} {
    fail "the cell is not the body-tied device: $summary"
}
if {abs($from_vss) < $separation} {
    fail "the cell is too close to the device with its body on vss: $summary"
}
puts "follower_compare: body on the source: $summary"
