# One ngspice thread per run: committed decks, the decks of every generator, planted faults
set check checks/threads.tcl
set cases tests/cases/threads
set generate $cases/generate.tcl
set out build/tests/threads
set all {threads: every deck sets num_threads=1 before its first analysis \([0-9]+ checked\)}

# every committed deck with a control section, less the planted decks of this suite
set committed {}
foreach file [split [exec git ls-files -- *.sp *.spice *.cir] \n] {
    if {$file eq "" || [string match $cases/* $file]} {
        continue
    }
    set handle [open $file r]
    set text [read $handle]
    close $handle
    if {[regexp -nocase -line {^\s*\.control} $text]} {
        lappend committed $file
    }
}
case threads_committed -says $all -- tclsh $check {*}$committed

# the second simulation of the step model leaves its deck in the run folder of sizing_step.tcl
case threads_step_sim -says {threads: every deck .*\(1 checked\)} -- \
    tclsh $check build/tests/sizing_step/full/step_sim.sp

# Each generator writes into a folder emptied first, so a deck it no longer writes is missing.
case threads_devices_deck -timeout 60 -says {threads: every deck .*\(3 checked\)} -- \
    sh -c "rm -rf $out/devices && tclsh $generate devices sizing/lib/devices.tcl $out/devices &&\
           tclsh $check $out/devices/typical.sp $out/devices/slow_hot.sp $out/devices/fast_cold.sp"

set benches [lsort [glob bench/*.sp]]
set written [lmap bench $benches {file join $out benches [file tail $bench]}]
case threads_write_deck -timeout 60 -says "threads: every deck .*\\([llength $benches] checked\\)" -- \
    sh -c "rm -rf $out/benches && tclsh $generate benches $out/benches $benches && tclsh $check $written"

set study $out/mirror_study/inner_20x4
case threads_mirror_study -timeout 60 -says {threads: every deck .*\(2 checked\).*keys, types and limits are valid} -- \
    sh -c "rm -rf $out/mirror_study && tclsh sizing/mirror_study.tcl -out $out/mirror_study -write inner_20x4 &&\
           tclsh $check $study/mirror_n1.sp $study/mirror_p1.sp &&\
           grep -qxF 'init = \[\"set num_threads=1\"\]' $study/study.toml && signoff validate $study/study.toml"

case threads_rppd_unit -timeout 60 -says {threads: every deck .*\(2 checked\)} -- \
    sh -c "rm -rf $out/rppd_unit && tclsh tests/cases/sizing/rppd_unit.tcl -write sizing/lib/devices.tcl $out/rppd_unit &&\
           tclsh $check $out/rppd_unit/sizing/devices.sp $out/rppd_unit/second/rppd.sp"

case threads_balance_sim -timeout 60 -says {threads: every deck .*\(2 checked\)} -- \
    sh -c "rm -rf $out/balance_sim &&\
           tclsh tests/cases/sizing/balance_sim.tcl -write tests/cases/sizing/report_good.txt $out/balance_sim &&\
           tclsh $check $out/balance_sim/sweep.sp $out/balance_sim/point.sp"

case threads_fault_sim -timeout 60 -says {threads: every deck .*\(1 checked\)} -- \
    sh -c "rm -rf $out/fault_sim &&\
           tclsh tests/cases/sizing/fault_sim.tcl -write tests/cases/sizing/report_good.txt $out/fault_sim &&\
           tclsh $check $out/fault_sim/fault.sp"

case threads_pair_measure -timeout 60 -says {threads: every deck .*\(1 checked\)} -- \
    sh -c "rm -rf $out/pair_measure && tclsh tests/cases/pair/measure.tcl -write $out/pair_measure 0 &&\
           tclsh $check $out/pair_measure/run.sp"

case threads_mirror_measure -timeout 60 -says {threads: every deck .*\(1 checked\)} -- \
    sh -c "rm -rf $out/mirror_measure &&\
           tclsh tests/cases/mirror/measure.tcl -write $out/mirror_measure bench/mirror_n4.sp tests/cases/mirror/n4_simple.spice &&\
           tclsh $check $out/mirror_measure/run.sp"

# sign-off configurations
foreach config {primitives ldo} {
    case threads_signoff_$config -says {keys, types and limits are valid} -- \
        sh -c "grep -qxF 'init = \[\"set num_threads=1\"\]' signoff/$config.toml && signoff validate signoff/$config.toml"
}

# planted faults
case threads_planted_copy -expect fail \
    -says {threads: FAIL: .*pass\.sp: no set num_threads=1 before the first analysis \(op at line} -- \
    sh -c "mkdir -p $out/planted && grep -vx 'set num_threads=1' bench/pass.sp > $out/planted/pass.sp &&\
           ! cmp -s bench/pass.sp $out/planted/pass.sp && tclsh $check $out/planted/pass.sp"
case threads_devices_no_line -timeout 60 -expect fail \
    -says {threads: FAIL: .*typical\.sp: no set num_threads=1 before the first analysis \(dc at line} -- \
    sh -c "rm -rf $out/no_line && mkdir -p $out/no_line && cp -r sizing $out/no_line/sizing &&\
           patch -p1 -d $out/no_line < tests/faults/threads_devices_no_line.patch &&\
           tclsh $generate devices $out/no_line/sizing/lib/devices.tcl $out/no_line/decks &&\
           tclsh $check $out/no_line/decks/typical.sp"

# the line just before and just after the first analysis
case threads_just_before -says {threads: ok .*good\.sp: num_threads=1 at line 5, first analysis op at line 6} -- \
    tclsh $check $cases/good.sp
case threads_just_after -expect fail -says {comes after the first analysis \(op at line 5\)} -- \
    tclsh $check $cases/after_analysis.sp

# forms that must never pass
case threads_commented -expect fail -says {no set num_threads=1 before the first analysis} -- \
    tclsh $check $cases/commented.sp
case threads_two -expect fail -says {sets num_threads to 2} -- tclsh $check $cases/two_threads.sp
case threads_inside_block -expect fail -says {inside a block at line 7} -- tclsh $check $cases/inside_block.sp
case threads_dot_run_early -expect fail -says {comes after the first analysis \(run at line 6\)} -- \
    tclsh $check $cases/dot_run_early.sp
case threads_dot_no_control -expect fail -says {\.op card at line 4 runs with no \.control section} -- \
    tclsh $check $cases/dot_no_control.sp

# dot analyses started by run, or run by batch mode after the .control section
case threads_dot_run -says {first analysis run at line 8} -- tclsh $check $cases/dot_run.sp
case threads_dot_after_control -says {first analysis \.op card of line 4, after the \.control sections} -- \
    tclsh $check $cases/dot_after_control.sp

# missing, garbled and unreadable decks
case threads_missing -expect fail -says {no deck .*nokit\.sp} -- tclsh $check $cases/nokit.sp
case threads_one_missing -expect fail -says {no deck .*nokit\.sp.*1 failed of 2 decks} -- \
    tclsh $check $cases/good.sp $cases/nokit.sp
case threads_not_written -expect fail -says {no deck .*typical\.sp} -- \
    sh -c "rm -rf $out/not_written; tclsh $generate devices $cases/nokit_devices.tcl $out/not_written;\
           tclsh $check $out/not_written/typical.sp"
case threads_no_analysis -expect fail -says {no analysis found} -- tclsh $check $cases/no_analysis.sp
case threads_unclosed -expect fail -says {\.control at line 4 has no \.endc} -- tclsh $check $cases/unclosed.sp
case threads_binary -expect fail -says {is not a text deck} -- \
    sh -c "mkdir -p $out && printf '* binary\\n\\000\\001' > $out/binary.sp && tclsh $check $out/binary.sp"
case threads_folder -expect fail -says {is not a file} -- tclsh $check $cases
case threads_no_decks -expect fail -says {usage} -- tclsh $check
