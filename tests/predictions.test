package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer measure_ron.tcl]

proc case {name} {
    return [file join $::root tests cases predictions_$name]
}

proc scratch {name} {
    set path [file join $::root build tests predictions $name]
    file delete -force $path
    file mkdir [file dirname $path]
    return $path
}

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A dict file fixture with some values changed, as {keys value} pairs
proc variant {name base changes} {
    set body [dictfile::read [case $base]]
    foreach {keys value} $changes {
        dict set body {*}$keys $value
    }
    set text "# predictions_$base with [join $changes { }]\n"
    dict for {key value} $body {
        append text [list $key $value] \n
    }
    return [write [scratch $name] $text]
}

# A report.json fixture with some text replaced
proc json_variant {name base map} {
    return [write [scratch $name.json] [string map $map [slurp [case $base.json]]]]
}

# The failures of one check, each as "figure at corner: reason"
proc check_case {args} {
    set inputs [dict create \
        -sizing [case good.sizing] -ron [case good.ron] \
        -report [case good.json] -power [case good.power]]
    foreach {option value} $args {
        dict set inputs $option $value
    }
    set rows [predictions::check [dict get $inputs -sizing] [dict get $inputs -ron] \
        [dict get $inputs -report] [dict get $inputs -power]]
    return [predictions::failures $rows]
}

# Runs a driver under tclsh, with extra folders ahead on PATH; returns exit status and output.
proc run_tool {script arguments {folders {}}} {
    set saved $::env(PATH)
    if {[llength $folders] > 0} {
        set ::env(PATH) [join [concat $folders [list $saved]] :]
    }
    set failed [catch {exec [info nameofexecutable] [file join $::root sizer $script] {*}$arguments 2>@1} \
        output options]
    set ::env(PATH) $saved
    set status 0
    if {$failed} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "$script could not be run: $output"
        }
        set status [lindex $code 2]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    return [list $status $output]
}

proc write_cells {path n1 p1} {
    set text "* avd_n1\n.subckt avd_n1 VD VSS GN VDDA\n"
    for {set index 1} {$index <= $n1} {incr index} {
        append text "XM$index VD GN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.5\n"
    }
    append text ".ends avd_n1\n\n* avd_p1\n.subckt avd_p1 VD VOUT GP VNW VSS\n"
    for {set index 1} {$index <= $p1} {incr index} {
        append text "XM$index VD GP VOUT VNW sky130_fd_pr__pfet_g5v0d10v5 w=50 l=0.5\n"
    }
    append text ".ends avd_p1\n"
    return [write $path $text]
}

# Stands in for signoff sim: prints the text set for the corner, exits with its status and
# leaves the cells where the real one would. Every call is logged.
proc fake_signoff {name results {n1 22} {p1 38}} {
    set folder [scratch fake_$name]
    write_cells [file join $folder cells.spice] $n1 $p1
    dict for {corner result} $results {
        lassign $result status text
        write [file join $folder out $corner.txt] \
            "$text\nNot a sign-off. Schematic of avd_n1, avd_p1; runs in $folder/runs/spec\n"
        write [file join $folder out $corner.rc] $status
    }
    set script [string map [list @FOLDER@ $folder] {#!/bin/sh
echo "$*" >> @FOLDER@/calls.log
previous=
for argument in "$@"; do
    if [ "$previous" = "--corner" ]; then corner=$argument; fi
    previous=$argument
done
mkdir -p @FOLDER@/runs/spec/ron/$corner
cp @FOLDER@/cells.spice @FOLDER@/runs/spec/ron/$corner/cells.spice
cat @FOLDER@/out/$corner.txt
exit $(cat @FOLDER@/out/$corner.rc)
}]
    set path [write [file join $folder bin signoff] $script]
    file attributes $path -permissions 0755
    return $folder
}

proc clean_result {corner n1 p1} {
    return [list 0 "ron $corner: ron_n1_ohm=$n1, ron_p1_ohm=$p1\nrow ron_n1, met on the schematic: $n1 ohm (at most 3) at $corner"]
}

