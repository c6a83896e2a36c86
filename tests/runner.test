package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# all.tcl on the runner cases with a pending list of its own
proc runner {pending args} {
    set scratch [file join $::root build tests runner [file rootname [file tail $pending]]]
    file delete -force $scratch
    set ::env(AVD_PENDING) [file join $::root tests cases $pending]
    set ::env(AVD_TEST_SCRATCH) $scratch
    set status [catch {exec tclsh [file join $::root tests all.tcl] \
        -testdir [file join $::root tests cases runner] {*}$args 2>@1} output]
    unset ::env(AVD_PENDING) ::env(AVD_TEST_SCRATCH)
    return [list $status [lsearch -all -inline -regexp [split $output \n] {^(listed miss|[0-9]+ passed)}]]
}

test runner-1 {a listed test that fails is a listed miss and fails nothing} -body {
    runner runner_fails.pending -file listed.test
} -result {0 {{1 passed, 0 failed, 1 listed misses} {listed miss: runner-fails}}}
test runner-2 {an unlisted failure fails the run} -body {
    runner runner_none.pending -file listed.test
} -result {1 {{1 passed, 1 failed, 0 listed misses}}}
test runner-3 {a listed test that passes fails the run} -body {
    runner runner_passes.pending -file listed.test
} -result {1 {{1 passed, 0 failed, 1 listed misses} {listed miss: runner-fails} {listed miss runner-passes passes now: remove its row from signoff/pending}}}
test runner-4 {a suite that stops while sourcing fails the run} -body {
    runner runner_fails.pending -file {listed.test broken.tcl}
} -result {1 {{1 passed, 0 failed, 1 listed misses} {listed miss: runner-fails}}}
test runner-5 {a missing pending list fails the run} -body {
    lindex [runner nothing.pending -file listed.test] 0
} -result 1

cleanupTests
