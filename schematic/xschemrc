# xschem start-up of the project: the kit's settings, then our own symbols

# kit settings
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  puts stderr "schematic/xschemrc: PDK_ROOT is not set"
  exit 1
}
if {![info exists env(PDK)] || $env(PDK) eq {}} {
  set env(PDK) ihp-sg13g2
} elseif {$env(PDK) ne "ihp-sg13g2"} {
  puts stderr "schematic/xschemrc: PDK is $env(PDK), the project needs ihp-sg13g2"
  exit 1
}
set kit_rc $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
if {![file readable $kit_rc]} {
  puts stderr "schematic/xschemrc: no kit xschemrc at $kit_rc"
  exit 1
}
source $kit_rc

# our symbols ahead of the kit's
set manlo_schematic [file dirname [file normalize [info script]]]
set XSCHEM_LIBRARY_PATH $manlo_schematic:$XSCHEM_LIBRARY_PATH

# netlists
# The kit writes them under the caller's current folder, so ours go to
# build/schematic unless the command line names a folder with -o.
set netlist_dir [file join [file dirname $manlo_schematic] build schematic]
