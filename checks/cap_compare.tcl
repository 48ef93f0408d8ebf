# Capacitance of the cmim_array schematic from the cap bench at typical against unit area times
# the kit's capacitance per area.
set root [file normalize [file join [file dirname [info script]] ..]]
set check_name cap_compare
source [file join $root checks lib ngspice.tcl]

# The kit's cmim model is an area and a sidewall term, so the schematic must land on the hand
# figure. One unit of 42 missing reads -2.4 %.
set tolerance 0.01
set cell cmim_array
set schematic ""
set bench bench/cap.sp
set log ""
set corner {process tt temp 27 vdd 1.8 res typ cap typ}

proc usage {message} {
    fail "$message\nusage: tclsh checks/cap_compare.tcl ?-schematic FILE? ?-bench FILE? ?-log FILE? ?-tolerance FRACTION?"
}

read_options $argv {
    -schematic schematic
    -bench     bench
    -log       log
    -tolerance tolerance
}
if {![string is double -strict $tolerance] || $tolerance <= 0 || $tolerance >= 1} {
    fail "tolerance must be a fraction between 0 and 1, not '$tolerance'"
}
cd $root
if {$schematic eq ""} {
    set schematic [file join schematic $cell.spice]
}

# hand figure: units and size from the cell list, capacitance per area from the kit's typical corner
source [file join layout cells.tcl]
if {![dict exists $cells $cell]} {
    fail "no cell $cell in layout/cells.tcl"
}
set options [dict merge {rows 6 columns 7 size 40} [lrange [dict get $cells $cell] 1 end]]
set units [expr {[dict get $options rows] * [dict get $options columns]}]
set size [dict get $options size]
set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
proc kit_text {file} {
    if {[catch {open $file r} handle]} {
        fail "cannot read the kit library $file"
    }
    set text [read $handle]
    close $handle
    return $text
}
set section [lindex [regexp -inline -nocase {\.lib cap_typ\n[^.]*\.param cap_carea = [^\n]*} \
    [kit_text [file join $models cornerCAP.lib]]] 0]
if {![regexp {=\s*(\S+)$} $section -> carea] || ![string is double -strict $carea]} {
    fail "no cap_carea in the cap_typ section of $models/cornerCAP.lib"
}
# The model takes w and l in um (w/sf with sf = 1e-6), so CJSW is per um of perimeter.
if {![regexp {\.model cmim_core C \([^)]*CJSW=(\S+)\)} [kit_text [file join $models capacitors_mod.lib]] -> cjsw]
        || ![string is double -strict $cjsw]} {
    fail "no CJSW in the cmim_core model of $models/capacitors_mod.lib"
}
set unit [expr {$carea * $size * $size + $cjsw * 4 * $size}]
set hand [expr {$units * $unit * 1e12}]

# bench on the schematic
if {$log eq ""} {
    set log [run_on_schematic [file join build cap_compare] cap "cmim_array schematic at typical" \
        $corner $bench $schematic]
}
set measured [read_figure $log capacitance_pf]

set deviation [expr {$measured / $hand - 1}]
puts [format "cap_compare: %d units of %g um by %g um at %.3g fF/um2 and %.3g fF/um, %.4f pF each, by hand %.3f pF, bench %.3f pF, %+.2f %%" \
    $units $size $size [expr {$carea * 1e15}] [expr {$cjsw * 1e15}] [expr {$unit * 1e12}] $hand $measured [expr {100 * $deviation}]]
if {abs($deviation) > $tolerance} {
    fail [format "the bench is %+.2f %% from the hand figure, more than %.1f %%" \
        [expr {100 * $deviation}] [expr {100 * $tolerance}]]
}
puts "cap_compare: within [expr {100 * $tolerance}] %"
