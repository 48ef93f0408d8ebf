# Device table of the error amplifier for the design notes, from operating points of the LDO schematic.
set root [file normalize [file join [file dirname [info script]] ..]]
set check_name amp_table
source [file join $root checks lib ngspice.tcl]

set netlist build/schematic/ldo.spice
set folder build/amp_table

# group of every instance, by its name in the schematic
set groups {
    bias                          {Mb0}
    tails                         {Mt0 Mt1 Mtb0 Mtb1}
    "input pair"                  {M1a M1b M1c M1d M2a M2b M2c M2d}
    "gm-boost pair"               {M11a M11b M11c M11d M12a M12b M12c M12d}
    "first-stage loads and mirror" {M3 M3c M4 M4c M7 M7c M5 M5c}
    "cascode biases"              {Mcp0 Mcp1 Mcp Mcns Mcn}
    "main output"                 {M15 M16 M17 M18}
    "second output"               {M6 M8c M8}
    "steering pair and sink"      {Mst Msa Msb Mvb Mvs}
    follower                      {fol}
    "adaptive bias"               {Ms Msc Msd Mn1 Mn2}
    compensation                  {Cc Cc2}
}

# run name, load current, column label
set loads {
    no_load  0   "no load"
    load_10m 10m "10 mA"
}
set quantities {ids vgs vds vdss vgt}
set off_current 1e-12

proc usage {message} {
    fail "$message\nusage: tclsh doc/amp_table.tcl ?-netlist FILE? ?-folder DIR?"
}

read_options $argv {
    -netlist netlist
    -folder  folder
}
cd $root

# netlist lines with continuations joined, each as {line_number text}
proc read_lines {file} {
    if {![file readable $file]} {
        fail "no netlist $file"
    }
    set handle [open $file r]
    set text [read $handle]
    close $handle
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                fail "$file line $number: continuation without a line before it"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
        } else {
            lappend lines [list $number $line]
        }
    }
    return $lines
}

# the lines between .subckt NAME and its .ends, without comments and blank lines
proc subckt_body {file lines name} {
    set bodies {}
    set inside 0
    foreach entry $lines {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[string tolower [lindex $words 1]] eq $name}]
            if {$inside} {
                lappend bodies {}
            }
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [llength $words] > 0 && [string index $first 0] ne "*"} {
            lset bodies end [concat [lindex $bodies end] [list $entry]]
        }
    }
    if {[llength $bodies] != 1} {
        fail "$file holds [llength $bodies] .subckt $name definitions, expected one"
    }
    return [lindex $bodies 0]
}

# An instance line as {name nodes model parameters}; the parameters must be exactly NAMES with
# numeric values, and m, when present, must be 1 because the table gives one device per row.
proc parse_instance {file entry node_count names} {
    lassign $entry number line
    set words [regexp -all -inline {\S+} $line]
    set positional {}
    set parameters {}
    foreach word $words {
        if {[string first = $word] >= 0} {
            lassign [split $word =] key value
            set key [string tolower $key]
            set number_value [spice_number $value]
            if {[llength [split $word =]] != 2 || $number_value eq "" || [dict exists $parameters $key]} {
                fail "$file line $number: cannot parse '$word' in: $line"
            }
            dict set parameters $key $number_value
        } elseif {[dict size $parameters] > 0} {
            fail "$file line $number: '$word' after the parameters in: $line"
        } else {
            lappend positional $word
        }
    }
    set name [lindex $positional 0]
    if {[string tolower [string index $name 0]] ne "x" || [llength $positional] != $node_count + 2} {
        fail "$file line $number: cannot parse: $line"
    }
    if {[dict exists $parameters m]} {
        if {[dict get $parameters m] != 1} {
            fail "$file line $number: only m=1 is supported: $line"
        }
        dict unset parameters m
    }
    if {[lsort [dict keys $parameters]] ne [lsort $names]} {
        fail "$file line $number: expected parameters [join $names {, }] (and m=1): $line"
    }
    if {[dict exists $parameters ng]} {
        set fingers [dict get $parameters ng]
        if {$fingers < 1 || $fingers != int($fingers)} {
            fail "$file line $number: ng=$fingers is not a whole number of fingers: $line"
        }
    }
    list $name [lrange $positional 1 end-1] [string tolower [lindex $positional end]] $parameters
}

# the last word before the parameters, in lower case
proc instance_model {entry} {
    set words [lsearch -all -inline -not [regexp -all -inline {\S+} [lindex $entry 1]] *=*]
    string tolower [lindex $words end]
}

# follower_iso holds one kit MOS device, returned as {name model size}
proc follower_device {netlist lines} {
    set body [subckt_body $netlist $lines follower_iso]
    if {[llength $body] != 1} {
        fail "$netlist: .subckt follower_iso holds [llength $body] lines, expected one device"
    }
    set entry [lindex $body 0]
    if {[instance_model $entry] ni {sg13_hv_nmos sg13_hv_pmos}} {
        fail "$netlist line [lindex $entry 0]: cannot parse follower_iso line: [lindex $entry 1]"
    }
    lassign [parse_instance $netlist $entry 4 {w l ng}] name - model size
    list [string tolower $name] $model $size
}

proc device_label {instance} {
    set label [string range $instance 1 end]
    if {[string tolower [string index $label 0]] in {m c}} {
        set label [string toupper [string index $label 0]][string range $label 1 end]
    }
    return $label
}

