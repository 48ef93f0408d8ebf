# Device sizes of the error amplifier schematic against the sizing design.
set root [file normalize [file join [file dirname [info script]] ..]]
set check_name amp_sizes
source [file join $root checks lib ngspice.tcl]
source [file join $root checks lib xschem.tcl]

# Lengths are compared to 1e-6 um, which still tells a 10 nm step from equality. The sense
# device is drawn to the nearest nm of its computed width, so it gets 0.001 um.
set length_tolerance 1e-6
set sense_tolerance 0.001
set ratio_tolerance 1e-6
set plate_tolerance 0.005
# kit cmim at typical (1.5 fF/um2 and 0.04 fF/um of perimeter)
set plate_area_ff 1.5
set plate_edge_ff 0.04

set design_file sizing/design.tcl
set schematic schematic/error_amp.sch

proc usage {message} {
    fail "$message\nusage: tclsh checks/amp_sizes.tcl ?-design FILE? ?-schematic FILE?"
}

read_options $argv {
    -design    design_file
    -schematic schematic
}
cd $root

proc show {value} {
    format %.6g $value
}

# design file
# The design is evaluated in a safe interpreter, so it can set variables but not reach files.
proc read_design {file} {
    if {![file isfile $file] || [catch {open $file r} handle]} {
        fail "no design file $file"
    }
    set text [read $handle]
    close $handle
    set ::design_lines [split $text \n]
    set child [interp create -safe]
    if {[catch {$child eval $text} message]} {
        interp delete $child
        fail "$file cannot be evaluated: $message"
    }
    if {[catch {$child eval {set design}} design]} {
        interp delete $child
        fail "$file does not set the variable design"
    }
    interp delete $child
    if {[catch {dict size $design}]} {
        fail "design in $file is not a dict"
    }
    return $design
}

# file and line of a design key, for messages
proc where {key} {
    set number 0
    foreach line $::design_lines {
        incr number
        if {[regexp "^\\s*[lindex $key 0]\\s" $line]} {
            return "$::design_file line $number"
        }
    }
    return $::design_file
}

proc design_value {key} {
    if {[catch {dict get $::design {*}$key} value]} {
        fail "[where $key]: the design has no [join $key .]"
    }
    return $value
}

proc design_number {key} {
    set value [design_value $key]
    if {![string is double -strict $value]} {
        fail "[where $key]: [join $key .] is not a number: '$value'"
    }
    return $value
}

proc positive {key} {
    set value [design_number $key]
    if {$value <= 0} {
        fail "[where $key]: [join $key .] must be positive, not $value"
    }
    return $value
}

proc entry_dict {key} {
    if {[catch {dict size [design_value $key]}]} {
        fail "[where $key]: [join $key .] is not a list of keys and values"
    }
}

# A device entry {type nmos|pmos w W l L ng N ...} as a dict of those four.
proc device_entry {key} {
    entry_dict $key
    set type [design_value [concat $key type]]
    if {$type ni {nmos pmos}} {
        fail "[where $key]: [join $key .] has type '$type', not nmos or pmos"
    }
    set ng [positive [concat $key ng]]
    if {$ng != round($ng)} {
        fail "[where $key]: [join $key .] has ng $ng, not a whole number"
    }
    dict create type $type w [positive [concat $key w]] l [positive [concat $key l]] ng [expr {int(round($ng))}]
}

proc plate_entry {key} {
    entry_dict $key
    dict create type cmim w [positive [concat $key w]] l [positive [concat $key l]]
}

set design [read_design $design_file]

# expected devices
# Each rule is a label, the instances and the size each of them must have.
set rules {}
proc rule {label instances expected {note ""} {tolerance ""}} {
    if {$tolerance eq ""} {
        set tolerance $::length_tolerance
    }
    lappend ::rules [dict create label $label instances $instances expected $expected note $note \
        tolerance $tolerance]
}

