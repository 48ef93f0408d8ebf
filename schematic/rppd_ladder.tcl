# Writes the rppd_ladder schematics: tclsh schematic/rppd_ladder.tcl
set folder [file dirname [info script]]

# cell, units, rows, unit W and L in um, taps counted from the vss end, as in layout/cells.tcl
foreach {cell units rows w l taps} {
    rppd_ladder       228 6 1 20 {190}
    rppd_ladder_small  12 2 1 4  {10}
} {
    set names {}
    set number 0
    foreach tap $taps {
        incr number
        dict set names $tap [expr {[llength $taps] == 1 ? "tap" : "tap$number"}]
    }
    set unit "rppd w=${w}u l=${l}u"
    set lines [list \
        "* $cell: $units rppd units of $w um by $l um in series from vss to top in $rows rows, taps after unit [join $taps {, }]" \
        "* Written by schematic/rppd_ladder.tcl. Each row has a dummy at both ends with both heads on vss." \
        ".subckt $cell top [dict values $names] vss"]
    set below vss
    for {set index 1} {$index <= $units} {incr index} {
        if {$index == $units} {
            set above top
        } elseif {[dict exists $names $index]} {
            set above [dict get $names $index]
        } else {
            set above n$index
        }
        lappend lines "xunit$index $above $below vss $unit"
        set below $above
    }
    for {set row 0} {$row < $rows} {incr row} {
        lappend lines "xdummy${row}_left vss vss vss $unit" "xdummy${row}_right vss vss vss $unit"
    }
    lappend lines ".ends"
    set file [open [file join $folder $cell.spice] w]
    puts $file [join $lines \n]
    close $file
}