set good_results [dict create \
    tt [clean_result tt 1.9551 3.4752] \
    ss_hot [clean_result ss_hot 2.5411 4.3377] \
    ff_cold [clean_result ff_cold 1.5164 2.7043]]

# all agree
test agree {every prediction within its limit} -body {
    check_case
} -result {}

test agree-rows {one row per figure, corner and measurement} -body {
    set rows [predictions::check [case good.sizing] [case good.ron] [case good.json] [case good.power]]
    set names {}
    foreach row $rows {
        lappend names "[dict get $row figure] [dict get $row corner]"
    }
    set names
} -result {{ron_n1_ohm, schematic tt} {ron_p1_ohm, schematic tt} {ron_n1_ohm, schematic ss_hot} {ron_p1_ohm, schematic ss_hot} {ron_n1_ohm, schematic ff_cold} {ron_p1_ohm, schematic ff_cold} {ron_n1_ohm, extracted ss_hot} {ron_p1_ohm, extracted ss_hot} {dv_n1_v tt} {dv_p1_v tt} {vout_v tt} {n1_reverse_pct tt} {p1_reverse_pct tt} {dv_n1_v ss_hot} {dv_p1_v ss_hot} {vout_v ss_hot} {n1_reverse_pct ss_hot} {p1_reverse_pct ss_hot}}

test agree-row-text {a passing row with its agreement and run} -body {
    lindex [predictions::table [predictions::check [case good.sizing] [case good.ron] \
        [case good.json] [case good.power]]] 2
} -result {| ron_n1_ohm, schematic | tt | 2 | 1.9551 | -2.24% | 15% | pass | signoff sim ron --schematic at tt |}

test extracted-at-named-corner {the extracted figure is held to the prediction at the corner the report names} -body {
    check_case -report [case tt_worst.json]
} -result {}

# Ron limit, 15%, on N1 at tt (prediction 2.0 ohm) and on P1 extracted at ss_hot (4.3 ohm)
test ron-above-inside {N1 14.99% above} -body {
    check_case -ron [variant ron_above_inside good.ron {{tt ron_n1_ohm} 2.2998}]
} -result {}

test ron-above-outside {N1 15.01% above} -body {
    check_case -ron [variant ron_above_outside good.ron {{tt ron_n1_ohm} 2.3002}]
} -result {{ron_n1_ohm, schematic at tt: measured 15.01% above the prediction, limit 15%}}

test ron-below-inside {N1 14.99% below} -body {
    check_case -ron [variant ron_below_inside good.ron {{tt ron_n1_ohm} 1.7002}]
} -result {}

test ron-below-outside {N1 15.01% below} -body {
    check_case -ron [variant ron_below_outside good.ron {{tt ron_n1_ohm} 1.6998}]
} -result {{ron_n1_ohm, schematic at tt: measured 15.01% below the prediction, limit 15%}}

test ron-extracted-inside {extracted P1 14.99% above} -body {
    check_case -report [json_variant extracted_inside good {{"spec.ron_p1": 4.55} {"spec.ron_p1": 4.9446} "4.55 ohm" "4.9446 ohm"}]
} -result {}

test ron-extracted-outside {extracted P1 15.01% above} -body {
    check_case -report [json_variant extracted_outside good {{"spec.ron_p1": 4.55} {"spec.ron_p1": 4.9454} "4.55 ohm" "4.9454 ohm"}]
} -result {{ron_p1_ohm, extracted at ss_hot: measured 15.01% above the prediction, limit 15%}}

# drop limit, 10%, on N1 at tt (prediction 0.1 V)
test dv-above-inside {dV of N1 9.99% above} -body {
    check_case -power [variant dv_above_inside good.power {{tt dv_n1_v} 0.10999}]
} -result {}

test dv-above-outside {dV of N1 10.01% above} -body {
    check_case -power [variant dv_above_outside good.power {{tt dv_n1_v} 0.11001}]
} -result {{dv_n1_v at tt: measured 10.01% above the prediction, limit 10%}}

