# Writes planted copies of the LDO schematic netlist for doc/amp_table.tcl, one change in each.
if {[llength $argv] != 2} {
    puts "usage: tclsh tests/cases/amp_table/plant.tcl NETLIST OUT_DIR"
    exit 2
}
lassign $argv netlist out
set handle [open $netlist r]
set text [read $handle]
close $handle
file mkdir $out

# name, line pattern, replacement
set plants {
    unknown_device {^(XMb0 [^\n]*)$}           "\\1\nXRx ibias vss rppd w=0.5e-6 l=2e-6 m=1"
    no_group       {^(XMb0 [^\n]*)$}           "\\1\nXMb1 ibias ibias vss vss sg13_hv_nmos w=2u l=4u ng=1 m=1"
    dropped        {^XMvs [^\n]*\n}            ""
    garbled        {^(XM1a [^\n]*) w=10u }     "\\1 w=10uu "
    multiplier     {^(XM15 [^\n]*) m=1$}       "\\1 m=2"
    ngspice_error  {^(xpass [^\n]*) pass_array$} "\\1 pass_arrays"
}
foreach {name pattern replacement} $plants {
    set planted $text
    if {[regsub -line $pattern $planted $replacement planted] != 1} {
        puts "plant: $name: the pattern does not match exactly once in $netlist"
        exit 1
    }
    set handle [open [file join $out $name.spice] w]
    puts -nonewline $handle $planted
    close $handle
}
puts "plant: [expr {[llength $plants] / 3}] netlists in $out"
