# Pin order of an xschem symbol against the .subckt line of a SPICE file, or against the ports
# of a schematic and the order given with -order.
set check_name symbol_pins
source [file join [file dirname [info script]] lib xschem.tcl]

proc fail {message} {
    puts "$::check_name: FAIL: $message"
    exit 1
}

proc usage {message} {
    fail "$message\nusage: tclsh checks/symbol_pins.tcl ?-order PORTS? SYMBOL SOURCE"
}

# arguments
set order ""
set order_given 0
while {[string match -* [lindex $argv 0]]} {
    set argv [lassign $argv option]
    switch -- $option {
        -order  { set argv [lassign $argv order]; set order_given 1 }
        default { usage "unknown option $option" }
    }
}
if {[llength $argv] != 2} {
    usage "give a symbol and a source"
}
lassign $argv symbol source

# xschem file reading
# Every element is a type letter, a fixed count of numbers and brace blocks in which xschem
# escapes its own braces with a backslash.
proc line_at {text index} {
    expr {[regexp -all {\n} [string range $text 0 $index]] + 1}
}

proc skip_space {text index} {
    while {$index < [string length $text] && [string is space [string index $text $index]]} {
        incr index
    }
    return $index
}

proc read_block {file text index_name} {
    upvar 1 $index_name index
    set index [skip_space $text $index]
    if {[string index $text $index] ne "\{"} {
        fail "$file line [line_at $text $index]: expected a brace block"
    }
    set start [incr index]
    set depth 1
    while {$index < [string length $text]} {
        set char [string index $text $index]
        if {$char eq "\\"} {
            incr index 2
            continue
        }
        if {$char eq "\{"} {
            incr depth
        } elseif {$char eq "\}" && [incr depth -1] == 0} {
            set block [string range $text $start [expr {$index - 1}]]
            incr index
            return $block
        }
        incr index
    }
    fail "$file line [line_at $text $start]: brace block is not closed"
}

