# Writes a copy of a sizing report with one planted error in the slow_hot 3.3 V no-load line
lassign $argv source target error
set handle [open $source r]
set text [read $handle]
close $handle
set out {}
foreach line [split $text \n] {
    if {[string match "corner=slow_hot vin=3.3 iload=0 *" $line]} {
        switch -- $error {
            ugf_doubled {
                regexp {ugf_hz=(\S+)} $line -> ugf
                regsub {ugf_hz=\S+} $line "ugf_hz=[expr {2 * $ugf}]" line
            }
            poles_swapped {
                # the gate pole and the second pole trade places
                regsub {poles_hz=-[0-9.e+]+,} $line "poles_hz=-1.825e+04," line
            }
            zero_left {
                regsub {(zeros_hz=\S*?),\+} $line {\1,-} line
            }
            default {
                puts stderr "plant: unknown error '$error'"
                exit 2
            }
        }
    }
    lappend out $line
}
set handle [open $target w]
puts -nonewline $handle [join $out \n]
close $handle
