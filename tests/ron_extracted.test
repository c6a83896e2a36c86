package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer counts.tcl]
source [file join $root sizer ron_hand.tcl]

test ron-extracted {extracted Ron of N1 and P1 within 15% of the hand value at ss_hot} -setup {
    set folder [file join $root build tests ron_extracted]
    file delete -force $folder
    file mkdir $folder
} -body {
    set counts [counts::read [file join $root build sizer avd.counts]]
    set extracted [ronhand::read_report [file join $root build signoff avd report.json]]

    # kit at the worst corner
    set per_micron [dict create \
        n [ronhand::ron_per_micron n ss 100 $folder] \
        p [ronhand::ron_per_micron p ss 100 $folder]]

    set lines [ronhand::compare $counts $per_micron $extracted]
    foreach line $lines {
        puts [outputChannel] $line
    }
    llength $lines
} -result 2

cleanupTests
