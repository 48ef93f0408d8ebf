# One thread per ngspice run: each deck named must set num_threads=1 before its first analysis.
# Usage: tclsh checks/threads.tcl DECK ?DECK ...?
set analyses {op dc ac tran noise pz tf sens disto run}
set dot_analyses {.op .dc .ac .tran .noise .pz .tf .sens .disto}
set blocks {if while repeat dowhile foreach}

proc deck_text {path} {
    if {![file exists $path]} {
        error "no deck $path"
    }
    if {![file isfile $path]} {
        error "$path is not a file"
    }
    if {[catch {open $path r} handle]} {
        error "cannot read $path: $handle"
    }
    fconfigure $handle -translation binary
    set text [read $handle]
    close $handle
    if {[regexp {[\x00-\x08\x0e-\x1f\x7f]} $text]} {
        error "$path is not a text deck"
    }
    return [string map {\r ""} $text]
}

# Statements of a deck as {line text} after the title, with continuation lines joined.
proc statements {text} {
    set result {}
    set number 1
    foreach line [lrange [split $text \n] 1 end] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+" && [llength $result] > 0} {
            lset result end 1 "[lindex $result end 1] [string range $line 1 end]"
        } else {
            lappend result [list $number $line]
        }
    }
    return $result
}

# Returns a line for the log on success and raises an error naming the fault otherwise.
proc check_deck {path} {
    global analyses dot_analyses blocks
    set control ""
    set control_seen 0
    set depth 0
    set threads ""
    set nested ""
    set first ""
    set dot_card ""
    foreach statement [statements [deck_text $path]] {
        lassign $statement number text
        set word [string tolower [lindex [regexp -inline {^[^\s;=]+} $text] 0]]
        if {$control eq ""} {
            switch -- $word {
                .control {
                    set control $number
                    set control_seen 1
                }
                .endc { error "$path: .endc at line $number with no .control open" }
                .end break
                default {
                    if {$word in $dot_analyses && $dot_card eq ""} {
                        set dot_card [list $number $word]
                    }
                }
            }
            continue
        }

        # control section
        if {$word eq ".endc"} {
            set control ""
            set depth 0
            continue
        }
        if {$word eq ".control"} {
            error "$path: .control at line $number inside the .control of line $control"
        }
        if {$word in $blocks} {
            incr depth
        } elseif {$word eq "end" && $depth > 0} {
            incr depth -1
        }
        if {$word eq "set" && [regexp -nocase {^set\s+num_threads\s*=\s*(\S+)$} $text -> value]} {
            if {$value ne "1"} {
                error "$path: line $number sets num_threads to $value"
            }
            # A setting inside if or while may be skipped, so only a top-level one counts.
            if {$depth > 0} {
                if {$nested eq ""} {
                    set nested $number
                }
            } elseif {$threads eq ""} {
                set threads $number
            }
        }
        if {$word in $analyses && $first eq ""} {
            set first [list $number $word]
        }
    }
    if {$control ne ""} {
        error "$path: the .control at line $control has no .endc"
    }

    # In batch mode the dot analyses run after the .control sections, unless a run starts them.
    if {$first eq "" && $dot_card ne ""} {
        if {!$control_seen} {
            error "$path: the [lindex $dot_card 1] card at line [lindex $dot_card 0] runs with no .control section, so nothing sets num_threads"
        }
        set first [list end "[lindex $dot_card 1] card of line [lindex $dot_card 0]"]
    }
    if {$first eq ""} {
        error "$path: no analysis found"
    }
    lassign $first at what
    set where [expr {$at eq "end" ? "$what, after the .control sections" : "$what at line $at"}]
    if {$threads eq "" && $nested ne ""} {
        error "$path: the only set num_threads=1 is inside a block at line $nested, which may not run"
    }
    if {$threads eq ""} {
        error "$path: no set num_threads=1 before the first analysis ($where)"
    }
    if {$at ne "end" && $threads > $at} {
        error "$path: set num_threads=1 at line $threads comes after the first analysis ($where)"
    }
    return "$path: num_threads=1 at line $threads, first analysis $where"
}

if {$argc == 0} {
    puts "threads: FAIL: usage: tclsh checks/threads.tcl DECK ?DECK ...?"
    exit 1
}
set failed 0
foreach path $argv {
    if {[catch {check_deck $path} message]} {
        puts "threads: FAIL: $message"
        incr failed
    } else {
        puts "threads: ok $message"
    }
}
if {$failed > 0} {
    puts "threads: FAIL: $failed failed of $argc decks"
    exit 1
}
puts "threads: every deck sets num_threads=1 before its first analysis ($argc checked)"
