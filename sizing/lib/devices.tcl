# Device data of the kit's models at one corner: ngspice sweeps, cached in build/sizing/
namespace eval devices {
    variable op_vars {ids gm gds cgg cgs cgd cgsol cgdol vdss}
    variable tables {}
    variable quick
    array set quick {}
    # drain sweep: drain to 3.4 V in 20 mV steps, gate 0 V to 1.2 V in 50 mV steps
    variable drain_sweep {3.4 0.02 0.0 1.2 0.05}
    # grid of the step model's devices: drain to 3.4 V in 50 mV steps, gate to 3.4 V in 20 mV
    # steps, the current alone
    variable grid_sweep {3.4 0.05 3.4 0.02}
    variable grids
    array set grids {}
}

proc devices::fail {message} {
    return -code error "devices: $message"
}

# corner sections of the kit's libraries
proc devices::libs {corner} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set res [expr {[dict exists $corner res] ? [dict get $corner res] : "typ"}]
    set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "typ"}]
    return [list \
        ".lib [file join $models cornerMOShv.lib] mos_[dict get $corner process]" \
        ".lib [file join $models cornerRES.lib] res_$res" \
        ".lib [file join $models cornerCAP.lib] cap_$cap"]
}

# One sweep per device: gate swept at a fixed drain, every operating-point figure saved.
# DEVICES is a list of {name type w l ng vds vin}; a name of pass uses the pass_array schematic.
proc devices::deck {corner devices schematic_dir} {
    variable op_vars
    variable drain_sweep
    variable grid_sweep
    set lines [list "* sizing device data at [dict get $corner name]"]
    lappend lines {*}[libs $corner]
    lappend lines ".temp [dict get $corner temp]" ".option seed=1"
    lappend lines ".include [file join $schematic_dir pass_array.spice]"
    lappend lines ".include [file join $schematic_dir follower_iso.spice]"

    set control {}
    foreach device $devices {
        lassign $device name type w l ng vds vin
        set instance [instance_path $name $type]
        switch -- $type {
            pass {
                # source and body at vin, drain at vout, gate swept
                # the gate source hangs from vin, so the sweep is the source-gate voltage
                lappend lines "vs_$name s_$name 0 $vin" "vg_$name s_$name g_$name 0" \
                    "vd_$name d_$name 0 [expr {$vin - $vds}]" \
                    "x$name s_$name g_$name d_$name pass_array"
                set sweep "dc vg_$name 0 $vin 0.002"
                set current "-i(vd_$name)"
            }
            pass_drop {
                # gate at 0 V, drain swept down from vin: source-drain voltage against current
                lappend lines "vs_$name s_$name 0 $vin" "vg_$name g_$name 0 0" \
                    "vd_$name s_$name d_$name 0" \
                    "x$name s_$name g_$name d_$name pass_array"
                set sweep "dc vd_$name 0 0.4 0.002"
                set current "i(vd_$name)"
            }
            follower {
                # body on the source inside the cell, source at ground
                lappend lines "vd_$name d_$name 0 $vds" "vg_$name g_$name 0 0" \
                    "x$name d_$name g_$name 0 0 follower_iso"
                set sweep "dc vg_$name 0 1.6 0.002"
                set current "-i(vd_$name)"
            }
            nmos {
                lappend lines "vd_$name d_$name 0 $vds" "vg_$name g_$name 0 0" \
                    "x$name d_$name g_$name 0 0 sg13_hv_nmos w=${w}u l=${l}u ng=$ng"
                set sweep "dc vg_$name 0 1.6 0.002"
                set current "-i(vd_$name)"
            }
            pmos {
                # drawn from ground up: source and body at 0, gate and drain negative
                lappend lines "vd_$name d_$name 0 -$vds" "vg_$name g_$name 0 0" \
                    "x$name d_$name g_$name 0 0 sg13_hv_pmos w=${w}u l=${l}u ng=$ng"
                set sweep "dc vg_$name 0 -1.6 -0.002"
                set current "i(vd_$name)"
            }
            nmos_drain - pmos_drain {
                # drain swept at a ladder of gate voltages, for the current's drain dependence
                set kind [string range $type 0 3]
                set sign [expr {$kind eq "pmos" ? "-" : ""}]
                lappend lines "vd_$name d_$name 0 0" "vg_$name g_$name 0 0" \
                    "x$name d_$name g_$name 0 0 sg13_hv_$kind w=${w}u l=${l}u ng=$ng"
                lassign [lmap value $drain_sweep {string cat $sign $value}] top step first last gate_step
                set sweep "dc vd_$name 0 $top $step vg_$name $first $last $gate_step"
                set current [expr {$kind eq "pmos" ? "i(vd_$name)" : "-i(vd_$name)"}]
            }
            nmos_grid - pmos_grid - pass_grid {
                # current over a grid of gate and drain voltages, drawn from ground like the
                # pmos sweep for the p-type devices; the pass array's source and body are one
                set kind [string range $type 0 3]
                set sign [expr {$kind eq "nmos" ? "" : "-"}]
                lappend lines "vd_$name d_$name 0 0" "vg_$name g_$name 0 0"
                if {$kind eq "pass"} {
                    lappend lines "x$name 0 g_$name d_$name pass_array"
                } else {
                    lappend lines "x$name d_$name g_$name 0 0 sg13_hv_$kind w=${w}u l=${l}u ng=$ng"
                }
                lassign $grid_sweep drain_top drain_step gate_top gate_step
                set sweep "dc vd_$name 0 $sign$drain_top $sign$drain_step vg_$name 0 $sign$gate_top $sign$gate_step"
                set current [expr {$kind eq "nmos" ? "-i(vd_$name)" : "i(vd_$name)"}]
                lappend control "save i(vd_$name)" $sweep "let current = $current" \
                    "wrdata $name.dat current" "destroy all"
                continue
            }
            default { fail "unknown device type '$type' of $name" }
        }
        set saves {}
        foreach var $op_vars {
            lappend saves "@$instance\[$var\]"
        }
        lappend control "save [join $saves]" "save i(vd_$name)" $sweep \
            "let current = $current" \
            "wrdata $name.dat current [join $saves]" "destroy all"
    }

    # passives: one rppd unit and one cmim unit, resistance at DC and capacitance at 1 MHz.
    # The rppd unit's capacitance is read with both ends driven together against its body,
    # which carries the whole of it; the current through vrb is jwC, so its imaginary part is
    # positive, and the cmim source delivers jwC, so i(vc) has a negative imaginary part.
    lappend lines "vr rtop 0 dc 1" "xres rtop 0 0 rppd w=1u l=20u" \
        "vrc rends 0 dc 0 ac 1" "xresc rends rends rbulk rppd w=1u l=20u" "vrb rbulk 0 0" \
        "vc ctop 0 dc 0 ac 1" "xcap ctop 0 cap_cmim w=40u l=40u"
    lappend control "save i(vr) i(vrb) i(vc)" "op" "let r_unit = 1 / abs(i(vr))" "print r_unit" "destroy all" \
        "ac lin 1 1e6 1e6" "let c_res = imag(i(vrb)) / (2 * pi * 1e6)" \
        "let c_cap = -imag(i(vc)) / (2 * pi * 1e6)" "print c_res c_cap"

    lappend lines ".control" "set num_threads=1" {*}$control ".endc" ".end"
    return [join $lines \n]\n
}

