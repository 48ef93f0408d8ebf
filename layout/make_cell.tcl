# Draws one cell of layout/cells.tcl and writes its GDS: run by make with CELL and OUT set.
set root [file normalize [file join [file dirname [info script]] ..]]
set cell $env(CELL)
set out [file normalize $env(OUT)]

foreach file [lsort [glob -nocomplain [file join $root layout lib *.tcl]]] {
    source $file
}
foreach file [lsort [glob -nocomplain [file join $root layout primitives *.tcl]]] {
    source $file
}
source [file join $root layout cells.tcl]

if {![dict exists $cells $cell]} {
    puts stderr "make_cell: no cell $cell in layout/cells.tcl"
    exit 1
}
set spec [dict get $cells $cell]
set generator [lindex $spec 0]

# fixed seed so that generated subcell names repeat
random seed 1
snap internal
if {[catch {$generator $cell {*}[lrange $spec 1 end]} message]} {
    puts stderr "make_cell: $generator failed: $message"
    exit 1
}
load $cell
select top cell
gds write $out
quit -noprompt
