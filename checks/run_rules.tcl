# Runs our own rule checks (LU.b, wide-line spacing) on the GDS of every cell in the cell list.
# Usage: tclsh checks/run_rules.tcl ?--cells FILE? ?--gds DIR?
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join checks lib cells.tcl]

set checks {substrate_ties wide_spacing}

proc cannot_run {message} {
    puts "run_rules: $message"
    puts "verdict: rules cannot run"
    exit 2
}

if {[catch {cells::options $argv} paths]} {
    cannot_run $paths
}
lassign $paths cells_file gds_dir
if {[catch {cells::read_list $cells_file} cells]} {
    cannot_run $cells
}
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
        lassign [cells::run_script [file join checks $check.py] $gds {}] code output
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