proc devices::instance_path {name type} {
    switch -- $type {
        pass - pass_drop { return "n.x$name.xseg0.nsg13_hv_pmos" }
        follower { return "n.x$name.xfollower.nsg13_hv_nmos" }
        nmos_drain - pmos_drain { return "n.x$name.nsg13_hv_[string range $type 0 3]" }
        default { return "n.x$name.nsg13_hv_$type" }
    }
}

# Runs the deck in FOLDER unless the same deck already ran there and left its data.
proc devices::run {folder deck names} {
    run_all [list [list $folder $deck $names]] 1
}

# Runs the decks of RUNS, each {folder deck names}, JOBS at a time, each where it has not
# run already with the same text and left its data.
proc devices::run_all {runs jobs} {
    set waiting {}
    foreach run $runs {
        lassign $run folder deck names
        if {![cached $folder $deck $names]} {
            write_deck $folder $deck
            lappend waiting $folder
        }
    }
    set ::env(PDK) ihp-sg13g2
    while {[llength $waiting] > 0} {
        set batch [lrange $waiting 0 [expr {$jobs - 1}]]
        set waiting [lrange $waiting $jobs end]
        set pipes {}
        foreach folder $batch {
            lappend pipes $folder [open |[list sh -c "cd '$folder' && ngspice -b devices.sp > devices.out 2>&1" << ""] r]
        }
        set failed {}
        foreach {folder pipe} $pipes {
            if {[catch {close $pipe}]} {
                lappend failed $folder
            }
        }
        foreach folder $failed {
            fail "ngspice failed on [file join $folder devices.sp], see [file join $folder devices.out]"
        }
        foreach folder $batch {
            check_output [file join $folder devices.out]
        }
    }
}

