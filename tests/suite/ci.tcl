# CI verdict on recorded make output
set verdict [list bash .ci/verdict]
set ci tests/cases/ci
set configs {signoff/primitives.toml signoff/ldo.toml}

case ci_open_passes -says {SIGNOFF OPEN ldo.*\n117 passed, 0 failed\s*$} -- \
    {*}$verdict $ci/open.out $ci/summary_passed.txt 0 {*}$configs
case ci_pass_passes -says {117 passed, 0 failed} -- \
    {*}$verdict $ci/pass.out $ci/summary_passed.txt 0 {*}$configs
case ci_fail_fails -expect fail -says {SIGNOFF FAIL primitives} -- \
    {*}$verdict $ci/fail.out $ci/summary_passed.txt 0 {*}$configs
case ci_error_fails -expect fail -says {SIGNOFF ERROR: signoff/primitives.toml} -- \
    {*}$verdict $ci/error.out $ci/summary_passed.txt 0 {*}$configs
case ci_partial_fails -expect fail -- \
    {*}$verdict $ci/partial.out $ci/summary_passed.txt 0 {*}$configs
case ci_missing_verdict_fails -expect fail -says {no verdict from signoff run signoff/primitives.toml} -- \
    {*}$verdict $ci/missing.out $ci/summary_passed.txt 0 {*}$configs
case ci_other_name_fails -expect fail -says {no verdict from signoff run signoff/primitives.toml} -- \
    {*}$verdict $ci/other_name.out $ci/summary_passed.txt 0 {*}$configs
case ci_fail_then_open_fails -expect fail -- \
    {*}$verdict $ci/fail_then_open.out $ci/summary_passed.txt 0 {*}$configs
case ci_open_then_fail_fails -expect fail -- \
    {*}$verdict $ci/open_then_fail.out $ci/summary_passed.txt 0 {*}$configs
case ci_no_output_fails -expect fail -says {no output of make check} -- \
    {*}$verdict $ci/nokit_absent.out $ci/summary_passed.txt 0 {*}$configs
case ci_no_config_fails -expect fail -says {no sign-off configuration} -- \
    {*}$verdict $ci/open.out $ci/summary_passed.txt 0
case ci_make_status_fails -expect fail -says {make check exited with 2} -- \
    {*}$verdict $ci/open.out $ci/summary_passed.txt 2 {*}$configs
case ci_failed_test_fails -expect fail -says {116 passed, 1 failed\s*$} -- \
    {*}$verdict $ci/open.out $ci/summary_failed.txt 0 {*}$configs
case ci_garbled_summary_fails -expect fail -says {left no summary} -- \
    {*}$verdict $ci/open.out $ci/summary_garbled.txt 0 {*}$configs
case ci_empty_summary_fails -expect fail -says {left no summary} -- \
    {*}$verdict $ci/open.out $ci/summary_empty.txt 0 {*}$configs
case ci_missing_summary_fails -expect fail -says {left no summary} -- \
    {*}$verdict $ci/open.out $ci/nokit_absent.txt 0 {*}$configs
