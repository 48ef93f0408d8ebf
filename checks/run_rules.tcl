# Runs our own rule checks (LU.b, wide-line spacing) on the GDS of every cell in the cell list.
# Usage: tclsh checks/run_rules.tcl ?--cells FILE? ?--gds DIR?
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

set checks {substrate_ties wide_spacing}

proc cannot_run {message} {
    puts "run_rules: $message"
    puts "verdict: rules cannot run"
    exit 2
}

set cells_file [file join layout cells.tcl]
set gds_dir [file join build gds]
if {[llength $argv] % 2} {
    cannot_run "option [lindex $argv end] needs a value"
}
foreach {option value} $argv {
    switch -- $option {
        --cells { set cells_file $value }
        --gds   { set gds_dir $value }
        default { cannot_run "unknown option $option" }
    }
}

if {[info exists env(PYTHON)]} {
    set python $env(PYTHON)
} elseif {[info exists env(PYTHON_EXE)]} {
    set python $env(PYTHON_EXE)
} else {
    set python python3
}

# cell list, read in its own interpreter
set reader [interp create]
if {[catch {
    $reader eval [list source $cells_file]
    set cells [$reader eval {set cells}]
    dict size $cells
} message]} {
    cannot_run "cannot read the cell list $cells_file: $message"
}
interp delete $reader
if {[dict size $cells] == 0} {
    cannot_run "no cell in $cells_file"
}

set failed {}
dict for {cell spec} $cells {
    set gds [file join $gds_dir $cell.gds]
    if {![file exists $gds]} {
        puts "$cell: $gds is missing (make gds)"
        lappend failed $cell
        continue
    }

    set good 1
    foreach check $checks {
        set code 0
        if {[catch {exec $python [file join checks $check.py] $gds 2>@1} output options]} {
            set status [dict get $options -errorcode]
            set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : "error"}]
            regsub {\n?child process exited abnormally$} [string trimright $output] {} output
        }
        foreach line [split $output \n] {
            if {[regexp {^fail: (.*)} $line - finding]} {
                puts "$cell: $finding"
            } elseif {[regexp {^verdict: (.*)} $line - verdict]} {
                puts "$cell: $verdict"
            } else {
                puts "$cell:   $line"
            }
        }
        # a script that could not start or stopped without a verdict is no pass either
        if {$code != 0 || ![regexp -line {^verdict: \S+ passes} $output]} {
            set good 0
        }
    }
    if {!$good} {
        lappend failed $cell
    }
}

set count [dict size $cells]
if {[llength $failed] > 0} {
    puts "verdict: rules fails, $count cell(s) checked, failed: [join $failed {, }]"
    exit 1
}
puts "verdict: rules passes, $count cell(s) checked"