proc devices::cached {folder deck names} {
    set deck_file [file join $folder devices.sp]
    if {![file readable $deck_file] || ![file readable [file join $folder devices.out]]} {
        return 0
    }
    set file [open $deck_file r]
    set old [read $file]
    close $file
    if {$old ne $deck} {
        return 0
    }
    foreach name $names {
        if {![file readable [file join $folder $name.dat]]} {
            return 0
        }
    }
    return 1
}

# a fresh run folder: the kit's start-up file and the deck, no data of an earlier run
proc devices::write_deck {folder deck} {
    file mkdir $folder
    foreach old [glob -nocomplain -directory $folder *.dat devices.out] {
        file delete $old
    }
    set spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $spiceinit]} {
        fail "no kit .spiceinit at $spiceinit"
    }
    file copy -force $spiceinit [file join $folder .spiceinit]
    set file [open [file join $folder devices.sp] w]
    puts -nonewline $file $deck
    close $file
}

proc devices::read_text {file what} {
    if {![file readable $file]} {
        fail "no $what $file"
    }
    set handle [open $file r]
    set text [read $handle]
    close $handle
    return $text
}

# ngspice goes on after a missing vector or a failed analysis, so its log is read for them.
proc devices::check_output {file} {
    foreach line [split [read_text $file "ngspice output"] \n] {
        if {[regexp {(Error:.*|error:.*|simulation\(s\) aborted.*)$} $line -> what]} {
            fail "ngspice reported an error in $file: [string trim $what]"
        }
    }
}

# Reads one sweep written by wrdata: columns of x and value pairs, all numbers.
proc devices::read_sweep {file columns} {
    set text [read_text $file "sweep data"]
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 * [llength $columns]} {
            fail "$file line $number has [llength $fields] fields, expected [expr {2 * [llength $columns]}]"
        }
        set row {}
        dict set row sweep [lindex $fields 0]
        foreach {x value} $fields name $columns {
            if {![string is double -strict $x]} {
                fail "$file line $number: the sweep value beside $name is not a number: '$x'"
            }
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                fail "$file line $number: $name is not a number: '$value'"
            }
            dict set row $name $value
        }
        lappend rows $row
    }
    if {[llength $rows] < 10} {
        fail "$file holds [llength $rows] rows, too few for a sweep"
    }
    return $rows
}

# Reads 'name = value' printed by ngspice, exactly once, as a positive number.
proc devices::read_printed {file name} {
    check_output $file
    set values {}
    foreach line [split [read_text $file "ngspice output"] \n] {
        if {[regexp "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $line -> value]} {
            lappend values $value
        }
    }
    if {[llength $values] != 1} {
        fail "expected one '$name = number' line in $file, found [llength $values]"
    }
    set value [lindex $values 0]
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value] || $value <= 0} {
        fail "$name in $file is not a positive number: '$value'"
    }
    return $value
}

