# Writes planted copies of the project's symbols into FOLDER, each in a folder named for its fault.
if {[llength $argv] != 1} {
    puts "usage: tclsh tests/cases/xschem/plant.tcl FOLDER"
    exit 2
}
set root [file normalize [file join [file dirname [info script]] .. .. ..]]
set folder [lindex $argv 0]

proc read_symbol {cell} {
    set handle [open [file join $::root schematic $cell.sym] r]
    set text [read $handle]
    close $handle
    return $text
}

proc write_symbol {fault cell text changes} {
    if {$changes == 0} {
        puts "plant: nothing changed in $cell.sym for $fault"
        exit 1
    }
    set to [file join $::folder $fault $cell.sym]
    file mkdir [file dirname $to]
    set handle [open $to w]
    puts -nonewline $handle $text
    close $handle
    puts "plant: $to"
}

# Two pins trade names, so each box keeps its place and sim_pinnumber.
proc swap {fault cell first second} {
    set text [read_symbol $cell]
    set changes [regexp -all "name=($first|$second) " $text]
    set text [string map [list "name=$first " "name=$second " "name=$second " "name=$first "] $text]
    write_symbol $fault $cell $text [expr {$changes == 2}]
}

# Two pins trade sim_pinnumber, so the boxes stay in order.
proc renumber {fault cell first second} {
    set text [read_symbol $cell]
    regexp "name=$first \[^\n\]*sim_pinnumber=(\\d+)" $text -> one
    regexp "name=$second \[^\n\]*sim_pinnumber=(\\d+)" $text -> two
    set changes [regsub "(name=$first \[^\n\]*sim_pinnumber=)\\d+" $text "\\1$two" text]
    incr changes [regsub "(name=$second \[^\n\]*sim_pinnumber=)\\d+" $text "\\1$one" text]
    write_symbol $fault $cell $text [expr {$changes == 2}]
}

proc drop {fault cell pin} {
    set text [read_symbol $cell]
    set changes [regsub -line "^B 5 \[^\n\]*name=$pin \[^\n\]*\n" $text {} text]
    write_symbol $fault $cell $text $changes
}

swap swapped pass_array gate vout
swap swapped ldo vref sense
renumber renumbered pass_array gate vout
drop missing error_amp ibias
drop missing cmim_array bot
puts "plant: cases written"
