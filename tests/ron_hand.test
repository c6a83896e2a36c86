package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer counts.tcl]
source [file join $root sizer ron_hand.tcl]

proc fixture {name} {
    return [file join $::root tests cases $name.json]
}

proc run_folder {name} {
    set folder [file join $::root build tests ron_hand $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc save_variable {name} {
    if {[info exists ::env($name)]} {
        return [list $name $::env($name)]
    }
    return [list $name]
}

proc restore_variable {saved} {
    lassign $saved name value
    if {[llength $saved] == 2} {
        set ::env($name) $value
    } else {
        unset -nocomplain ::env($name)
    }
    unset -nocomplain ::auto_execs(ngspice)
}

# An empty model library lets the failure tests run without the real kit.
proc stand_in_kit {name} {
    set folder [run_folder $name]
    set library [file join $folder sky130A libs.tech combined sky130.lib.spice]
    file mkdir [file dirname $library]
    close [open $library w]
    return $folder
}

proc within {value target limit} {
    if {abs($value / $target - 1.0) <= $limit} {
        return ok
    }
    return $value
}

# Stands in for ngspice so that the parser sees output without a current.
proc fake_ngspice {folder output} {
    set path [file join $folder ngspice]
    set channel [open $path w]
    puts $channel "#!/bin/sh\necho '$output'\nexit 0"
    close $channel
    file attributes $path -permissions 0755
    return $folder
}

# Fixtures are sized for 22 N and 38 P fingers of 50 um, whatever the
# counts file says later.
set fixture_counts {finger_width_um 50 n1_fingers 22 p1_fingers 38}
set fixture_per_micron {n 2795 p 8242}

# report reader
test read-pass {figures and worst corners from a good report} -body {
    ronhand::read_report [fixture pass]
} -result {ron_n1 {value 2.81564 corner ss_hot} ron_p1 {value 4.65307 corner ss_hot}}

test read-garbled {a cut report is not JSON} -body {
    ronhand::read_report [fixture garbled]
} -returnCodes error -errorCode {RONHAND REPORT} -match glob -result {*garbled.json is not JSON*}

test read-no-figure {a report without spec.ron_p1} -body {
    ronhand::read_report [fixture no_figure]
} -returnCodes error -errorCode {RONHAND REPORT} -match glob -result {*has no figure spec.ron_p1}

test read-no-item {a report without the ron_n1 item} -body {
    ronhand::read_report [fixture no_item]
} -returnCodes error -errorCode {RONHAND REPORT} -match glob -result {*has no spec item ron_n1}

test read-not-positive {a zero Ron} -body {
    ronhand::read_report [fixture not_positive]
} -returnCodes error -errorCode {RONHAND REPORT} -match glob -result {*spec.ron_n1 as '0', not a positive number}

test read-missing {no report file} -body {
    ronhand::read_report [file join $root build tests ron_hand absent report.json]
} -returnCodes error -errorCode {RONHAND REPORT} -match glob -result {no sign-off report at *absent/report.json}

# comparison
test compare-pass {both switches within 15% at ss_hot} -body {
    ronhand::compare $fixture_counts $fixture_per_micron [ronhand::read_report [fixture pass]]
} -result [list \
    "N1 2.8156 ohm extracted at ss_hot, 2.5409 ohm by hand (22 x 50 um), ratio 1.1081" \
    "P1 4.6531 ohm extracted at ss_hot, 4.3379 ohm by hand (38 x 50 um), ratio 1.0727"]

test compare-n1-above {N1 just past +15%} -body {
    ronhand::compare $fixture_counts $fixture_per_micron [ronhand::read_report [fixture n1_above]]
} -returnCodes error -errorCode {RONHAND OUTSIDE N1} -match glob -result {*N1: ratio 1.1502 is outside 0.85 to 1.15*}

test compare-n1-inside {N1 just inside +15%} -body {
    lindex [ronhand::compare $fixture_counts $fixture_per_micron [ronhand::read_report [fixture n1_inside]]] 0
} -match glob -result {N1 2.9215 ohm * ratio 1.1498}

test compare-p1-above {P1 just past +15%} -body {
    ronhand::compare $fixture_counts $fixture_per_micron [ronhand::read_report [fixture p1_above]]
} -returnCodes error -errorCode {RONHAND OUTSIDE P1} -match glob -result {*P1: ratio 1.1501 is outside 0.85 to 1.15*}

test compare-p1-inside {P1 just inside +15%} -body {
    lindex [ronhand::compare $fixture_counts $fixture_per_micron [ronhand::read_report [fixture p1_inside]]] 1
} -match glob -result {P1 4.9880 ohm * ratio 1.1499}

test compare-double {both switches at twice the hand value} -body {
    ronhand::compare $fixture_counts $fixture_per_micron [ronhand::read_report [fixture double]]
} -returnCodes error -errorCode {RONHAND OUTSIDE {N1 P1}} -match glob -result {Ron hand check failed for N1 and P1*}

test compare-swapped {N and P values swapped, with the real counts} -setup {
    set counts [counts::read [file join $root tests cases counts_good.counts]]
} -body {
    ronhand::compare $counts $fixture_per_micron [ronhand::read_report [fixture swapped]]
} -returnCodes error -errorCode {RONHAND OUTSIDE {N1 P1}} -match glob -result {Ron hand check failed for N1 and P1*}

test compare-corner {N1 worst at tt instead of ss_hot} -body {
    ronhand::compare $fixture_counts $fixture_per_micron [ronhand::read_report [fixture tt_corner]]
} -returnCodes error -errorCode {RONHAND OUTSIDE N1} -match glob -result {*N1: worst corner is tt, expected ss_hot*}

# kit measurement
test measure-ss-hot {Ron per micron at ss and 100 C within 2% of the kit figures} -body {
    set folder [run_folder measure]
    list \
        [within [ronhand::ron_per_micron n ss 100 $folder] 2795.0 0.02] \
        [within [ronhand::ron_per_micron p ss 100 $folder] 8242.0 0.02]
} -result {ok ok}

test measure-no-pdk-root {PDK_ROOT unset} -setup {
    set saved [save_variable PDK_ROOT]
    unset -nocomplain env(PDK_ROOT)
} -body {
    ronhand::ron_per_micron n ss 100 [run_folder no_pdk_root]
} -cleanup {
    restore_variable $saved
} -returnCodes error -errorCode {RONHAND MEASURE} -result {PDK_ROOT is not set, so the sky130 models cannot be found}

test measure-nokit {PDK_ROOT without the sky130 library} -setup {
    set saved [save_variable PDK_ROOT]
    set env(PDK_ROOT) [run_folder nokit]
} -body {
    ronhand::ron_per_micron n ss 100 [run_folder nokit_run]
} -cleanup {
    restore_variable $saved
} -returnCodes error -errorCode {RONHAND MEASURE} -match glob -result {no sky130 model library at *nokit/sky130A/*}

test measure-no-ngspice {ngspice not on PATH} -setup {
    set saved [list [save_variable PATH] [save_variable PDK_ROOT]]
    set env(PDK_ROOT) [stand_in_kit kit_no_ngspice]
    set env(PATH) [run_folder empty_path]
    unset -nocomplain ::auto_execs(ngspice)
} -body {
    ronhand::ron_per_micron n ss 100 [run_folder no_ngspice]
} -cleanup {
    foreach variable $saved {
        restore_variable $variable
    }
} -returnCodes error -errorCode {RONHAND MEASURE} -result {ngspice is not on PATH}

test measure-ngspice-fails {ngspice exits non-zero on an unknown corner} -setup {
    set saved [save_variable PDK_ROOT]
    set env(PDK_ROOT) [stand_in_kit kit_unknown_corner]
} -body {
    ronhand::ron_per_micron n nocorner 100 [run_folder unknown_corner]
} -cleanup {
    restore_variable $saved
} -returnCodes error -errorCode {RONHAND MEASURE} -match glob -result {ngspice exited with status 1 on *}

test measure-no-current {ngspice output without the current} -setup {
    set saved [list [save_variable PATH] [save_variable PDK_ROOT]]
    set env(PDK_ROOT) [stand_in_kit kit_no_current]
    set env(PATH) [fake_ngspice [run_folder fake_silent] "Note: no operating point"]:$env(PATH)
    unset -nocomplain ::auto_execs(ngspice)
} -body {
    ronhand::ron_per_micron n ss 100 [run_folder no_current]
} -cleanup {
    foreach variable $saved {
        restore_variable $variable
    }
} -returnCodes error -errorCode {RONHAND MEASURE} -match glob -result {no drain current in *}

test measure-zero-current {ngspice reports no current at all} -setup {
    set saved [list [save_variable PATH] [save_variable PDK_ROOT]]
    set env(PDK_ROOT) [stand_in_kit kit_zero_current]
    set env(PATH) [fake_ngspice [run_folder fake_zero] "drain_current_a = 0"]:$env(PATH)
    unset -nocomplain ::auto_execs(ngspice)
} -body {
    ronhand::ron_per_micron p ss 100 [run_folder zero_current]
} -cleanup {
    foreach variable $saved {
        restore_variable $variable
    }
} -returnCodes error -errorCode {RONHAND MEASURE} -match glob -result {drain current '0' in * is not a usable number}

test measure-wrong-kind {device kind other than n or p} -body {
    ronhand::ron_per_micron q ss 100 [run_folder wrong_kind]
} -returnCodes error -errorCode {RONHAND MEASURE} -result {device kind must be n or p, not 'q'}

cleanupTests