# Loads every sweep of a corner into the table, keyed by corner name and device name.
proc devices::load {corner devices folder} {
    variable op_vars
    variable tables
    variable quick
    variable grids
    array unset quick "[dict get $corner name],*"
    array unset grids "[dict get $corner name],*"
    set columns [list id {*}$op_vars]
    foreach device $devices {
        set name [lindex $device 0]
        if {[string match *_grid [lindex $device 1]]} {
            set file [file join $folder $name.dat]
            set grids([dict get $corner name],$name) [grid_rows $file [read_sweep $file id]]
            continue
        }
        set rows [read_sweep [file join $folder $name.dat] $columns]
        if {[string match *_drain [lindex $device 1]]} {
            dict set tables [dict get $corner name] $name [drain_blocks [file join $folder $name.dat] $rows]
            continue
        }
        set scale [expr {[string match pass* [lindex $device 1]] ? 8.0 : 1.0}]
        set clean {}
        foreach row $rows {
            # the pass array is eight equal segments and only the first is read; conductances
            # are taken as magnitudes, capacitances keep the sign the model gives them
            foreach var {gm gds} {
                dict set row $var [expr {abs([dict get $row $var]) * $scale}]
            }
            foreach var {cgg cgs cgd cgsol cgdol} {
                dict set row $var [expr {[dict get $row $var] * $scale}]
            }
            dict set row ids [expr {abs([dict get $row ids]) * $scale}]
            dict set row id [expr {abs([dict get $row id])}]
            dict set row vg [expr {abs([dict get $row sweep])}]
            dict unset row sweep
            lappend clean $row
        }
        dict set tables [dict get $corner name] $name $clean
    }
    set out [file join $folder devices.out]
    check_output $out
    foreach name {r_unit c_res c_cap} {
        dict set tables [dict get $corner name] $name [read_printed $out $name]
    }
}

proc devices::value {corner name} {
    variable tables
    if {![dict exists $tables $corner $name]} {
        fail "no device data for $name at $corner"
    }
    return [dict get $tables $corner $name]
}

# Operating point of a swept device at drain current CURRENT, by log interpolation between
# the two sweep points around it; the gate voltage and every figure are interpolated.
proc devices::at_current {corner name current} {
    set rows [value $corner $name]
    set previous ""
    foreach row $rows {
        set id [dict get $row id]
        if {$previous ne "" && $id >= $current && [dict get $previous id] < $current
                && [dict get $previous id] > 0} {
            set low [dict get $previous id]
            set fraction [expr {log($current / $low) / log($id / $low)}]
            set point {}
            dict for {key value} $row {
                set before [dict get $previous $key]
                dict set point $key [expr {$before + $fraction * ($value - $before)}]
            }
            dict set point id $current
            return $point
        }
        set previous $row
    }
    fail [format "%s at %s never carries %.3g A in its sweep" $name $corner $current]
}

# Drain current and figures at gate voltage VG (magnitude from the device's own source).
proc devices::at_gate {corner name vg} {
    set rows [value $corner $name]

    # below the sweep the device is deep in weak inversion: scale the first point by the
    # exponential slope of the first two
    set first [lindex $rows 0]
    if {$vg < [dict get $first vg]} {
        set second [lindex $rows 1]
        set slope [expr {log([dict get $second id] / [dict get $first id])
                         / ([dict get $second vg] - [dict get $first vg])}]
        set factor [expr {exp($slope * ($vg - [dict get $first vg]))}]
        set point $first
        foreach key {id ids gm gds} {
            dict set point $key [expr {[dict get $first $key] * $factor}]
        }
        dict set point vg $vg
        return $point
    }
    set previous ""
    foreach row $rows {
        set v [dict get $row vg]
        if {$previous ne "" && $v >= $vg && [dict get $previous vg] <= $vg} {
            set before [dict get $previous vg]
            set fraction [expr {$v == $before ? 0.0 : ($vg - $before) / ($v - $before)}]
            set point {}
            dict for {key value} $row {
                dict set point $key [expr {[dict get $previous $key] + $fraction * ($value - [dict get $previous $key])}]
            }
            return $point
        }
        set previous $row
    }
    fail [format "gate voltage %.3f V is outside the sweep of %s at %s" $vg $name $corner]
}

