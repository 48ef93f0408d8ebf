# A copy of the schematics with a fault patch applied, netlisted as make does.
# Usage: tclsh tests/cases/supply_sweeps/fault_copy.tcl PATCH OUT_DIR
lassign $argv patch out
if {$out eq "" || ![file readable $patch]} {
    puts stderr "usage: tclsh fault_copy.tcl PATCH OUT_DIR"
    exit 2
}
set patch [file normalize $patch]
file delete -force $out
file mkdir $out
foreach part {schematic layout Makefile} {
    file copy $part $out
}
exec patch -s -p1 -d $out -i $patch
exec make -s -C $out netlists 2>@1
puts "netlisted [file join $out build schematic ldo.spice] with [file tail $patch]"
