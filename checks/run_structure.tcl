# Runs the structure check of every cell in the cell list on its GDS.
# Usage: tclsh checks/run_structure.tcl ?--cells FILE? ?--gds DIR?
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join checks lib cells.tcl]

if {[catch {cells::options $argv} paths]} {
    puts "run_structure: $paths"
    puts "verdict: structure cannot run"
    exit 2
}
lassign $paths cells_file gds_dir
if {[catch {cells::read_list $cells_file} cells]} {
    puts "run_structure: $cells"
    puts "verdict: structure cannot run"
    exit 2
}

# a generator parameter, or the generator's own default
proc parameter {parameters key default} {
    if {[dict exists $parameters $key]} {
        return [dict get $parameters $key]
    }
    return $default
}

# stop on the first key missing from a cell's parameters
proc require {parameters args} {
    foreach key $args {
        if {![dict exists $parameters $key]} {
            error "no $key in the cell list"
        }
    }
}

# check arguments for a generator and its parameters
proc check_arguments {generator parameters} {
    switch -- $generator {
        pass_array {
            require $parameters segments fingers
            return [list pass_array --segments [dict get $parameters segments] \
                        --fingers [dict get $parameters fingers] --hv]
        }
        guard_ring_sub {
            require $parameters box
            return [list sub_ring --box {*}[dict get $parameters box] \
                        --net [parameter $parameters net vss]]
        }
        guard_ring_nwell {
            require $parameters box
            set arguments [list nwell_ring --box {*}[dict get $parameters box] \
                               --net [parameter $parameters net vdd]]
            if {[dict exists $parameters isolate] && [dict get $parameters isolate]} {
                lappend arguments --isolate
            }
            return $arguments
        }
        follower_iso {
            return [list follower_iso]
        }
        diff_pair_cc {
            require $parameters units
            return [list diff_pair --units [dict get $parameters units] --rings]
        }
        cascode_mirror {
            require $parameters ratio polarity
            return [list mirror --ratio [dict get $parameters ratio] \
                        --polarity [dict get $parameters polarity] --rings]
        }
        cmim_array {
            require $parameters rows columns size
            return [list cmim_array --rows [dict get $parameters rows] \
                        --columns [dict get $parameters columns] --size [dict get $parameters size]]
        }
        rppd_ladder {
            require $parameters units rows w l taps
            return [list rppd_ladder --units [dict get $parameters units] \
                        --rows [dict get $parameters rows] --w [dict get $parameters w] \
                        --l [dict get $parameters l] --taps {*}[dict get $parameters taps] --rings]
        }
    }
    return {}
}

set checked 0
set failed {}
dict for {cell spec} $cells {
    set generator [lindex $spec 0]
    if {[catch {check_arguments $generator [lrange $spec 1 end]} arguments]} {
        puts "$cell: cannot check, $arguments"
        lappend failed $cell
        continue
    }
    # every primitive has a structure check, so a cell without one is not passed over
    if {[llength $arguments] == 0} {
        puts "$cell: no structure check for $generator"
        lappend failed $cell
        continue
    }
    incr checked

    set gds [file join $gds_dir $cell.gds]
    if {![file exists $gds]} {
        puts "$cell: $gds is missing (make gds)"
        lappend failed $cell
        continue
    }

    lassign [cells::run_script checks/structure.py $gds $arguments] code output
    foreach line [split $output \n] {
        if {[regexp {^fail: (.*)} $line - finding]} {
            puts "$cell: $finding"
        } elseif {[regexp {^verdict: \S+ (.*)} $line - verdict]} {
            puts "$cell: $verdict"
        } else {
            puts "$cell:   $line"
        }
    }
    if {$code != 0} {
        lappend failed $cell
    }
}

if {$checked == 0 && [llength $failed] == 0} {
    puts "verdict: structure cannot run, no cell in $cells_file has a check"
    exit 2
}
if {[llength $failed] > 0} {
    puts "verdict: structure fails, $checked cell(s) checked, failed: [join $failed {, }]"
    exit 1
}
puts "verdict: structure passes, $checked cell(s) checked"