test dv-below-inside {dV of N1 9.99% below} -body {
    check_case -power [variant dv_below_inside good.power {{tt dv_n1_v} 0.09001}]
} -result {}

test dv-below-outside {dV of N1 10.01% below} -body {
    check_case -power [variant dv_below_outside good.power {{tt dv_n1_v} 0.08999}]
} -result {{dv_n1_v at tt: measured 10.01% below the prediction, limit 10%}}

# output limit, 0.1 V, at ss_hot (prediction 3.3 V)
test vout-above-inside {VOUT 99.9 mV above} -body {
    check_case -power [variant vout_above_inside good.power {{ss_hot vout_v} 3.3999}]
} -result {}

test vout-above-outside {VOUT 100.1 mV above} -body {
    check_case -power [variant vout_above_outside good.power {{ss_hot vout_v} 3.4001}]
} -result {{vout_v at ss_hot: measured 0.1001 V above the prediction, limit 0.1 V}}

test vout-below-inside {VOUT 99.9 mV below} -body {
    check_case -power [variant vout_below_inside good.power {{ss_hot vout_v} 3.2001}]
} -result {}

test vout-below-outside {VOUT 100.1 mV below} -body {
    check_case -power [variant vout_below_outside good.power {{ss_hot vout_v} 3.1999}]
} -result {{vout_v at ss_hot: measured 0.1001 V below the prediction, limit 0.1 V}}

# reverse limit, 1.5 points, on P1 at ss_hot (prediction 2.5%)
test reverse-above-inside {P1 reverse 1.499 points above} -body {
    check_case -power [variant reverse_above_inside good.power {{ss_hot p1_reverse_pct} 3.999}]
} -result {}

test reverse-above-outside {P1 reverse 1.501 points above} -body {
    check_case -power [variant reverse_above_outside good.power {{ss_hot p1_reverse_pct} 4.001}]
} -result {{p1_reverse_pct at ss_hot: measured 1.5010 pt above the prediction, limit 1.5 pt}}

test reverse-below-inside {P1 reverse 1.499 points below} -body {
    check_case -power [variant reverse_below_inside good.power {{ss_hot p1_reverse_pct} 1.001}]
} -result {}

test reverse-below-outside {P1 reverse 1.501 points below} -body {
    check_case -power [variant reverse_below_outside good.power {{ss_hot p1_reverse_pct} 0.999}]
} -result {{p1_reverse_pct at ss_hot: measured 1.5010 pt below the prediction, limit 1.5 pt}}

# gross errors
test ron-double {Ron of N1 at twice and P1 at half the prediction} -body {
    check_case -ron [case double.ron]
} -result {{ron_n1_ohm, schematic at tt: measured 100.00% above the prediction, limit 15%} {ron_p1_ohm, schematic at tt: measured 50.00% below the prediction, limit 15%}}

test dv-double {dV of N1 at twice and P1 at half the prediction} -body {
    check_case -power [case double.power]
} -result {{dv_n1_v at tt: measured 100.00% above the prediction, limit 10%} {dv_p1_v at tt: measured 50.00% below the prediction, limit 10%}}

test ron-swapped {N1 and P1 exchanged in the measurement} -body {
    check_case -ron [case swapped.ron]
} -result {{ron_n1_ohm, schematic at tt: measured 73.76% above the prediction, limit 15%} {ron_p1_ohm, schematic at tt: measured 44.14% below the prediction, limit 15%} {ron_n1_ohm, schematic at ss_hot: measured 73.51% above the prediction, limit 15%} {ron_p1_ohm, schematic at ss_hot: measured 40.90% below the prediction, limit 15%} {ron_n1_ohm, schematic at ff_cold: measured 80.29% above the prediction, limit 15%} {ron_p1_ohm, schematic at ff_cold: measured 43.84% below the prediction, limit 15%}}

test dv-swapped {drops of N1 and P1 exchanged at ss_hot} -body {
    check_case -power [case swapped.power]
} -result {{dv_n1_v at ss_hot: measured 84.62% above the prediction, limit 10%} {dv_p1_v at ss_hot: measured 46.00% below the prediction, limit 10%}}