# netlist
set lines [read_lines $netlist]
set amp_instances {}
foreach entry [subckt_body $netlist $lines ldo] {
    if {[instance_model $entry] eq "error_amp"} {
        lappend amp_instances [string tolower [lindex [regexp -all -inline {\S+} [lindex $entry 1]] 0]]
    }
}
if {[llength $amp_instances] != 1} {
    fail "$netlist: .subckt ldo holds [llength $amp_instances] error_amp instances, expected one"
}
set amp_path n.xdut.[lindex $amp_instances 0]

# error_amp devices in netlist order, each a dict
set devices {}
set labels {}
foreach entry [subckt_body $netlist $lines error_amp] {
    set model [instance_model $entry]
    switch -- $model {
        sg13_hv_nmos - sg13_hv_pmos {
            lassign [parse_instance $netlist $entry 4 {w l ng}] name - - size
            set type [string range $model end-3 end]
            set path $amp_path.[string tolower $name].n$model
        }
        cap_cmim {
            lassign [parse_instance $netlist $entry 2 {w l}] name - - size
            set type cap_cmim
            set path ""
        }
        follower_iso {
            lassign [parse_instance $netlist $entry 4 {}] name
            lassign [follower_device $netlist $lines] inner model size
            set type follower
            set path $amp_path.[string tolower $name].$inner.n$model
        }
        default {
            fail "$netlist line [lindex $entry 0]: cannot parse error_amp line: [lindex $entry 1]"
        }
    }
    set label [device_label $name]
    if {$label in $labels} {
        fail "$netlist line [lindex $entry 0]: $name appears twice in error_amp"
    }
    lappend labels $label
    lappend devices [dict create label $label type $type size $size path $path \
        key [string tolower [regsub -all {[^A-Za-z0-9]} $label {}]]]
}
if {[llength $devices] == 0} {
    fail "$netlist: .subckt error_amp holds no devices"
}

# every instance in exactly one group, every group entry an instance
set group_of {}
foreach {group members} $groups {
    foreach member $members {
        if {[dict exists $group_of $member]} {
            fail "$member is listed in groups [dict get $group_of $member] and $group"
        }
        dict set group_of $member $group
    }
}
set problems {}
foreach label $labels {
    if {![dict exists $group_of $label]} {
        lappend problems "$label has no group"
    }
}
dict for {member group} $group_of {
    if {$member ni $labels} {
        lappend problems "$member of group '$group' is not in error_amp"
    }
}
if {[llength $problems]} {
    fail "$netlist: [join $problems {; }]"
}

# one operating point per load: the amp_op bench, then the device figures in a second control block
set corner {process tt temp 27 vdd 1.4 res typ cap typ}
proc device_prints {devices} {
    global quantities
    set lines {.control}
    foreach device $devices {
        if {[dict get $device path] eq ""} {
            continue
        }
        foreach quantity $quantities {
            set vector [dict get $device key]_$quantity
            lappend lines "let $vector = @[dict get $device path]\[$quantity\]" "print $vector"
        }
    }
    lappend lines .endc
}

set points {}
foreach {run load column} $loads {
    run_folder $folder [list $run.log]
    write_deck [file join $folder $run.sp] "error amplifier operating points at typical, vin 1.4 V, load $load" \
        $corner bench/amp_op.sp [list iload $load] [file normalize $netlist] [device_prints $devices]
    run_ngspice $folder $run.sp $run.log
    set log [file join $folder $run.log]
    set values {}
    foreach device $devices {
        if {[dict get $device path] eq ""} {
            continue
        }
        foreach quantity $quantities {
            dict set values [dict get $device label] $quantity \
                [read_signed_figure $log [dict get $device key]_$quantity]
        }
    }
    dict set points $run $values
}

# table
fconfigure stdout -encoding utf-8

proc significant {value digits} {
    if {$value == 0} {
        return 0
    }
    set places [expr {$digits - 1 - int(floor(log10(abs($value))))}]
    if {$places <= 0} {
        return [format %.0f [expr {round($value / 10.0 ** (-$places)) * 10.0 ** (-$places)}]]
    }
    format %.${places}f $value
}

proc region {op} {
    if {abs([dict get $op ids]) < $::off_current} {
        return off
    }
    set inversion [expr {[dict get $op vgt] < 0 ? "weak" : "strong"}]
    set saturation [expr {[dict get $op vds] >= [dict get $op vdss] ? "sat" : "triode"}]
    return "$inversion, $saturation"
}

proc micrometres {metres} {
    format %.6g [expr {$metres * 1e6}]
}

proc size_text {size} {
    set text "[micrometres [dict get $size w]]/[micrometres [dict get $size l]]"
    if {[dict exists $size ng]} {
        set fingers [expr {int([dict get $size ng])}]
        append text ", $fingers finger[expr {$fingers == 1 ? "" : "s"}]"
    }
    return $text
}

set header {device group type "W/L (um)"}
set rule {--- --- --- ---}
foreach {run load column} $loads {
    lappend header "current at $column (nA)" "region at $column"
    lappend rule ---: ---
}
puts "Operating points at typical, 1.4 V, no load and 10 mA, from tclsh doc/amp_table.tcl"
puts ""
puts "| [join $header { | }] |"
puts "| [join $rule { | }] |"
foreach device $devices {
    set label [dict get $device label]
    set row [list $label [dict get $group_of $label] [dict get $device type] [size_text [dict get $device size]]]
    foreach {run load column} $loads {
        if {[dict get $device path] eq ""} {
            lappend row \u2014 \u2014
        } else {
            set op [dict get $points $run $label]
            lappend row [significant [expr {[dict get $op ids] * 1e9}] 3] [region $op]
        }
    }
    puts "| [join $row { | }] |"
}
