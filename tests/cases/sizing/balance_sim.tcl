# Second simulation of two balance figures at slow_hot, 3.3 V and no load: e_up and steer
proc fail {message} {
    puts "balance_sim: FAIL: $message"
    exit 1
}
# -write leaves both decks in OUT_FOLDER and runs neither
set write_only 0
if {[lindex $argv 0] eq "-write"} {
    set write_only 1
    set argv [lrange $argv 1 end]
}
if {[llength $argv] != 2} {
    fail "usage: tclsh tests/cases/sizing/balance_sim.tcl ?-write? REPORT OUT_FOLDER"
}
lassign $argv report folder
set root [file normalize [file join [file dirname [info script]] .. .. ..]]

# balance line of the report
if {![file readable $report]} {
    fail "no report $report"
}
set handle [open $report r]
set text [read $handle]
close $handle
set prefix {balance corner=slow_hot vin=3.3 iload=0 }
set lines [lsearch -all -inline -glob [split $text \n] "$prefix*"]
if {[llength $lines] != 1} {
    fail "expected one line starting '$prefix' in $report, found [llength $lines]"
}
set fields {}
foreach word [lrange [split [string trim [lindex $lines 0]]] 1 end] {
    if {[regexp {^([a-z_0-9]+)=(.*)$} $word -> name value]} {
        dict set fields $name $value
    }
}
foreach name {vgate_v vout1_v v_steer_v v_load_v second_na e_up pulldown_na steer} {
    if {![dict exists $fields $name]} {
        fail "the balance line of $report has no $name"
    }
    set value [dict get $fields $name]
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
        fail "$name in the balance line of $report is not a number: '$value'"
    }
    set $name $value
}
foreach name {second_na pulldown_na steer} {
    if {[set $name] <= 0} {
        fail "$name in the balance line of $report is not positive: [set $name]"
    }
}

# device sizes
set design_file [file join $root sizing design.tcl]
if {[catch {source $design_file} message]} {
    fail "cannot read $design_file: $message"
}
foreach device {second_p steer} {
    foreach key {w l ng} {
        if {![info exists design] || ![dict exists $design $device $key]} {
            fail "$design_file gives no $key for $device"
        }
    }
}
proc size {device} {
    global design
    set size [dict get $design $device]
    return "w=[dict get $size w]u l=[dict get $size l]u ng=[dict get $size ng]"
}

# ngspice runs
file mkdir $folder
set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
if {![file readable [file join $kit .spiceinit]]} {
    fail "no kit .spiceinit in $kit"
}
file copy -force [file join $kit .spiceinit] [file join $folder .spiceinit]
set models [file join $kit models]
set corner ".lib [file join $models cornerMOShv.lib] mos_ss
.lib [file join $models cornerRES.lib] res_wcs
.lib [file join $models cornerCAP.lib] cap_wcs
.temp 125"
set ::env(PDK) ihp-sg13g2

# Earlier results are deleted first, so a run that writes nothing cannot pass on stale data.
proc simulate {name deck} {
    global folder write_only
    file delete [file join $folder $name.out] [file join $folder $name.dat]
    set handle [open [file join $folder $name.sp] w]
    puts $handle $deck
    close $handle
    if {$write_only} {
        return ""
    }
    set log [file join $folder $name.out]
    if {[catch {exec sh -c "cd '$folder' && ngspice -b $name.sp > $name.out 2>&1"}]} {
        fail "ngspice failed on $folder/$name.sp, see $log"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[regexp {(Error:.*|error:.*|simulation\(s\) aborted.*)$} $line -> what]} {
            fail "ngspice reported an error in $log: [string trim $what]"
        }
    }
    return $text
}

proc printed {text name log} {
    set values [regexp -all -line -inline "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $text]
    if {[llength $values] != 2} {
        fail "expected one '$name = number' line in $log, found [expr {[llength $values] / 2}]"
    }
    set value [lindex $values 1]
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
        fail "$name in $log is not a number: '$value'"
    }
    return $value
}

# pull-up gate at second_na, from a fine gate sweep
set v_ref [expr {3.3 - $v_load_v}]
simulate sweep "* second output pull-up, gate swept with the drain at v_load below the source
$corner
vs s 0 3.3
vsg s g 0
vd d 0 $v_ref
x1 d g s s sg13_hv_pmos [size second_p]
.control
set num_threads=1
dc vsg 0 1.6 0.5m
wrdata sweep.dat i(vd)
.endc
.end"