# missing and unusable inputs
test missing-figure {no Ron of P1 at ss_hot} -body {
    check_case -ron [case no_figure.ron]
} -match glob -result {{ron_p1_ohm, schematic at ss_hot: */predictions_no_figure.ron has no ron_p1_ohm at ss_hot}}

test missing-prediction {no predicted dV of P1 at ss_hot} -body {
    check_case -sizing [case no_prediction.sizing]
} -match glob -result {{dv_p1_v at ss_hot: */predictions_no_prediction.sizing has no dv_p1_v at ss_hot under loads 500}}

test missing-corner-ron {no Ron measured at ff_cold} -body {
    check_case -ron [case no_corner.ron]
} -match glob -result {{ron_n1_ohm, schematic at ff_cold: */predictions_no_corner.ron has no corner ff_cold} {ron_p1_ohm, schematic at ff_cold: */predictions_no_corner.ron has no corner ff_cold}}

test missing-corner-power {no power path at ss_hot} -body {
    llength [lsearch -all -glob [check_case -power [case no_corner.power]] \
        {* at ss_hot: */predictions_no_corner.power has no corner ss_hot}]
} -result 5

test not-a-number {VOUT given with its unit} -body {
    check_case -power [case not_number.power]
} -match glob -result {{vout_v at tt: */predictions_not_number.power gives vout_v at tt as '3.38V', not a number}}

test no-balance {a power-path corner without its balance} -body {
    lsort -unique [lmap failure [check_case -power [case no_balance.power]] {
        regsub {^\S+ at } $failure ""
    }]
} -match glob -result {{tt: */predictions_no_balance.power has no balance_pct at tt}}

test void-run {ss_hot left 1.2% of the load charge unbalanced} -body {
    check_case -power [case void.power]
} -match glob -result [lrepeat 5 {* at ss_hot: void run: */predictions_void.power gives balance_pct 1.2 at ss_hot, above 1}]

test void-run-just-valid {a balance of exactly 1% is still a valid run} -body {
    check_case -power [variant balance_limit good.power {{ss_hot balance_pct} 1.0}]
} -result {}

test garbled-report {a cut report.json} -body {
    check_case -report [case garbled.json]
} -match glob -result {{ron_n1_ohm, extracted at -: *predictions_garbled.json is not JSON*} {ron_p1_ohm, extracted at -: *predictions_garbled.json is not JSON*}}

test report-no-items {a report.json without the ron items} -body {
    check_case -report [case no_items.json]
} -match glob -result {{ron_n1_ohm, extracted at -: *predictions_no_items.json has no spec item ron_n1} {ron_p1_ohm, extracted at -: *predictions_no_items.json has no spec item ron_n1}}

test missing-report {no report.json} -body {
    check_case -report [file join $root build tests predictions absent report.json]
} -match glob -result {{ron_n1_ohm, extracted at -: no sign-off report at */absent/report.json} {ron_p1_ohm, extracted at -: no sign-off report at */absent/report.json}}

test missing-ron-file {no Ron measurement} -body {
    lsort -unique [lmap failure [check_case -ron [file join $root build tests predictions absent.ron]] {
        regsub {^.* at \S+: } $failure ""
    }]
} -match glob -result {{no Ron measurement at */absent.ron}}

test missing-power-file {no power-path measurement} -body {
    set failures [check_case -power [file join $root build tests predictions absent.power]]
    list [llength $failures] [lsort -unique [lmap failure $failures {regsub {^.* at \S+: } $failure ""}]]
} -match glob -result {10 {{no power-path measurement at */absent.power}}}

test garbled-ron-file {a cut Ron measurement} -body {
    lsort -unique [lmap failure [check_case -ron [case garbled.ron]] {regsub {^.* at \S+: } $failure ""}]
} -match glob -result {{*predictions_garbled.ron: not a Tcl dict}}

test missing-sizing {no sizing file} -body {
    check_case -sizing [file join $root build tests predictions absent.sizing]
} -returnCodes error -errorCode {PREDICTIONS FILE} -match glob -result {no sizing file at */absent.sizing}

