# Writes the cmim_array schematics: tclsh schematic/cmim_array.tcl
set folder [file dirname [info script]]

# cell, rows, columns, unit size in um, as in layout/cells.tcl
foreach {cell rows columns size} {
    cmim_array       6 7 40
    cmim_array_small 2 2 10
} {
    set count [expr {$rows * $columns}]
    set lines [list \
        "* $cell: $rows x $columns cap_cmim units of $size um by $size um between top and bot" \
        "* Written by schematic/cmim_array.tcl, one instance per drawn unit." \
        ".subckt $cell top bot"]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            lappend lines "xunit_${row}_$column top bot cap_cmim w=${size}u l=${size}u"
        }
    }
    lappend lines ".ends"
    set file [open [file join $folder $cell.spice] w]
    puts $file [join $lines \n]
    close $file
}
