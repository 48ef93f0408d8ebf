# Planted bench outputs for checks/supply_sweeps.tcl, each a copy of base/ with one file changed.
# Usage: tclsh tests/cases/supply_sweeps/plant.tcl OUT_DIR
set here [file dirname [file normalize [info script]]]
set out [lindex $argv 0]
if {$out eq ""} {
    puts stderr "usage: tclsh plant.tcl OUT_DIR"
    exit 2
}

# set name, file, its new text ("" deletes the file)
set plants {
    dropout_inside    dropout_slow_hot "dropout_mv = 1.999e+02"
    dropout_outside   dropout_slow_hot "dropout_mv = 2.001e+02"
    line_inside       line_fast_cold   "line_reg_mv_per_v = 9.99e+00"
    line_outside      line_fast_cold   "line_reg_mv_per_v = 1.001e+01"
    worst_first       dropout_typical  "dropout_mv = 1.900e+02"
    worst_last        dropout_fast_cold "dropout_mv = 1.900e+02"
    both_outside_first dropout_typical "dropout_mv = 2.300e+02"
    both_outside_last dropout_typical  "dropout_mv = 2.100e+02"
    garbled           dropout_typical  "dropout_mv = 1.03.5e+02"
    negative          line_typical     "line_reg_mv_per_v = -7.2e-02"
    twice             dropout_typical  "dropout_mv = 1.035e+02\ndropout_mv = 1.035e+02"
    no_figure         dropout_typical  "vout_top = 1.2"
    error_line        line_slow_hot    "Error: measure vout_max max(AT) : out of interval\nline_reg_mv_per_v = 7.3e-02"
    missing           load_slow_hot    ""
    stretch_high      load_typical     "load_reg_mv_per_ma = 1.5e+00"
}

foreach {name file text} $plants {
    set folder [file join $out $name]
    file delete -force $folder
    file mkdir $folder
    foreach base [glob -directory [file join $here base] *.txt] {
        file copy $base $folder
    }
    set target [file join $folder $file.txt]
    if {$text eq ""} {
        file delete $target
    } else {
        set handle [open $target w]
        puts $handle [subst -nocommands -novariables $text]
        close $handle
    }
}

# two corners outside, the worse one first and then last
set handle [open [file join $out both_outside_first dropout_fast_cold.txt] w]
puts $handle "dropout_mv = 2.100e+02"
close $handle
set handle [open [file join $out both_outside_last dropout_fast_cold.txt] w]
puts $handle "dropout_mv = 2.300e+02"
close $handle
puts "planted [expr {[llength $plants] / 3}] sets in $out"