test garbled-sizing {a cut sizing file} -body {
    check_case -sizing [case garbled.sizing]
} -returnCodes error -errorCode {PREDICTIONS FILE} -match glob -result {*predictions_garbled.sizing: not a Tcl dict}

test nokit-sizing {a sizing file for an unknown kit} -body {
    check_case -sizing [case nokit.sizing]
} -returnCodes error -errorCode {PREDICTIONS KIT} -match glob -result {*predictions_nokit.sizing: kit 'nokit' is not known; only sky130 is}

# check driver
test check-driver-pass {all agree: exit 0 and a report} -body {
    set output [scratch check_pass.md]
    lassign [run_tool check_predictions.tcl [list [case good.sizing] [case good.ron] [case good.json] \
        [case good.power] $output]] status printed
    list $status [lindex [split [string trim $printed] \n] end] [regexp {18 of 18 comparisons pass} [slurp $output]]
} -match glob -result {0 {predictions: 18 of 18 comparisons pass, 0 listed misses, 0 fail, see */check_pass.md} 1}

test check-driver-fail {a void run: exit 1 and the rows say why} -body {
    set output [scratch check_void.md]
    lassign [run_tool check_predictions.tcl [list [case good.sizing] [case good.ron] [case good.json] \
        [case void.power] $output]] status printed
    list $status [lsearch -inline [split [slurp $output] \n] {| vout_v | ss_hot *}]
} -match glob -result {1 {| vout_v | ss_hot | 3.3 | 3.27 | -0.0300 V | 0.1 V | FAIL: void run: *predictions_void.power gives balance_pct 1.2 at ss_hot, above 1 | bench/power_path.sp at ss_hot, 8 rounds, folder build/sizer/power_path/ss_hot |}}

test check-driver-nokit {an unknown kit: exit 1 and no report, not even an old one} -body {
    set output [write [scratch check_nokit.md] "old report\n"]
    lassign [run_tool check_predictions.tcl [list [case nokit.sizing] [case good.ron] [case good.json] \
        [case good.power] $output]] status printed
    list $status $printed [file exists $output]
} -match glob -result {1 {predictions: *predictions_nokit.sizing: kit 'nokit' is not known; only sky130 is} 0}

# listed misses
test miss-listed {a failing comparison that is listed is a miss and fails nothing} -body {
    set output [scratch check_miss.md]
    set pending [write [scratch miss.pending] "miss:sizer:ron_p1_ohm_extracted_ss_hot   extracted P1 above the prediction\n"]
    set report [json_variant miss_outside good {{"spec.ron_p1": 4.55} {"spec.ron_p1": 4.9454} "4.55 ohm" "4.9454 ohm"}]
    lassign [run_tool check_predictions.tcl [list -misses $pending [case good.sizing] [case good.ron] $report \
        [case good.power] $output]] status printed
    list $status [lindex [split [string trim $printed] \n] end] \
        [regexp {listed miss \(ron_p1_ohm_extracted_ss_hot\): measured 15.01% above} [slurp $output]]
} -match glob -result {0 {predictions: 17 of 18 comparisons pass, 1 listed misses, 0 fail, see *} 1}

test miss-listed-passes {a listed case that passes now fails, so its row goes} -body {
    set output [scratch check_miss_passes.md]
    set pending [write [scratch miss_passes.pending] "miss:sizer:ron_p1_ohm_extracted_ss_hot   extracted P1 above the prediction\n"]
    lassign [run_tool check_predictions.tcl [list -misses $pending [case good.sizing] [case good.ron] [case good.json] \
        [case good.power] $output]] status printed
    list $status [regexp {listed as miss:sizer:ron_p1_ohm_extracted_ss_hot, but it passes now} $printed]
} -result {1 1}

