# Quiescent current at no load and the input-pair fault prediction
namespace eval budget {}

# Current drawn from vin at no load, branch by branch, as a list of {branch amperes}.
proc budget::branches {design corner vin} {
    set point [loop::point $design $corner $vin 0]
    set bias [dict get $point bias]
    set tail [dict get $bias tail]
    set leakage [dict get [lindex [devices::value $corner pass[loop::vname $vin]] 0] id]
    list \
        [list "bias input ibias" [dict get $design ibias]] \
        [list "input pair, gm boosting pair and first-stage loads" [expr {$tail * (1 + [dict get $design boost_ratio])}]] \
        [list "main and second outputs" [expr {2 * [dict get $bias main] + 2 * [dict get $bias second]}]] \
        [list "follower (sunk by the second output and the sink)" [dict get $point follower_current]] \
        [list "steering pair tail and the sink's mirror" [expr {[dict get $point pulldown] * (1 + [dict get $point steer])}]] \
        [list "pull-down detector: the stage's bias, the input's replica and the load's bias" \
            [expr {[dict get $design down rest] * (1 + [dict get $design down sink_ratio] / 4.0 + 0.25)}]] \
        [list "pull-down detector: the hold and its replica" [expr {2 * [dict get $design down hold]}]] \
        [list "pull-up detector: the stage's bias, the input's replica and the load's bias" \
            [expr {[dict get $design up rest] * (1.25 + [dict get $design up load_ratio] / 4.0)}]] \
        [list "pull-up detector: the hold and its replica" [expr {2 * [dict get $design up hold]}]] \
        [list "start-up comparator on the tap: tail and its bias" [expr {1.25 * [dict get $design startup tail]}]] \
        [list "adaptive-bias sense and mirrors" [expr {[dict get $bias sense] * (1 + [dict get $design sense_mirrors])}]] \
        [list "divider" [dict get $point divider_current]] \
        [list "pass leakage at zero source-gate voltage" $leakage]
}

proc budget::total {branches} {
    set sum 0.0
    foreach branch $branches {
        set sum [expr {$sum + [lindex $branch 1]}]
    }
    return $sum
}

# Kit mismatch coefficients, one sigma for a 1 um2 device (V and fraction)
proc budget::mismatch {} {
    set file [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models sg13g2_moshv_mismatch.lib]
    if {![file readable $file]} {
        error "budget: no mismatch library $file"
    }
    set handle [open $file r]
    set text [read $handle]
    close $handle
    set coefficients {}
    foreach type {nmos pmos} {
        foreach {key name} {vt delvto beta factuo} {
            if {![regexp "sg13g2_hv_${type}_${name}_mm\\s*=\\s*(\\S+)" $text -> value]
                    || ![string is double -strict $value]} {
                error "budget: no sg13g2_hv_${type}_${name}_mm in $file"
            }
            dict set coefficients $type $key $value
        }
    }
    return $coefficients
}

# Input-referred sigma of one matched pair of devices, each W by L um, at their bias point,
# weighted by the part of the amplifier's transconductance that their gm stands for.
proc budget::pair_sigma {coefficients type w l device weight} {
    set area [expr {$w * $l}]
    set vt [expr {[dict get $coefficients $type vt] / sqrt($area)}]
    set beta [expr {[dict get $coefficients $type beta] / sqrt($area) * [dict get $device id] / [dict get $device gm]}]
    expr {sqrt(2 * ($vt ** 2 + $beta ** 2)) * $weight}
}

# Shift of vout for every unit of the divider-side input device at half width, at 1.4 V and
# 10 mA, and the sigma of the output error with and without the fault, in percent of 1.2 V.
proc budget::fault {design corner coefficients} {
    set point [loop::point $design $corner 1.4 10m]
    set bias [dict get $point bias]
    set half [expr {[dict get $bias tail] / 2}]
    set pair [devices::at_current $corner pair $half]
    set boost [devices::at_current $corner boost $half]
    set diode [expr {$half * (1 + [dict get $design boost_ratio])}]
    set load [devices::at_current $corner load $diode]
    set mirror [devices::at_current $corner mirror $diode]

    # the half-width device carries the same current at twice the density
    set step [expr {[dict get [devices::at_current $corner pair [expr {2 * $half}]] vg] - [dict get $pair vg]}]
    set gm_input [dict get $bias gm_input]
    set offset [expr {$step * [dict get $pair gm] / $gm_input}]

    set p [dict get $design pair]
    set b [dict get $design boost]
    set ld [dict get $design load]
    set mr [dict get $design mirror]
    set terms [list \
        [pair_sigma $coefficients nmos [dict get $p w] [dict get $p l] $pair [expr {[dict get $pair gm] / $gm_input}]] \
        [pair_sigma $coefficients nmos [dict get $b w] [dict get $b l] $boost [expr {[dict get $design boost_ratio] * [dict get $boost gm] / $gm_input}]] \
        [pair_sigma $coefficients pmos [dict get $ld w] [dict get $ld l] $load [expr {[dict get $load gm] / $gm_input}]] \
        [pair_sigma $coefficients nmos [dict get $mr w] [dict get $mr l] $mirror [expr {[dict get $mirror gm] / $gm_input}]]]
    set variance 0.0
    foreach term $terms {
        set variance [expr {$variance + $term ** 2}]
    }

    # the faulted side has half the area, so its own share of the pair's variance doubles
    set faulted_pair [expr {[lindex $terms 0] * sqrt(1.5)}]
    set faulted [expr {$variance - [lindex $terms 0] ** 2 + $faulted_pair ** 2}]

    # vout error in percent: the input offset over the divider ratio, against 1.2 V
    set scale [expr {100.0 / [dict get $design vref]}]
    dict create pair_na [expr {1e9 * $half}] offset_mv [expr {1000 * $offset}] gate_step_mv [expr {1000 * $step}] \
        mean_pct [expr {$offset * $scale}] \
        sigma_pct [expr {sqrt($variance) * $scale}] \
        faulted_sigma_pct [expr {sqrt($faulted) * $scale}]
}