# Splits a drain sweep into one block per gate voltage (the drain restarts at 0 in each) and
# keeps the drain voltage and current magnitudes of every row.
proc devices::drain_blocks {file rows} {
    variable drain_sweep
    lassign $drain_sweep top step first last gate_step
    set per_block [expr {int(round($top / $step)) + 1}]
    set blocks_expected [expr {int(round(($last - $first) / $gate_step)) + 1}]
    if {[llength $rows] != $per_block * $blocks_expected} {
        fail "$file holds [llength $rows] rows, expected $blocks_expected gate steps of $per_block drain steps"
    }
    set blocks {}
    for {set k 0} {$k < $blocks_expected} {incr k} {
        set block {}
        foreach row [lrange $rows [expr {$k * $per_block}] [expr {($k + 1) * $per_block - 1}]] {
            lappend block [list [expr {abs([dict get $row sweep])}] [expr {abs([dict get $row id])}]]
        }
        if {[lindex $block 0 0] != 0} {
            fail "$file: gate step $k does not start at a drain voltage of 0"
        }
        lappend blocks [list [expr {$first + $k * $gate_step}] $block]
    }
    return $blocks
}

# Current of a drain block at drain voltage VDS, by linear interpolation.
proc devices::drain_current {block vds} {
    set previous ""
    foreach row $block {
        lassign $row v i
        if {$previous ne "" && $v >= $vds} {
            lassign $previous v0 i0
            return [expr {$i0 + ($i - $i0) * ($vds - $v0) / ($v - $v0)}]
        }
        set previous $row
    }
    fail [format "drain voltage %.3f V is outside the drain sweep" $vds]
}

# Ratio of the current at drain voltage VDS to the current at REFERENCE, for a device that
# carries about CURRENT: a mirror output at VDS against its diode at REFERENCE. The gate step
# whose current at the reference lies nearest CURRENT in its logarithm is used.
proc devices::drain_factor {corner name current vds reference} {
    if {$current <= 0} {
        fail "drain factor of $name at $corner asked for a current of $current A"
    }
    set best ""
    foreach block [value $corner $name] {
        set at [drain_current [lindex $block 1] $reference]
        if {$at <= 0} continue
        set distance [expr {abs(log($at / $current))}]
        if {$best eq "" || $distance < [lindex $best 0]} {
            set best [list $distance [lindex $block 1] $at]
        }
    }
    if {$best eq "" || [lindex $best 0] > log(10.0)} {
        fail [format "the drain sweep of %s at %s has no gate step within a decade of %.3g A" $name $corner $current]
    }
    expr {[drain_current [lindex $best 1] $vds] / [lindex $best 2]}
}

# Drain current at gate voltage VG, by linear interpolation in the logarithm of the current,
# with a binary search over the sweep; below the sweep, the exponential slope of its first two
# points. This is the quick form of at_gate for the solvers, which call it many times.
proc devices::id_at_gate {corner name vg} {
    variable quick
    if {![info exists quick($corner,$name)]} {
        set vgs {}
        set ids {}
        foreach row [value $corner $name] {
            lappend vgs [dict get $row vg]
            lappend ids [expr {max([dict get $row id], 1e-30)}]
        }
        set quick($corner,$name) [list $vgs $ids]
    }
    lassign $quick($corner,$name) vgs ids
    set last [expr {[llength $vgs] - 1}]
    if {$vg <= [lindex $vgs 0]} {
        set slope [expr {log([lindex $ids 1] / [lindex $ids 0]) / ([lindex $vgs 1] - [lindex $vgs 0])}]
        return [expr {[lindex $ids 0] * exp($slope * ($vg - [lindex $vgs 0]))}]
    }
    if {$vg > [lindex $vgs $last]} {
        fail [format "gate voltage %.3f V is outside the sweep of %s at %s" $vg $name $corner]
    }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $vgs $middle] < $vg} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set v0 [lindex $vgs $low]
    set v1 [lindex $vgs $high]
    set fraction [expr {$v1 == $v0 ? 0.0 : ($vg - $v0) / ($v1 - $v0)}]
    expr {exp(log([lindex $ids $low]) + $fraction * (log([lindex $ids $high]) - log([lindex $ids $low])))}
}