test miss-listed-unmeasured {a listed case that could not be measured still fails} -body {
    set output [scratch check_miss_unmeasured.md]
    set pending [write [scratch miss_unmeasured.pending] "miss:sizer:vout_v_ss_hot   VOUT apart\n"]
    lassign [run_tool check_predictions.tcl [list -misses $pending [case good.sizing] [case good.ron] [case good.json] \
        [case no_corner.power] $output]] status printed
    list $status [regexp {listed miss \(} $printed]
} -result {1 0}

test miss-no-pending {a missing pending file stops the check} -body {
    lassign [run_tool check_predictions.tcl [list -misses [scratch nothing.pending] [case good.sizing] [case good.ron] \
        [case good.json] [case good.power] [scratch check_nothing.md]]] status printed
    list $status [string match {predictions: couldn't open*} $printed]
} -result {1 1}

# signoff sim output
test parse-clean {the result line of a corner} -body {
    ronmeasure::parse tt "ron tt: ron_n1_ohm=1.9551, ron_p1_ohm=3.4752\nrow ron_n1, met on the schematic: 1.95514 ohm (at most 3) at tt"
} -result {ron_n1_ohm 1.9551 ron_p1_ohm 3.4752}

test parse-no-line {no result line} -body {
    ronmeasure::parse tt "Not a sign-off. Schematic of avd_n1, avd_p1; runs in build/signoff/avd.sim.ron/spec"
} -returnCodes error -errorCode RONMEASURE -result {signoff sim ron at tt printed no line 'ron tt: ...'}

test parse-failed-run {a corner whose run gave no value} -body {
    ronmeasure::parse tt "ron tt: schematic of avd_p1: there is no file build/netlist/avd_p1.spice"
} -returnCodes error -errorCode RONMEASURE -result {signoff sim ron at tt: unparsed result 'ron tt: schematic of avd_p1: there is no file build/netlist/avd_p1.spice'}

test parse-nan {a figure that is not a number} -body {
    ronmeasure::parse tt "ron tt: ron_n1_ohm=nan, ron_p1_ohm=3.4752"
} -returnCodes error -errorCode RONMEASURE -result {signoff sim ron at tt gives ron_n1_ohm as 'nan', not a positive number}

test parse-missing-figure {a result line without P1} -body {
    ronmeasure::parse tt "ron tt: ron_n1_ohm=1.9551"
} -returnCodes error -errorCode RONMEASURE -result {signoff sim ron at tt printed no ron_p1_ohm}

test parse-other-corner {a result for another corner} -body {
    ronmeasure::parse tt "ron ss_hot: ron_n1_ohm=2.5411, ron_p1_ohm=4.3377"
} -returnCodes error -errorCode RONMEASURE -result {signoff sim ron at tt printed a result for ss_hot: 'ron ss_hot: ron_n1_ohm=2.5411, ron_p1_ohm=4.3377'}

test parse-two-lines {two result lines for one corner} -body {
    ronmeasure::parse tt "ron tt: ron_n1_ohm=1.9551, ron_p1_ohm=3.4752\nron tt: ron_n1_ohm=1.9551, ron_p1_ohm=3.4752"
} -returnCodes error -errorCode RONMEASURE -result {signoff sim ron at tt printed 2 result lines, not one}

# fingers in the simulated cells
test fingers-count {fingers with a multiplier and a continued line} -body {
    list \
        [ronmeasure::fingers [case cells.spice] avd_n1 sky130_fd_pr__nfet_g5v0d10v5 50 0.5] \
        [ronmeasure::fingers [case cells.spice] avd_p1 sky130_fd_pr__pfet_g5v0d10v5 50 0.5]
} -result {4 2}

test fingers-wrong-size {a finger of another length} -body {
    ronmeasure::fingers [case cells.spice] avd_short sky130_fd_pr__nfet_g5v0d10v5 50 0.5
} -returnCodes error -errorCode RONMEASURE -match glob -result {*predictions_cells.spice: a sky130_fd_pr__nfet_g5v0d10v5 of avd_short is not 50 x 0.5 um: 'XM1 VD GN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=50 l=0.35'}

test fingers-no-cell {a cell that is not there} -body {
    ronmeasure::fingers [case cells.spice] avd_n2 sky130_fd_pr__nfet_g5v0d10v5 50 0.5
} -returnCodes error -errorCode RONMEASURE -match glob -result {*predictions_cells.spice holds no subcircuit avd_n2}

# measure driver, with a stand-in for signoff
test measure-pass {every corner measured and written} -body {
    set folder [fake_signoff pass $good_results]
    set output [scratch measure_pass.ron]
    lassign [run_tool measure_ron.tcl [list [case good.sizing] $output] [list $folder/bin]] status printed
    list $status [dictfile::read $output] [llength [split [string trim [slurp $folder/calls.log]] \n]]
} -result {0 {tt {ron_n1_ohm 1.9551 ron_p1_ohm 3.4752 run {signoff sim ron --schematic at tt}} ss_hot {ron_n1_ohm 2.5411 ron_p1_ohm 4.3377 run {signoff sim ron --schematic at ss_hot}} ff_cold {ron_n1_ohm 1.5164 ron_p1_ohm 2.7043 run {signoff sim ron --schematic at ff_cold}}} 3}

test measure-pass-command {the command of each corner} -body {
    lindex [split [slurp [file join $root build tests predictions fake_pass calls.log]] \n] 1
} -result {sim signoff/avd.toml ron --schematic --corner ss_hot}

test measure-exit-status {signoff fails at ss_hot: no output, not even an old one} -body {
    set results [dict replace $good_results ss_hot [list 1 "ron ss_hot: schematic of avd_p1: there is no file build/netlist/avd_p1.spice"]]
    set folder [fake_signoff exit_status $results]
    set output [write [scratch measure_exit_status.ron] "old measurement\n"]
    lassign [run_tool measure_ron.tcl [list [case good.sizing] $output] [list $folder/bin]] status printed
    list $status [file exists $output] $printed
} -match glob -result {1 0 {ron tt: *measure_ron: signoff sim signoff/avd.toml ron --schematic --corner ss_hot exited with status 1:
ron ss_hot: schematic of avd_p1: there is no file build/netlist/avd_p1.spice
Not a sign-off.*}}

test measure-not-number {a figure that is not a number at ff_cold} -body {
    set results [dict replace $good_results ff_cold [list 0 "ron ff_cold: ron_n1_ohm=1.5164, ron_p1_ohm=-"]]
    set folder [fake_signoff not_number $results]
    set output [scratch measure_not_number.ron]
    lassign [run_tool measure_ron.tcl [list [case good.sizing] $output] [list $folder/bin]] status printed
    list $status [file exists $output] [lindex [split [string trim $printed] \n] end]
} -result {1 0 {measure_ron: signoff sim ron at ff_cold gives ron_p1_ohm as '-', not a positive number}}

test measure-finger-mismatch {a netlist with other finger counts than the sizing file} -body {
    set folder [fake_signoff fingers $good_results 22 40]
    set output [scratch measure_fingers.ron]
    lassign [run_tool measure_ron.tcl [list [case good.sizing] $output] [list $folder/bin]] status printed
    list $status [file exists $output] $printed
} -match glob -result {1 0 {measure_ron: the netlist simulated at tt has 40 P1 fingers, *predictions_good.sizing sizes 38 (see *)}}

test measure-nokit {an unknown kit stops the tool before any run} -body {
    set folder [fake_signoff nokit $good_results]
    set output [scratch measure_nokit.ron]
    lassign [run_tool measure_ron.tcl [list [case nokit.sizing] $output] [list $folder/bin]] status printed
    list $status [file exists $output] [file exists $folder/calls.log] $printed
} -match glob -result {1 0 0 {measure_ron: *predictions_nokit.sizing: kit 'nokit' is not known; only sky130 is}}

test measure-no-signoff {signoff not on PATH} -setup {
    set saved $env(PATH)
    set env(PATH) [scratch empty_path]
    file mkdir $env(PATH)
} -body {
    set output [scratch measure_no_signoff.ron]
    lassign [run_tool measure_ron.tcl [list [case good.sizing] $output]] status printed
    list $status [file exists $output] $printed
} -cleanup {
    set env(PATH) $saved
} -result {1 0 {measure_ron: signoff is not on PATH}}

cleanupTests
