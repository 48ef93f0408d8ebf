# Lists the .subckt lines of an xschem netlist and fails unless the first is TOP and every
# other NAME appears exactly once.
if {[llength $argv] < 2} {
    puts "usage: tclsh tests/cases/xschem/subckts.tcl NETLIST TOP ?NAME ...?"
    exit 2
}
set names [lassign $argv netlist top]
if {[catch {open $netlist r} handle]} {
    puts "subckts: FAIL: no netlist $netlist"
    exit 1
}
set text [regsub -all {\n\+} [read $handle] " "]
close $handle

set found {}
foreach line [split $text \n] {
    if {[string equal -nocase [lindex $line 0] .subckt]} {
        lappend found [lindex $line 1]
        if {[llength $found] == 1} {
            puts "subckts: first [string trim $line]"
        }
    }
}
set problems {}
if {[lindex $found 0] ne $top} {
    lappend problems "the first .subckt is '[lindex $found 0]', not $top"
}
foreach name [concat [list $top] $names] {
    set count [llength [lsearch -all -exact $found $name]]
    if {$count != 1} {
        lappend problems "$name defined $count times"
    }
}
foreach name $found {
    if {$name ni [concat [list $top] $names]} {
        lappend problems "unexpected .subckt $name"
    }
}
if {[llength $problems] > 0} {
    puts "subckts: FAIL: $netlist: [join $problems {, }]"
    exit 1
}
puts "subckts: $netlist defines [join $found {, }] once each"
