# Writes the four cascode_mirror schematics: tclsh schematic/cascode_mirror.tcl
set folder [file dirname [info script]]

foreach {polarity ratio} {n 1 n 4 p 1 p 4} {
    set cell cascode_mirror_$polarity$ratio
    if {$polarity eq "n"} {
        set device sg13_hv_nmos
        set kind NMOS
        set rail vss
        set well "one isolated p-well inside an n-well ring on vdd"
    } else {
        set device sg13_hv_pmos
        set kind PMOS
        set rail vdd
        set well "one n-well apart from the mirror devices' n-well on vdd"
    }
    set mirror "$device w=10u l=2u ng=1"
    set cascode "$device w=20u l=4u ng=1"

    set lines [list \
        "* $cell: wide-swing cascoded hv $kind mirror, 1:$ratio, mirror units 10 um by 2 um, cascodes 20 um by 4 um" \
        "* Written by schematic/cascode_mirror.tcl." \
        "* The reference mirror device takes its gate from iin, the drain of its cascode, and vcas biases both cascodes." \
        "* Every cascode has its body on out, in $well." \
        ".subckt $cell iin iout vcas vdd vss" \
        "xmirror_ref ref iin $rail $rail $mirror"]
    for {set unit 1} {$unit <= $ratio} {incr unit} {
        lappend lines "xmirror_out$unit out iin $rail $rail $mirror"
    }
    lappend lines "xcascode_ref iin vcas ref out $cascode"
    for {set unit 1} {$unit <= $ratio} {incr unit} {
        lappend lines "xcascode_out$unit iout vcas out out $cascode"
    }
    lappend lines "xdummy1 $rail $rail $rail $rail $mirror" "xdummy2 $rail $rail $rail $rail $mirror" \
        "xdummy3 out out out out $cascode" "xdummy4 out out out out $cascode" ".ends $cell"

    set file [open [file join $folder $cell.spice] w]
    puts $file [join $lines \n]
    close $file
}
