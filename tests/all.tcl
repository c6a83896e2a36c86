# Runs the tcltest suites: tclsh tests/all.tcl [tcltest options]
# Without options, every suite but the one that reads the sign-off report.

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
configure -testdir [file join $root tests] -tmpdir [file join $root build tests tcltest] -singleproc 1
file mkdir [file join $root build tests tcltest]
if {$argc == 0} {
    configure -notfile ron_extracted.test
} else {
    configure {*}$argv
}

# the last call, from runAllTests itself, holds the totals
set totals {passed 0 failed 0}
proc tcltest::cleanupTestsHook {} {
    global totals
    dict set totals passed $::tcltest::numTests(Passed)
    dict set totals failed $::tcltest::numTests(Failed)
}
runAllTests

set files_failed [llength $::tcltest::failFiles]
puts "[dict get $totals passed] passed, [dict get $totals failed] failed"
if {[dict get $totals failed] > 0 || $files_failed > 0 || [dict get $totals passed] == 0} {
    exit 1
}
