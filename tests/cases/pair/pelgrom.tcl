# Offset sigma of diff_pair_cc worked by hand from the kit's mismatch coefficients, against the pair bench's 40 samples on the extracted cell at typical.
set root [file normalize [file join [file dirname [info script]] .. .. ..]]
set check_name pair_pelgrom
source [file join $root checks lib ngspice.tcl]

# Forty samples give a sigma to about 11 % (1/sqrt(2 x 39)), so a 30 % band is 2.6 standard errors
# wide. A sigma off by a factor of 2 would read 0.5 x 1.34 = 0.67 or 2 x 0.66 = 1.32 even three
# standard errors towards us, and both lie outside.
set tolerance 0.30
set samples 40
set config ""
set values_file ""
set mismatch_lib [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models sg13g2_moshv_mismatch.lib]

proc usage {message} {
    fail "$message\nusage: tclsh tests/cases/pair/pelgrom.tcl ?-config FILE? ?-mismatch-lib FILE? ?-tolerance FRACTION?\n       tclsh tests/cases/pair/pelgrom.tcl -values FILE ?-mismatch-lib FILE? ?-tolerance FRACTION?"
}

# arguments
read_options $argv {
    -config       config
    -values       values_file
    -mismatch-lib mismatch_lib
    -tolerance    tolerance
}
if {![string is double -strict $tolerance] || $tolerance <= 0 || $tolerance >= 1} {
    fail "tolerance must be a fraction between 0 and 1, not '$tolerance'"
}
if {$config ne "" && $values_file ne ""} {
    usage "give -config or -values, not both"
}
if {$config eq ""} {
    set config signoff/primitives.toml
}
cd $root

# Kit coefficients, one sigma. The Vth and current-factor terms are divided by sqrt(W L) in um2
# for every device, while the width and length offsets are absolute nanometres.
set coefficients {
    sg13g2_hv_nmos_delvto_mm 0.007
    sg13g2_hv_nmos_factuo_mm 0.005
    sg13g2_hv_nmos_dw_mm     3e-9
    sg13g2_hv_nmos_dl_mm     3e-9
}
if {![file readable $mismatch_lib]} {
    fail "no kit mismatch library $mismatch_lib"
}
set file [open $mismatch_lib r]
set text [read $file]
close $file
foreach {name typed} $coefficients {
    if {![regexp -line "^\\s*\\.param\\s+$name\\s*=\\s*(\\S+)\\s*\$" $text -> kit_value]} {
        fail "no $name in $mismatch_lib"
    }
    if {![string is double -strict $kit_value] || abs($kit_value - $typed) > 1e-6 * abs($typed)} {
        fail "$name is '$kit_value' in $mismatch_lib, and the hand figure uses $typed"
    }
}

# Hand figure, for four 10 um by 2 um units a side:
#   one unit's Vth            7 mV um / sqrt(20 um2)              = 1.565 mV
#   one side of four units    1.565 mV / sqrt(4)                  = 0.783 mV
#   difference of two sides   0.783 mV x sqrt(2)                  = 1.107 mV
#   one unit's current        sqrt(0.112 %^2 + (3 nm / 10 um)^2 + (3 nm / 2 um)^2) = 0.190 %
#   difference of two sides   0.190 % x sqrt(2) / sqrt(4)         = 0.134 %
#   as an input voltage       0.134 % x n UT (1.3 x 25.85 mV)     = 0.045 mV
#   sum of squares            sqrt(1.107^2 + 0.045^2)             = 1.108 mV
# The pair runs in weak inversion (gm/Id of 30 per volt at typical), where gm/Id is 1/(n UT).
set unit_w 10.0
set unit_l 2.0
set units 4
set slope 1.3
set thermal_mv 25.85
set area [expr {$unit_w * $unit_l}]
set vth_unit_mv [expr {1000 * [dict get $coefficients sg13g2_hv_nmos_delvto_mm] / sqrt($area)}]
set vth_pair_mv [expr {$vth_unit_mv / sqrt($units) * sqrt(2)}]
set factor_unit [expr {[dict get $coefficients sg13g2_hv_nmos_factuo_mm] / sqrt($area)}]
set width_unit [expr {[dict get $coefficients sg13g2_hv_nmos_dw_mm] / ($unit_w * 1e-6)}]
set length_unit [expr {[dict get $coefficients sg13g2_hv_nmos_dl_mm] / ($unit_l * 1e-6)}]
set current_unit [expr {sqrt($factor_unit ** 2 + $width_unit ** 2 + $length_unit ** 2)}]
set current_pair_mv [expr {$current_unit / sqrt($units) * sqrt(2) * $slope * $thermal_mv}]
set hand_mv [expr {sqrt($vth_pair_mv ** 2 + $current_pair_mv ** 2)}]

# samples
if {$values_file ne ""} {
    set offsets [read_values $values_file offset_mv]
    if {[llength $offsets] != $samples} {
        fail "expected $samples 'offset_mv = number' lines in $values_file, found [llength $offsets]"
    }
} else {
    set ::env(PDK) ihp-sg13g2
    if {[catch {exec signoff sim $config pair --corner typical --samples $samples 2>@1} output]} {
        fail "signoff sim failed on the pair bench: $output"
    }
    if {![regexp {runs in (\S+)} $output -> folder]} {
        fail "signoff sim did not name its run folder: $output"
    }
    set runs [glob -nocomplain -directory [file join $folder pair] typical_sample_*]
    if {[llength $runs] != $samples} {
        fail "expected $samples sample runs in [file join $folder pair], found [llength $runs]"
    }
    set offsets {}
    for {set sample 1} {$sample <= $samples} {incr sample} {
        lappend offsets [read_signed_figure [file join $folder pair typical_sample_$sample run.log] offset_mv]
    }
}

# comparison
set sum 0.0
foreach offset $offsets {
    set sum [expr {$sum + $offset}]
}
set mean [expr {$sum / $samples}]
set squares 0.0
foreach offset $offsets {
    set squares [expr {$squares + ($offset - $mean) ** 2}]
}
set sigma [expr {sqrt($squares / ($samples - 1))}]
set ratio [expr {$sigma / $hand_mv}]
set summary [format "%d samples: mean %+.3f mV, sigma %.3f mV, by hand %.3f mV, ratio %.3f (tolerance %.0f %%)" \
    $samples $mean $sigma $hand_mv $ratio [expr {100 * $tolerance}]]
if {abs($ratio - 1.0) > $tolerance} {
    fail "sigma is off the hand figure: $summary"
}
puts "pair_pelgrom: sigma agrees with the hand figure: $summary"
