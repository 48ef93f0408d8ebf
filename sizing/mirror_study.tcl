# Output resistance of the 1:1 cascode mirrors against the cascodes' body, size and vcas offset.
# Usage: tclsh sizing/mirror_study.tcl ?-benches DIR? ?-out DIR? ?-write? ?VARIANT ...?; runs signoff
# sim on schematics written into build/mirror_study, or with -write only writes them.
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set env(PDK) ihp-sg13g2

# name, body of the cascodes, cascode w and l, vcas offset beyond the reference gate
# The rows read rout_ratio against no limit, so that a low figure is printed rather than refused.
set variants {
    rail_10x1   {rail  10 1 0.25}
    rail_10x4   {rail  10 4 0.25}
    rail_20x4   {rail  20 4 0.35}
    inner_20x4  {inner 20 4 {n 0.17 p 0.20}}
    inner_low   {inner 20 4 {n 0.12 p 0.16}}
    inner_high  {inner 20 4 {n 0.22 p 0.23}}
}
set corners {typical slow_hot fast_cold}

# arguments
set benches bench
set out [file join build mirror_study]
set write_only 0
set chosen {}
while {[llength $argv] > 0} {
    set argv [lassign $argv word]
    if {$word eq "-benches"} {
        set argv [lassign $argv benches]
    } elseif {$word eq "-out"} {
        set argv [lassign $argv out]
    } elseif {$word eq "-write"} {
        set write_only 1
    } elseif {[dict exists $variants $word]} {
        lappend chosen $word
    } else {
        puts "mirror_study: unknown variant or option $word (variants: [dict keys $variants])"
        exit 1
    }
}
if {$out eq ""} {
    puts "mirror_study: -out needs a folder"
    exit 1
}
if {[llength $chosen] > 0} {
    set variants [dict filter $variants script {name -} {expr {$name in $chosen}}]
}

proc schematic {polarity body w l} {
    if {$polarity eq "n"} {
        set device sg13_hv_nmos
        set rail vss
    } else {
        set device sg13_hv_pmos
        set rail vdd
    }
    set well [expr {$body eq "rail" ? $rail : "out"}]
    return [join [list \
        ".subckt cascode_mirror_${polarity}1 iin iout vcas vdd vss" \
        "xmirror_ref ref iin $rail $rail $device w=10u l=2u ng=1" \
        "xmirror_out1 out iin $rail $rail $device w=10u l=2u ng=1" \
        "xcascode_ref iin vcas ref $well $device w=${w}u l=${l}u ng=1" \
        "xcascode_out1 iout vcas out $well $device w=${w}u l=${l}u ng=1" \
        ".ends"] \n]
}

proc write {path text} {
    file mkdir [file dirname $path]
    set file [open $path w]
    puts $file $text
    close $file
}

proc read_text {path} {
    if {![file readable $path]} {
        puts "mirror_study: cannot read $path"
        exit 1
    }
    set file [open $path r]
    set text [read $file]
    close $file
    return $text
}

set rows {}
dict for {name variant} $variants {
    lassign $variant body w l offsets
    set folder [file join $out $name]
    set config [file join $folder study.toml]
    set lines [list "include = \"signoff/primitives.limits.toml\"" "name = \"mirror_study_$name\"" \
                   "\[library\]" "cells = \[\"cascode_mirror_n1\", \"cascode_mirror_p1\"\]" "layout = \"\"" \
                   "schematic = \"$folder/{cell}.spice\"" "\[spice\]" "init = \[\"set num_threads=1\"\]"]
    foreach polarity {n p} {
        set offset $offsets
        if {[llength $offsets] > 1} {
            set offset [dict get $offsets $polarity]
        }
        set sign [expr {$polarity eq "n" ? "" : "-"}]
        write [file join $folder cascode_mirror_${polarity}1.spice] [schematic $polarity $body $w $l]

        # the project's bench with this offset
        set deck [read_text [file join $benches mirror_${polarity}1.sp]]
        if {![regsub -line {^vshift shift 0 \S+$} $deck "vshift shift 0 $sign$offset" deck]} {
            puts "mirror_study: no vshift line in [file join $benches mirror_${polarity}1.sp]"
            exit 1
        }
        write [file join $folder mirror_${polarity}1.sp] $deck
        lappend lines "\[\[bench\]\]" "name = \"mirror_${polarity}1\"" "deck = \"$folder/mirror_${polarity}1.sp\"" \
            "\[\[spec\]\]" "name = \"rout_${polarity}\"" "figure = \"mirror_${polarity}1.rout_ratio\"" "min = 0" \
            "cell = \"cascode_mirror_${polarity}1\""
    }
    write $config [join $lines \n]
    if {$write_only} {
        puts "mirror_study: wrote $config and its benches"
        continue
    }

    set row [list $name]
    foreach polarity {n p} {
        foreach corner $corners {
            if {[catch {exec signoff sim $config mirror_${polarity}1 --schematic --corner $corner 2>@1} output]} {
                puts "mirror_study: $name $polarity $corner failed: $output"
                exit 1
            }
            if {![regexp {rout_ratio=(\S+?),} $output -> figure]} {
                puts "mirror_study: no rout_ratio for $name $polarity $corner: $output"
                exit 1
            }
            lappend row $figure
        }
    }
    lappend rows $row
}

if {$write_only} {
    exit 0
}
puts [format "%-12s %-30s %-30s" variant "n: typical slow_hot fast_cold" "p: typical slow_hot fast_cold"]
foreach row $rows {
    puts [format "%-12s %9s %9s %9s    %9s %9s %9s" {*}$row]
}
