# Writes a copy of a design file with one size changed: tclsh design_copy.tcl SOURCE TARGET NAME VALUE
lassign $argv source target name value
if {$value eq "" || ![file readable $source]} {
    puts stderr "design_copy: usage: tclsh design_copy.tcl SOURCE TARGET NAME VALUE, with a readable SOURCE"
    exit 2
}
set handle [open $source r]
set text [read $handle]
close $handle

# the size must stand on a line of its own, exactly once
set count [regsub -all -line "^(\\s+$name\\s+)\\S+\\s*$" $text "\\1$value" text]
if {$count != 1} {
    puts stderr "design_copy: $count lines of $source set '$name', expected one"
    exit 2
}
file mkdir [file dirname $target]
set handle [open $target w]
puts -nonewline $handle $text
close $handle