proc sweep_gate {data target} {
    if {![file readable $data]} {
        fail "ngspice wrote no $data"
    }
    set handle [open $data r]
    set rows [split [string trim [read $handle]] \n]
    close $handle
    set previous ""
    foreach row $rows {
        lassign [regexp -all -inline {\S+} $row] vsg current
        if {![string is double -strict $vsg] || ![string is double -strict $current]} {
            fail "$data has an unreadable row: '$row'"
        }
        if {$previous ne ""} {
            lassign $previous vsg0 current0
            if {$current0 > 0 && $current0 < $target && $current >= $target} {
                set fraction [expr {log($target / $current0) / log($current / $current0)}]
                return [expr {$vsg0 + $fraction * ($vsg - $vsg0)}]
            }
        }
        set previous [list $vsg $current]
    }
    fail [format "the pull-up never carries %.4g nA in $data" [expr {$target * 1e9}]]
}

# Without a sweep the point deck is written with the gate at the source.
set target [expr {$second_na * 1e-9}]
if {$write_only} {
    set gate 0
} else {
    set gate [sweep_gate [file join $folder sweep.dat] $target]
}

# pull-up at both drain voltages, and the steering pair
set log [file join $folder point.out]
set text [simulate point "* second output pull-up at two drain voltages and the steering pair
$corner
vs s 0 3.3
vsg s g $gate
vdref dref 0 $v_ref
vdout dout 0 $vgate_v
xref dref g s s sg13_hv_pmos [size second_p]
xout dout g s s sg13_hv_pmos [size second_p]

vsteer gsteer 0 $v_steer_v
vvout1 gvout1 0 $vout1_v
vdsteer dsteer 0 3.3
vdvout1 dvout1 0 3.3
xsteer dsteer gsteer tail tail sg13_hv_nmos [size steer]
xvout1 dvout1 gvout1 tail tail sg13_hv_nmos [size steer]
itail tail 0 ${pulldown_na}n
.control
set num_threads=1
op
let i_ref = i(vdref)
let i_out = i(vdout)
let i_steer = -i(vdsteer)
let i_vout1 = -i(vdvout1)
print i_ref i_out i_steer i_vout1
.endc
.end"]
if {$write_only} {
    puts "balance_sim: wrote [file join $folder sweep.sp] and [file join $folder point.sp]"
    exit 0
}
foreach name {i_ref i_out i_steer i_vout1} {
    set $name [printed $text $name $log]
    if {[set $name] <= 0} {
        fail "$name in $log is not positive: [set $name]"
    }
}

# The gate was found by interpolation, so check it lands on second_na before taking the ratio.
if {abs($i_ref / $target - 1) > 0.002} {
    fail [format "the pull-up carries %.4g nA at the interpolated gate, not %.4g nA" [expr {$i_ref * 1e9}] $second_na]
}

# comparison
set e_up_sim [expr {$i_out / $i_ref}]
set error_report [expr {1 - $e_up}]
set error_sim [expr {1 - $e_up_sim}]
set error_limit [expr {0.25 * abs($error_sim) + 0.0003}]
set steer_sim [expr {$i_steer / ($i_steer + $i_vout1)}]
set steer_deviation [expr {$steer / $steer_sim - 1}]

puts [format "balance_sim: pull-up gate %.5f V below the source for %.4g nA at %.5f V" $gate $second_na $v_load_v]
puts [format "balance_sim: e_up report %.6f, second simulation %.6f, drain error %.6f against %.6f (%+.6f, limit ±%.6f)" \
    $e_up $e_up_sim $error_report $error_sim [expr {$error_report - $error_sim}] $error_limit]
puts [format "balance_sim: steer report %.5g, second simulation %.5g (%+.2f %%, limit ±10 %%)" \
    $steer $steer_sim [expr {100 * $steer_deviation}]]

set differing {}
if {abs($error_report - $error_sim) > $error_limit} {
    lappend differing e_up
}
if {abs($steer_deviation) > 0.10} {
    lappend differing steer
}
if {[llength $differing] > 0} {
    fail "[join $differing { and }] [expr {[llength $differing] > 1 ? "differ" : "differs"}] from the second simulation"
}
puts "balance_sim: the balance agrees with a second simulation"
