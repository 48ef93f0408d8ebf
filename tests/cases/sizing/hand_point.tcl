# Holds a sizing report to the figures worked by hand in doc/sizing.md
set tolerance 0.05

proc fail {message} {
    puts "hand_point: FAIL: $message"
    exit 1
}

proc fields {line} {
    set result {}
    foreach word [split $line] {
        if {[regexp {^([a-z_0-9]+)=(\S*)$} $word -> key value]} {
            dict set result $key $value
        }
    }
    return $result
}

proc line_of {lines prefix} {
    foreach line $lines {
        if {[string match "$prefix*" $line]} {
            return [fields $line]
        }
    }
    fail "no line starting '$prefix'"
}

proc number {fields key} {
    if {![dict exists $fields $key] || ![string is double -strict [dict get $fields $key]]} {
        fail "no number $key"
    }
    dict get $fields $key
}

proc near {what value hand} {
    global tolerance
    set deviation [expr {$value / $hand - 1}]
    if {abs($deviation) > $tolerance} {
        fail [format "%s is %.5g, the hand figure %.5g (%+.1f %%)" $what $value $hand [expr {100 * $deviation}]]
    }
    puts [format "%s %.5g against %.5g by hand (%+.2f %%)" $what $value $hand [expr {100 * $deviation}]]
}

# a root of the list within the tolerance of HAND, with its sign
proc root_near {what list hand} {
    global tolerance
    foreach entry [split $list ,] {
        regexp {^([-+0-9.e]+)} $entry -> value
        if {[string is double -strict $value] && $value * $hand > 0 && abs($value / $hand - 1) <= $tolerance} {
            puts [format "%s %s against %.5g by hand" $what $entry $hand]
            return
        }
    }
    fail [format "%s: no root within %.0f %% of %.5g in %s" $what [expr {100 * $tolerance}] $hand $list]
}

if {[llength $argv] != 1} {
    fail "usage: tclsh tests/cases/sizing/hand_point.tcl REPORT"
}
set report [lindex $argv 0]
if {![file readable $report]} {
    fail "no report $report"
}
set handle [open $report r]
set lines [split [read $handle] \n]
close $handle

# slow_hot, 3.3 V, no load: the DC balance of the gate, the split x = (down + sink - up - follower) / (up + down + sink)
# and the input error 2 n Vt atanh(x) of a pair in weak inversion
set balance [line_of $lines "balance corner=slow_hot vin=3.3 iload=0 "]
near "sink (nA)" [number $balance sink_na] 0.10029
near "follower (nA)" [number $balance follower_na] 0.10188
near "split x" [number $balance x] 0.0015861
near "offset on the balance line (mV)" [number $balance offset_mv] 0.15801
near "offset on the point line (mV)" [number [line_of $lines "corner=slow_hot vin=3.3 iload=0 "] offset_mv] 0.15801

# the same point's loop: vout1 on its rail, the two-node Miller loop of the gate and vout
set point [line_of $lines "corner=slow_hot vin=3.3 iload=0 "]
set poles [dict get $point poles_hz]
set zeros [dict get $point zeros_hz]
regexp {^([-+0-9.e]+)} [lindex [split $poles ,] 0] -> lowest
near "lowest pole (Hz)" $lowest -5.7014
root_near "second gate-output pole (Hz)" $poles -1.8257e4
root_near "right-half-plane zero (Hz)" $zeros 8.2073e5
near "dc gain (dB)" [number $point dc_gain_db] 62.784
near "unity-gain frequency (Hz)" [number $point ugf_hz] 7294.9
near "phase margin (deg)" [number $point pm_deg] 67.755

# pass width of equation 11 from the printed KP: W = 2 I L / (KP V^2), 10 mA, 0.4 um, 150 mV
set pass [line_of $lines "pass corner=typical "]
near "equation 11 width (um)" [number $pass width_eq11_um] \
    [expr {2 * 10e-3 * 0.4e-6 / ([number $pass kp_ua_per_v2] * 1e-6 * 0.15 ** 2) * 1e6}]

# budget: the branches add up to the total
set sum 0.0
foreach line $lines {
    if {[string match "branch corner=typical *" $line]} {
        set sum [expr {$sum + [number [fields $line] ua]}]
    }
}
near "budget total (uA)" [number [line_of $lines "budget corner=typical "] total_ua] $sum
puts "hand_point: the report agrees with the hand figures within [expr {100 * $tolerance}] %"
