# Shared parts of the runs over the cell list: the Python to use, the list itself and one
# script's run on one GDS.
namespace eval cells {}

proc cells::python {} {
    foreach name {PYTHON PYTHON_EXE} {
        if {[info exists ::env($name)]} {
            return $::env($name)
        }
    }
    return python3
}

# The cell list of FILE as a dict, read in its own interpreter; an error where it cannot be read.
proc cells::read_list {file} {
    set reader [interp create]
    set code [catch {
        $reader eval [list source $file]
        set cells [$reader eval {set cells}]
        dict size $cells
    } message]
    interp delete $reader
    if {$code} {
        error "cannot read the cell list $file: $message"
    }
    return $cells
}

# Runs a check script on GDS with ARGUMENTS; returns {exit_code output}.
proc cells::run_script {script gds arguments} {
    set code 0
    if {[catch {exec [cells::python] $script $gds {*}$arguments 2>@1} output options]} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : "error"}]
        regsub {\n?child process exited abnormally$} [string trimright $output] {} output
    }
    list $code $output
}

# --cells FILE and --gds DIR from ARGUMENTS as {cells_file gds_dir}; an error for anything else.
proc cells::options {arguments} {
    set cells_file [file join layout cells.tcl]
    set gds_dir [file join build gds]
    if {[llength $arguments] % 2} {
        error "option [lindex $arguments end] needs a value"
    }
    foreach {option value} $arguments {
        switch -- $option {
            --cells { set cells_file $value }
            --gds   { set gds_dir $value }
            default { error "unknown option $option" }
        }
    }
    list $cells_file $gds_dir
}