foreach {label sides} {
    pair  {{M1a M1b M1c M1d} {M2a M2b M2c M2d}}
    boost {{M11a M11b M11c M11d} {M12a M12b M12c M12d}}
} {
    set entry [device_entry $label]
    set units [dict get $entry ng]
    foreach side $sides {
        if {$units != [llength $side]} {
            fail "[where $label]: $label has ng $units, but the schematic draws [llength $side] units a side ([join $side {, }])"
        }
    }
    set unit [dict merge $entry [dict create w [expr {double([dict get $entry w]) / $units}] ng 1]]
    rule $label [concat {*}$sides] $unit "one unit of [show [dict get $entry w]] um in $units"
}

foreach {label instances} {
    load            {M3 M4 M7}
    mirror          {M5}
    out_p           {M15}
    out_n           {M18}
    second_p        {M6}
    second_n        {M8}
    bias_diode      {Mb0}
    bias_copy       {Mt0 Mtb0 Mcp0 Mvb}
    tail_sense      {Mt1 Mtb1}
    cascode_sense   {Mcp1}
    load_cascode    {M3c M4c}
    turn_cascode    {M7c}
    mirror_cascode  {M5c}
    cascode_diode_p {Mcp Mcns}
    cascode_diode_n {Mcn}
    out_p_cascode   {M16}
    out_n_cascode   {M17}
    second_cascode  {M8c}
    steer_ref       {Mvs}
    sense_cascode   {Msc Msd}
    sense_diode     {Mn1 Mn2}
} {
    rule $label $instances [device_entry $label]
}

# steering pair and its tail, in whole steer units
set sink [positive sink_per_pulldown]
if {$sink != round($sink)} {
    fail "[where sink_per_pulldown]: sink_per_pulldown must be a whole number of steer units, not $sink"
}
set sink [expr {int(round($sink))}]
foreach {label instances entry_name} {
    steer      {Msa Msb} steer
    steer_tail {Mst}     out_n
} {
    set entry [device_entry $entry_name]
    rule $label $instances [dict merge $entry [dict create w [expr {[dict get $entry w] * $sink}] \
        ng [expr {[dict get $entry ng] * $sink}]]] "$sink x $entry_name, sink_per_pulldown"
}

# sense device
set pass_l [positive {pass l}]
set sense_ratio [positive sense_ratio]
set sense_w [expr {double([positive {pass segments}]) * [positive {pass fingers}] * [positive {pass w}] / $sense_ratio}]
rule sense {Ms} [dict create type pmos w $sense_w l $pass_l ng 1] \
    "[show [design_number {pass segments}]] x [show [design_number {pass fingers}]] x [show [design_number {pass w}]] um / sense_ratio [show $sense_ratio]" \
    $sense_tolerance

# compensation plates
rule cc_plate  {Cc}  [plate_entry cc_plate]
rule cc2_plate {Cc2} [plate_entry cc2_plate]

# schematic
# braces of a piece of xschem text, less the ones it escapes with a backslash
proc brace_depth {text} {
    regsub -all {\\.} $text {} text
    expr {[regexp -all {\{} $text] - [regexp -all {\}} $text]}
}

proc read_length {file line name key value} {
    set length [spice_number $value]
    if {$length eq ""} {
        fail "$file line $line: $name has $key=$value, which is not a value"
    }
    return $length
}

proc read_attributes {file line text} {
    set attributes {}
    set pattern {([A-Za-z_][A-Za-z0-9_]*)=("(?:[^"\\]|\\.)*"|[^\s"]*)}
    foreach {-> key value} [regexp -all -inline -- $pattern $text] {
        if {[string index $value 0] eq "\""} {
            set value [string range $value 1 end-1]
        }
        dict set attributes $key $value
    }
    regsub -all -- $pattern $text {} rest
    if {[string trim $rest] ne ""} {
        fail "$file line $line: cannot read the attributes '[string trim $rest]'"
    }
    return $attributes
}

