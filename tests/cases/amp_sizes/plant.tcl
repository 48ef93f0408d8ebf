# Writes planted copies of the error amplifier schematic and the sizing design into FOLDER.
if {[llength $argv] != 1} {
    puts "usage: tclsh tests/cases/amp_sizes/plant.tcl FOLDER"
    exit 2
}
set root [file normalize [file join [file dirname [info script]] .. .. ..]]
set folder [lindex $argv 0]
file mkdir $folder
set schematic [file join $root schematic error_amp.sch]
set design_file [file join $root sizing design.tcl]

# Each planted fault must change exactly one line, so a pattern that drifts from the
# committed files stops the generator instead of writing an unchanged copy.
proc copy_with {from to pattern replacement} {
    set handle [open $from r]
    set text [read $handle]
    close $handle
    set count [regsub -all -line -- $pattern $text $replacement text]
    if {$count != 1} {
        puts "plant: '$pattern' matches $count lines of $from, not one"
        exit 1
    }
    set handle [open [file join $::folder $to] w]
    puts -nonewline $handle $text
    close $handle
    puts "plant: [file join $::folder $to]"
}

# schematic copies
copy_with $schematic out_p_wide.sch {^(C [^\n]*name=M15 [^\n]* w=)3u } {\13.05u }
copy_with $schematic out_p_narrow.sch {^(C [^\n]*name=M15 [^\n]* w=)3u } {\12.95u }
copy_with $schematic pair_half_unit.sch {^(C [^\n]*name=M2a [^\n]* w=)10u } {\15u }
copy_with $schematic renamed.sch {^(C [^\n]*name=)M16 } {\1M19 }
copy_with $schematic deleted.sch {^C [^\n]*name=Msd [^\n]*\n} {}
copy_with $schematic twice.sch {^(C [^\n]*name=M17 [^\n]*\n)} {\1\1}
copy_with $schematic garbled.sch {^(C [^\n]*name=M18 [^\n]* w=)3u } {\13x }

# design copies
copy_with $design_file main_mirror.tcl {^(\s*main_mirror\s+)0\.15$} {\10.16}
copy_with $design_file sense_ratio.tcl {^(\s*sense_ratio\s+)250$} {\1240}
copy_with $design_file sink_fraction.tcl {^(\s*sink_per_pulldown\s+)25\.0$} {\124.5}
copy_with $design_file boost_double.tcl {^(\s*boost_ratio\s+)1\.0$} {\12.0}
copy_with $design_file no_design.tcl {^set design \{} "set sizes \{"

# cc2 set 0.6 % and 0.4 % below the hand figure of its plate
set child [interp create -safe]
set handle [open $design_file r]
$child eval [read $handle]
close $handle
set plate [dict get [$child eval {set design}] cc2_plate]
interp delete $child
set w [dict get $plate w]
set l [dict get $plate l]
set hand [expr {(1.5 * $w * $l + 0.04 * 2 * ($w + $l)) * 1e-15}]
foreach {name offset} {cc2_outside.tcl 0.006 cc2_inside.tcl 0.004} {
    copy_with $design_file $name {^(\s*cc2\s+)\S+$} "\\1[format %.7e [expr {$hand / (1 + $offset)}]]"
}
puts "plant: cases written"
