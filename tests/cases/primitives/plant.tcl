# Writes planted copies of the capacitor and ladder schematics and benches into FOLDER.
if {[llength $argv] != 1} {
    puts "usage: tclsh tests/cases/primitives/plant.tcl FOLDER"
    exit 2
}
set root [file normalize [file join [file dirname [info script]] .. .. ..]]
set folder [lindex $argv 0]
file mkdir $folder

proc copy_with {from to pattern replacement} {
    set handle [open $from r]
    set text [read $handle]
    close $handle
    set count [regsub -all -line -- $pattern $text $replacement text]
    if {$count == 0} {
        puts "plant: no '$pattern' in $from"
        exit 1
    }
    set handle [open $to w]
    puts -nonewline $handle $text
    close $handle
    puts "plant: $to ($count change(s))"
}

# one capacitor unit left out
copy_with [file join $root schematic cmim_array.spice] [file join $folder cmim_one_unit_less.spice] \
    {^xunit_5_6 .*\n} {}
# current read with the wrong sign
copy_with [file join $root bench cap.sp] [file join $folder cap_sign.sp] {-imag\(} {imag(}
# ladder units twice as long, four times the RC
copy_with [file join $root schematic rppd_ladder.spice] [file join $folder ladder_long_units.spice] \
    { l=20u$} { l=40u}