# Every kit device as name -> {line symbol type w l ng}, w and l in um, keyed in lower case.
proc read_devices {file} {
    set text [read_text $file schematic]
    set devices {}
    set element ""
    set number 0
    foreach line [split $text \n] {
        incr number
        if {$element eq ""} {
            if {[string trim $line] eq ""} {
                continue
            }
            set start $number
            set element $line
        } else {
            append element \n $line
        }
        if {[brace_depth $element] > 0} {
            continue
        }
        if {[brace_depth $element] < 0} {
            fail "$file line $start: a brace closes that was never opened"
        }
        set body $element
        set element ""
        if {[string index $body 0] ne "C"} {
            continue
        }
        if {![regexp {^C\s+\{([^{}]*)\}\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\{(.*)\}\s*$} $body \
                -> symbol x y rotation flip attribute_text]
                || ![string is double -strict $x] || ![string is double -strict $y]
                || ![string is integer -strict $rotation] || ![string is integer -strict $flip]} {
            fail "$file line $start: cannot read the element '[lindex [split $body \n] 0]'"
        }
        set attributes [read_attributes $file $start $attribute_text]
        if {![string match sg13g2_pr/* $symbol]} {
            continue
        }
        if {![dict exists $attributes name] || [dict get $attributes name] eq ""} {
            fail "$file line $start: $symbol has no name"
        }
        set name [dict get $attributes name]
        set device [file rootname [file tail $symbol]]
        switch -- $device {
            sg13_hv_nmos { set type nmos; set keys {w l ng} }
            sg13_hv_pmos { set type pmos; set keys {w l ng} }
            cap_cmim     { set type cmim; set keys {w l} }
            default      { fail "$file line $start: $name is a $symbol, for which no rule is kept" }
        }
        if {![dict exists $attributes model] || [dict get $attributes model] ne $device} {
            fail "$file line $start: $name is a $symbol with model '[expr {[dict exists $attributes model] ? [dict get $attributes model] : {}}]'"
        }
        set entry [dict create name $name line $start symbol $symbol type $type]
        foreach key $keys {
            if {![dict exists $attributes $key]} {
                fail "$file line $start: $name has no $key"
            }
            set value [read_length $file $start $name $key [dict get $attributes $key]]
            if {$key eq "ng"} {
                if {$value < 1 || $value != round($value)} {
                    fail "$file line $start: $name has ng=[dict get $attributes ng], not a whole number of fingers"
                }
                dict set entry ng [expr {int(round($value))}]
            } else {
                dict set entry $key [expr {$value * 1e6}]
            }
        }
        # every unit of a rule is its own instance, so a multiplier would hide a size
        if {[dict exists $attributes m] && [read_length $file $start $name m [dict get $attributes m]] != 1} {
            fail "$file line $start: $name has m=[dict get $attributes m], the rules take every device as m=1"
        }
        set key [string tolower $name]
        if {[dict exists $devices $key]} {
            fail "$file line $start: $name is given twice, first on line [dict get $devices $key line]"
        }
        dict set devices $key $entry
    }
    if {$element ne ""} {
        fail "$file line $start: the element is not closed"
    }
    return $devices
}

set devices [read_devices $schematic]

# every kit device mapped, every mapped instance drawn
set mapped {}
foreach rule $rules {
    foreach instance [dict get $rule instances] {
        dict set mapped [string tolower $instance] [list [dict get $rule label] $instance]
    }
}
dict for {key device} $devices {
    if {![dict exists $mapped $key]} {
        fail "$schematic line [dict get $device line]: [dict get $device name] ([dict get $device symbol]) is mapped by no rule"
    }
}
dict for {key owner} $mapped {
    if {![dict exists $devices $key]} {
        lassign $owner label name
        fail "$name ($label) is missing from $schematic"
    }
}

proc device {name} {
    dict get $::devices [string tolower $name]
}

proc describe {size} {
    set text "[dict get $size type] w [show [dict get $size w]] l [show [dict get $size l]]"
    if {[dict exists $size ng]} {
        append text " ng [dict get $size ng]"
    }
    return $text
}

# sizes
foreach rule $rules {
    set expected [dict get $rule expected]
    set label [dict get $rule label]
    set note [dict get $rule note]
    set from [expr {$note eq "" ? "" : " ($note)"}]
    foreach instance [dict get $rule instances] {
        set drawn [device $instance]
        set name [dict get $drawn name]
        if {[dict get $drawn type] ne [dict get $expected type]} {
            fail "$name ($label): type is [dict get $drawn type] in the schematic and [dict get $expected type] in the design"
        }
        foreach key {l w} {
            set tolerance [expr {$key eq "w" ? [dict get $rule tolerance] : $::length_tolerance}]
            if {abs([dict get $drawn $key] - [dict get $expected $key]) > $tolerance} {
                fail "$name ($label): $key is [show [dict get $drawn $key]] um in the schematic and [show [dict get $expected $key]] um in the design$from"
            }
        }
        if {[dict exists $expected ng] && [dict get $drawn ng] != [dict get $expected ng]} {
            fail "$name ($label): ng is [dict get $drawn ng] in the schematic and [dict get $expected ng] in the design$from"
        }
    }
    puts "amp_sizes: $label: [join [dict get $rule instances] { }] [expr {[llength [dict get $rule instances]] > 1 ? {are} : {is}}] [describe $expected]$from"
}

# plate capacitance by hand against cc and cc2
foreach {label instance target} {cc_plate Cc cc cc2_plate Cc2 cc2} {
    set drawn [device $instance]
    set w [dict get $drawn w]
    set l [dict get $drawn l]
    set hand [expr {$plate_area_ff * $w * $l + $plate_edge_ff * 2 * ($w + $l)}]
    set wanted [expr {[positive $target] * 1e15}]
    set deviation [expr {$hand / $wanted - 1}]
    set summary [format "%s by hand %.2f fF, %s %.2f fF in the design, %+.2f %%" \
        [dict get $drawn name] $hand $target $wanted [expr {100 * $deviation}]]
    if {abs($deviation) > $plate_tolerance} {
        fail [format "%s: %s, more than %.1f %%" $label $summary [expr {100 * $plate_tolerance}]]
    }
    puts "amp_sizes: $label capacitance: $summary"
}

# stated ratios against drawn widths
proc width_ratio {label top bottom} {
    set upper [device $top]
    set lower [device $bottom]
    if {abs([dict get $upper l] - [dict get $lower l]) > $::length_tolerance} {
        fail "$label: $top has l [show [dict get $upper l]] um and $bottom l [show [dict get $lower l]] um, so their widths do not give the current ratio"
    }
    expr {[dict get $upper w] / [dict get $lower w]}
}

proc same_ratio {label stated drawn how} {
    if {abs($drawn - $stated) > $::ratio_tolerance * abs($stated)} {
        fail "$label is [show $stated] in the design, but $how is [show $drawn] in the schematic"
    }
    puts "amp_sizes: $label: $how = [show $drawn] as in the design"
}

foreach {label top bottom} {
    main_mirror    M15 M3
    second_mirror  M6  M3
    second_mirror  M8  M5
    tail_per_sense Mt1 Mn1
} {
    same_ratio $label [design_number $label] [width_ratio $label $top $bottom] "$top.w / $bottom.w"
}
set ibias [positive ibias]
same_ratio tail_min [design_number tail_min] [expr {$ibias * [width_ratio tail_min Mt0 Mb0]}] \
    "ibias [show $ibias] A x Mt0.w / Mb0.w"

# boost tails
set boost_ratio [design_number boost_ratio]
if {abs($boost_ratio - 1.0) > $ratio_tolerance} {
    fail "[where boost_ratio]: boost_ratio is [show $boost_ratio], but only a boost equal to the pair is drawn"
}
foreach {boost pair} {Mtb0 Mt0 Mtb1 Mt1} {
    set drawn [device $boost]
    set reference [device $pair]
    foreach key {type w l ng} {
        if {$key eq "type" ? [dict get $drawn $key] ne [dict get $reference $key]
                : abs([dict get $drawn $key] - [dict get $reference $key]) > $length_tolerance} {
            fail "boost_ratio: $boost has $key [dict get $drawn $key] and $pair $key [dict get $reference $key], but boost_ratio is 1"
        }
    }
}
puts "amp_sizes: boost_ratio: 1 with Mtb0 as Mt0 ([describe [device Mt0]]) and Mtb1 as Mt1 ([describe [device Mt1]])"

puts "amp_sizes: PASS, [dict size $devices] devices"
