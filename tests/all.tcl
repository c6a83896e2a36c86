# Runs the tcltest suites: tclsh tests/all.tcl [tcltest options]
# Without options, every suite but the two that read sign-off results.
# A failing test listed as miss:AREA:NAME in signoff/pending is reported as a
# listed miss and fails nothing; a listed test that passes fails, so its row goes.

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
# another pending list and scratch folder, for the tests of this runner
set pending [file join $root signoff pending]
if {[info exists env(AVD_PENDING)]} {
    set pending $env(AVD_PENDING)
}
set scratch [file join $root build tests tcltest]
if {[info exists env(AVD_TEST_SCRATCH)]} {
    set scratch $env(AVD_TEST_SCRATCH)
}
file mkdir $scratch
set log [file join $scratch all.out]
file delete $log
configure -testdir [file join $root tests] -tmpdir $scratch -singleproc 1
if {$argc == 0} {
    configure -notfile {ron_extracted.test offset_hand.test}
} else {
    configure {*}$argv
}
configure -verbose [concat [verbose] start] -outfile $log

# the last call, from runAllTests itself, holds the totals
set totals {passed 0 failed 0}
proc tcltest::cleanupTestsHook {} {
    global totals
    dict set totals passed $::tcltest::numTests(Passed)
    dict set totals failed $::tcltest::numTests(Failed)
}
runAllTests
close [outputChannel]

set channel [open $log r]
set output [read $channel]
close $channel
puts -nonewline $output

# names of the tests that ran and of those that failed
set started [regexp -all -inline -line {^---- (\S+) start$} $output]
set ran [lmap {line name} $started {set name}]
set failures [regexp -all -inline -line {^==== (\S+) FAILED$} $output]
set failed [lsort -unique [lmap {line name} $failures {set name}]]

# listed misses
set listed {}
set channel [open $pending r]
foreach line [split [read $channel] \n] {
    if {[regexp {^miss:[^:\s]+:(\S+)\s} $line -> name] && $name in $ran} {
        lappend listed $name
    }
}
close $channel
set misses {}
set unexpected {}
foreach name $failed {
    if {$name in $listed} {
        lappend misses $name
    } else {
        lappend unexpected $name
    }
}
set stale {}
foreach name $listed {
    if {$name ni $failed} {
        lappend stale $name
    }
}

set passed [dict get $totals passed]
puts "$passed passed, [llength $unexpected] failed, [llength $misses] listed misses"
foreach name $misses {
    puts "listed miss: $name"
}
foreach name $stale {
    puts "listed miss $name passes now: remove its row from signoff/pending"
}
# tcltest keeps the suites that stopped while sourcing to itself, so they are read from its output
set stopped [regexp -all -line {^Test file error: } $output]
if {$stopped > 0} {
    puts "$stopped suites stopped with an error"
}
if {[llength $unexpected] > 0 || [llength $stale] > 0 || $stopped > 0
        || ([llength $::tcltest::failFiles] > 0 && [llength $failed] == 0)
        || $passed + [llength $misses] == 0} {
    exit 1
}