proc read_numbers {file text index_name count} {
    upvar 1 $index_name index
    set numbers {}
    for {set i 0} {$i < $count} {incr i} {
        set index [skip_space $text $index]
        set word ""
        regexp {^[^\s\{]+} [string range $text $index [expr {$index + 100}]] word
        if {$index >= [string length $text]} {
            fail "$file ends where a number is expected"
        }
        if {![string is double -strict $word]} {
            fail "$file line [line_at $text $index]: expected a number, found '[string range $text $index [expr {$index + 20}]]'"
        }
        lappend numbers $word
        incr index [string length $word]
    }
    return $numbers
}

# Returns the elements of FILE as {type numbers blocks}.
proc read_xschem {file what} {
    set text [read_text $file $what]
    set elements {}
    set index [skip_space $text 0]
    while {$index < [string length $text]} {
        set type [string index $text $index]
        set start $index
        incr index
        set numbers {}
        set blocks {}
        switch -- $type {
            v - G - K - V - S - E - F {
                lappend blocks [read_block $file $text index]
            }
            L - B {
                set numbers [read_numbers $file $text index 5]
                lappend blocks [read_block $file $text index]
            }
            N {
                set numbers [read_numbers $file $text index 4]
                lappend blocks [read_block $file $text index]
            }
            A {
                set numbers [read_numbers $file $text index 6]
                lappend blocks [read_block $file $text index]
            }
            P {
                set numbers [read_numbers $file $text index 2]
                set points [lindex $numbers 1]
                if {![string is integer -strict $points] || $points < 1} {
                    fail "$file line [line_at $text $start]: polygon point count '$points'"
                }
                lappend numbers {*}[read_numbers $file $text index [expr {2 * $points}]]
                lappend blocks [read_block $file $text index]
            }
            T {
                lappend blocks [read_block $file $text index]
                set numbers [read_numbers $file $text index 6]
                lappend blocks [read_block $file $text index]
            }
            C {
                lappend blocks [read_block $file $text index]
                set numbers [read_numbers $file $text index 4]
                lappend blocks [read_block $file $text index]
            }
            default {
                fail "$file line [line_at $text $start]: cannot parse '[lindex [split [string range $text $start end] \n] 0]'"
            }
        }
        lappend elements [list $type $numbers $blocks]
        set index [skip_space $text $index]
    }
    set first [lindex $elements 0]
    if {[lindex $first 0] ne "v" || ![string match "xschem version=*" [lindex $first 2 0]]} {
        fail "$file is not an xschem file (no version line first)"
    }
    return $elements
}

proc attributes {block} {
    set values [dict create]
    foreach {-> key value} [regexp -all -inline {([^\s=]+)=("(?:[^"\\]|\\.)*"|\S*)} $block] {
        if {[string index $value 0] eq "\""} {
            set value [string range $value 1 end-1]
        }
        dict set values $key $value
    }
    return $values
}

# symbol pins
# xschem orders the pins by sim_pinnumber where every pin has one, otherwise as they appear.
set pins {}
set numbers {}
foreach element [read_xschem $symbol symbol] {
    lassign $element type coordinates blocks
    if {$type ne "B" || [lindex $coordinates 0] != 5} {
        continue
    }
    set values [attributes [lindex $blocks 0]]
    if {![dict exists $values name] || [dict get $values name] eq ""} {
        fail "$symbol: a pin box has no name"
    }
    set name [dict get $values name]
    if {$name in $pins} {
        fail "$symbol: pin $name is drawn twice"
    }
    lappend pins $name
    if {[dict exists $values sim_pinnumber]} {
        set number [dict get $values sim_pinnumber]
        if {![string is integer -strict $number]} {
            fail "$symbol: pin $name has sim_pinnumber '$number'"
        }
        lappend numbers $number
    }
}
if {[llength $pins] == 0} {
    fail "$symbol has no pins"
}
if {[llength $numbers] > 0} {
    if {[llength $numbers] != [llength $pins]} {
        fail "$symbol: only [llength $numbers] of [llength $pins] pins have a sim_pinnumber"
    }
    if {[llength [lsort -unique $numbers]] != [llength $numbers]} {
        fail "$symbol: sim_pinnumber [join $numbers {, }] repeats a number"
    }
    set pairs {}
    foreach pin $pins number $numbers {
        lappend pairs [list $number $pin]
    }
    set pins {}
    foreach pair [lsort -integer -index 0 $pairs] {
        lappend pins [lindex $pair 1]
    }
}
set cell [file rootname [file tail $symbol]]

# ports of the source
if {[string match *.sch $source]} {
    if {!$order_given} {
        usage "a schematic gives no port order, give it with -order"
    }
    set ports {}
    foreach element [read_xschem $source schematic] {
        lassign $element type coordinates blocks
        if {$type ne "C" || [file tail [lindex $blocks 0]] ni {ipin.sym opin.sym iopin.sym}} {
            continue
        }
        set values [attributes [lindex $blocks 1]]
        if {![dict exists $values lab] || [dict get $values lab] eq ""} {
            fail "$source: a port has no lab"
        }
        lappend ports [dict get $values lab]
    }
    if {[lsort $ports] ne [lsort $order]} {
        fail "$source has ports [lsort $ports], -order names [lsort $order]"
    }
    set ports $order
    set described "the ports of $source in the given order"
} else {
    set text [regsub -all {\n\+} [read_text $source "SPICE file"] " "]
    set lines [regexp -all -inline -nocase -line "^\\s*\\.subckt\\s+${cell}(\\s.*)?\$" $text]
    set lines [lmap {line rest} $lines {set line}]
    if {[llength $lines] != 1} {
        fail "$source holds [llength $lines] .subckt $cell lines, not 1"
    }
    set ports {}
    foreach word [lrange [lindex $lines 0] 2 end] {
        if {[string match *=* $word] || [string equal -nocase $word params:]} {
            break
        }
        lappend ports [string tolower $word]
    }
    set pins [lmap pin $pins {string tolower $pin}]
    set described ".subckt $cell of $source"
}

# comparison
set problems {}
foreach port $ports {
    if {$port ni $pins} {
        lappend problems "no pin $port"
    }
}
foreach pin $pins {
    if {$pin ni $ports} {
        lappend problems "pin $pin is no port"
    }
}
if {[llength $problems] == 0} {
    foreach pin $pins port $ports position [lsearch -all $pins *] {
        if {$pin ne $port} {
            lappend problems "pin [expr {$position + 1}] is $pin, not $port"
        }
    }
}
if {[llength $problems] > 0} {
    fail "$symbol pins $pins differ from $described ($ports): [join $problems {, }]"
}
puts "$check_name: $symbol pins $pins match $described"
