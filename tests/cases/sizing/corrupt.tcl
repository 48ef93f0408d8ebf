# Copies the sizing device data of every corner and spoils one file of the typical corner
lassign $argv source target spoil
file delete -force $target
file copy $source $target
set folder [file join $target typical]
switch -- $spoil {
    garbled {
        set file [file join $folder pair.dat]
        set handle [open $file r]
        set lines [split [read $handle] \n]
        close $handle
        set fields [regexp -all -inline {\S+} [lindex $lines 100]]
        set lines [lreplace $lines 100 100 [join [lreplace $fields 3 3 1.2.3e-7] " "]]
        set handle [open $file w]
        puts -nonewline $handle [join $lines \n]
        close $handle
    }
    missing {
        file delete [file join $folder pass14.dat]
    }
    detector_garbled {
        set file [file join $folder det_n_grid.dat]
        set handle [open $file r]
        set lines [split [read $handle] \n]
        close $handle
        set fields [regexp -all -inline {\S+} [lindex $lines 100]]
        set lines [lreplace $lines 100 100 [join [lreplace $fields 1 1 1.2.3e-7] " "]]
        set handle [open $file w]
        puts -nonewline $handle [join $lines \n]
        close $handle
    }
    detector_row_lost {
        set file [file join $folder det_n_grid.dat]
        set handle [open $file r]
        set lines [split [read $handle] \n]
        close $handle
        set lines [lreplace $lines 300 300]
        set handle [open $file w]
        puts -nonewline $handle [join $lines \n]
        close $handle
    }
    short_row {
        set file [file join $folder follower.dat]
        set handle [open $file r]
        set lines [split [read $handle] \n]
        close $handle
        set fields [regexp -all -inline {\S+} [lindex $lines 50]]
        set lines [lreplace $lines 50 50 [join [lrange $fields 0 end-2] " "]]
        set handle [open $file w]
        puts -nonewline $handle [join $lines \n]
        close $handle
    }
    drain_row_lost {
        set file [file join $folder second_n_drain.dat]
        set handle [open $file r]
        set lines [split [read $handle] \n]
        close $handle
        set lines [lreplace $lines 200 200]
        set handle [open $file w]
        puts -nonewline $handle [join $lines \n]
        close $handle
    }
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
