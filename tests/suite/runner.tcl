# test runner on small suites of its own
set runner_cases tests/cases/runner
set env(TESTS_OUT) build/tests/runner

case runner_passing_suite -says {3 passed, 0 failed\s*$} -- tclsh tests/run.tcl $runner_cases/pass.tcl
case runner_unexpected_pass -expect fail -says {0 passed, 1 failed} -- tclsh tests/run.tcl $runner_cases/expect_fail_but_passes.tcl
case runner_timeout -expect fail -says {timed out after 1 s} -- tclsh tests/run.tcl $runner_cases/timeout.tcl
case runner_missing_program -expect fail -says {did not run} -- tclsh tests/run.tcl $runner_cases/missing_program.tcl
case runner_says_mismatch -expect fail -says {does not match} -- tclsh tests/run.tcl $runner_cases/says_mismatch.tcl
case runner_listed_miss -says {listed miss: known_failure.*\n1 passed, 0 failed} -- tclsh tests/run.tcl $runner_cases/listed_miss.tcl
case runner_garbled_suite -expect fail -says {garbled.tcl} -- tclsh tests/run.tcl $runner_cases/garbled.tcl
case runner_duplicate_name -expect fail -says {declared twice} -- tclsh tests/run.tcl $runner_cases/duplicate.tcl
case runner_no_suite -expect fail -says {no such file|no test suites} -- tclsh tests/run.tcl $runner_cases/nokit_absent.tcl

unset env(TESTS_OUT)