# Forgets the quick tables, for a new load of the device data.
proc devices::forget {} {
    variable quick
    array unset quick
}

# A grid sweep as one list of drain-voltage rows per gate step, currents as magnitudes; the
# gate and drain steps must be those of grid_sweep, in order. The pass array's grid is the
# whole array.
proc devices::grid_rows {file rows} {
    variable grid_sweep
    lassign $grid_sweep drain_top drain_step gate_top gate_step
    set per_gate [expr {int(round($drain_top / $drain_step)) + 1}]
    set gates [expr {int(round($gate_top / $gate_step)) + 1}]
    if {[llength $rows] != $per_gate * $gates} {
        fail "$file holds [llength $rows] rows, expected $gates gate steps of $per_gate drain steps"
    }
    set table {}
    for {set k 0} {$k < $gates} {incr k} {
        set currents {}
        set j 0
        foreach row [lrange $rows [expr {$k * $per_gate}] [expr {($k + 1) * $per_gate - 1}]] {
            set vd [expr {abs([dict get $row sweep])}]
            if {abs($vd - $j * $drain_step) > 1e-6} {
                fail "$file: gate step $k, row $j is at a drain voltage of $vd V, not [expr {$j * $drain_step}] V"
            }
            lappend currents [expr {abs([dict get $row id])}]
            incr j
        }
        lappend table $currents
    }
    list $drain_step $gate_step $table
}

# Current of a grid device at gate voltage VG and drain voltage VD (magnitudes from its own
# source): linear in the drain voltage, then logarithmic between the two gate steps. Below a
# gate voltage of 0 the first two steps' exponential slope goes on; a drain voltage below 0
# gives no current, and one up to 0.5 V above the grid the current at its top. Outside the
# grid otherwise, it fails.
proc devices::grid_current {corner name vg vd} {
    variable grids
    if {![info exists grids($corner,$name)]} {
        fail "no grid data for $name at $corner"
    }
    lassign $grids($corner,$name) drain_step gate_step table
    if {$vd <= 0} {
        return 0.0
    }
    set dj [expr {$vd / $drain_step}]
    set j [expr {int($dj)}]
    set last [expr {[llength [lindex $table 0]] - 1}]
    if {$j >= $last} {
        # a node kicked a little above the top of the grid by its capacitances: the current at
        # the top, where the device is saturated
        if {$vd > ($last * $drain_step) + 0.5} {
            fail [format "drain voltage %.3f V is outside the grid of %s at %s" $vd $name $corner]
        }
        set j [expr {$last - 1}]
        set dj $last
    }
    set fd [expr {$dj - $j}]
    set gi [expr {$vg / $gate_step}]
    if {$gi < 0} {
        set i 0
    } else {
        set i [expr {int($gi)}]
    }
    if {$i >= [llength $table] - 1} {
        if {$i == [llength $table] - 1 && $gi - $i < 1e-9} {
            incr i -1
        } else {
            fail [format "gate voltage %.3f V is outside the grid of %s at %s" $vg $name $corner]
        }
    }
    set row0 [lindex $table $i]
    set row1 [lindex $table [expr {$i + 1}]]
    set a0 [lindex $row0 $j]
    set a1 [lindex $row1 $j]
    set i0 [expr {$a0 + $fd * ([lindex $row0 [expr {$j + 1}]] - $a0)}]
    set i1 [expr {$a1 + $fd * ([lindex $row1 [expr {$j + 1}]] - $a1)}]
    if {$i0 <= 0 || $i1 <= 0} {
        return [expr {max(0.0, $i0 + ($gi - $i) * ($i1 - $i0))}]
    }
    expr {exp(log($i0) + ($gi - $i) * (log($i1) - log($i0)))}
}
