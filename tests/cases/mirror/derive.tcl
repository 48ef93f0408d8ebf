# Writes swapped.spice and half_units.spice from schematic/cascode_mirror_n4.spice: tclsh tests/cases/mirror/derive.tcl
set here [file dirname [info script]]
set file [open [file join $here .. .. .. schematic cascode_mirror_n4.spice] r]
set body {}
foreach line [split [string trim [read $file]] \n] {
    if {![string match {\**} $line]} {
        lappend body $line
    }
}
close $file

set swapped [list "* cascode_mirror_n4 with iin and iout exchanged at its ports, written by derive.tcl"]
foreach line $body {
    if {[string match {.subckt *} $line]} {
        set line [string map {{iin iout} {iout iin}} $line]
    }
    lappend swapped $line
}
set half [list "* cascode_mirror_n4 with two output units of four, written by derive.tcl"]
foreach line $body {
    if {![regexp {^x(mirror|cascode)_out[34] } $line]} {
        lappend half $line
    }
}

foreach {name lines} [list swapped.spice $swapped half_units.spice $half] {
    set file [open [file join $here $name] w]
    puts $file [join $lines \n]
    close $file
}
