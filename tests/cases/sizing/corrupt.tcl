# Copies the sizing device data of every corner and spoils one file of the typical corner
lassign $argv source target spoil
file delete -force $target
file copy $source $target
set folder [file join $target typical]

# Rewrites NAME of the typical corner with its lines passed through the command prefix EDIT.
proc edit_lines {name edit} {
    global folder
    set file [file join $folder $name]
    set handle [open $file r]
    set lines [split [read $handle] \n]
    close $handle
    set lines [{*}$edit $lines]
    set handle [open $file w]
    puts -nonewline $handle [join $lines \n]
    close $handle
}
# LINES with field FIELD of line INDEX replaced by VALUE
proc set_field {index field value lines} {
    set fields [regexp -all -inline {\S+} [lindex $lines $index]]
    lreplace $lines $index $index [join [lreplace $fields $field $field $value] " "]
}
# LINES with the last two fields of line INDEX cut off
proc cut_fields {index lines} {
    set fields [regexp -all -inline {\S+} [lindex $lines $index]]
    lreplace $lines $index $index [join [lrange $fields 0 end-2] " "]
}
# LINES without line INDEX
proc drop_line {index lines} {
    lreplace $lines $index $index
}

switch -- $spoil {
    garbled { edit_lines pair.dat {set_field 100 3 1.2.3e-7} }
    missing { file delete [file join $folder pass14.dat] }
    detector_garbled { edit_lines det_n_grid.dat {set_field 100 1 1.2.3e-7} }
    detector_row_lost { edit_lines det_n_grid.dat {drop_line 300} }
    short_row { edit_lines follower.dat {cut_fields 50} }
    drain_row_lost { edit_lines second_n_drain.dat {drop_line 200} }
    error_line {
        set handle [open [file join $folder devices.out] a]
        puts $handle "Error: no such vector @n.xpair.nsg13_hv_nmos\[gm\]"
        close $handle
    }
    no_print {
        set file [file join $folder devices.out]
        set handle [open $file r]
        set text [read $handle]
        close $handle
        regsub -all -line {^r_unit = .*$} $text "" text
        set handle [open $file w]
        puts -nonewline $handle $text
        close $handle
    }
    default {
        puts stderr "corrupt: unknown spoil '$spoil'"
        exit 2
    }
}
