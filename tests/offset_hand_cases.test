package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer offset_hand.tcl]

proc fixture {name} {
    return [file join $::root tests cases offset_hand $name.out]
}

proc run_folder {name} {
    set folder [file join $::root build tests offset_hand $name]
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

# Stands in for ngspice and prints the same lines for every deck.
proc fake_ngspice {folder lines} {
    set path [file join $folder ngspice]
    set channel [open $path w]
    puts $channel "#!/bin/sh\ncat <<'END'\n[join $lines \n]\nEND\nexit 0"
    close $channel
    file attributes $path -permissions 0755
    return $folder
}

proc with_fake_ngspice {name lines script} {
    set saved [list [save_variable PATH] [save_variable PDK_ROOT]]
    set ::env(PDK_ROOT) [stand_in_kit kit_$name]
    set ::env(PATH) [fake_ngspice [run_folder fake_$name] $lines]:$::env(PATH)
    unset -nocomplain ::auto_execs(ngspice)
    try {
        uplevel 1 $script
    } finally {
        foreach variable $saved {
            restore_variable $variable
        }
    }
}

# comparison, hand value 0.2 V
test offset-compare-pass {measured equal to the hand value} -body {
    offsethand::compare 0.2 0.2 0.30
} -result {measured 0.2000 V, hand 0.2000 V, ratio 1.0000}

test offset-compare-high-inside {ratio 1.299} -body {
    offsethand::compare 0.2598 0.2 0.30
} -result {measured 0.2598 V, hand 0.2000 V, ratio 1.2990}

test offset-compare-high-outside {ratio 1.301} -body {
    offsethand::compare 0.2602 0.2 0.30
} -returnCodes error -errorCode {OFFSETHAND OUTSIDE} \
    -result {ratio 1.3010 is outside 0.7 to 1.3: measured 0.2602 V, hand 0.2000 V, ratio 1.3010}

test offset-compare-low-inside {ratio 0.701} -body {
    offsethand::compare 0.1402 0.2 0.30
} -result {measured 0.1402 V, hand 0.2000 V, ratio 0.7010}

test offset-compare-low-outside {ratio 0.699} -body {
    offsethand::compare 0.1398 0.2 0.30
} -returnCodes error -errorCode {OFFSETHAND OUTSIDE} \
    -result {ratio 0.6990 is outside 0.7 to 1.3: measured 0.1398 V, hand 0.2000 V, ratio 0.6990}

test offset-compare-double {measured twice the hand value} -body {
    offsethand::compare 0.4 0.2 0.30
} -returnCodes error -errorCode {OFFSETHAND OUTSIDE} -match glob -result {ratio 2.0000 is outside *}

test offset-compare-half {measured half the hand value} -body {
    offsethand::compare 0.1 0.2 0.30
} -returnCodes error -errorCode {OFFSETHAND OUTSIDE} -match glob -result {ratio 0.5000 is outside *}

test offset-compare-wrong-sense {turn-off trip above the turn-on trip} -body {
    offsethand::compare -0.2 0.2 0.30
} -returnCodes error -errorCode {OFFSETHAND OUTSIDE} \
    -result {offset has the wrong sense, the turn-off trip lies above the turn-on trip: measured -0.2000 V, hand 0.2000 V, ratio -1.0000}

test offset-compare-zero-measured {both trips at the same level} -body {
    offsethand::compare 0 0.2 0.30
} -returnCodes error -errorCode {OFFSETHAND OUTSIDE} -match glob -result {offset has the wrong sense*ratio 0.0000}

test offset-compare-zero-hand {hand value of zero} -body {
    offsethand::compare 0.2 0 0.30
} -returnCodes error -errorCode {OFFSETHAND VALUE} \
    -result {hand offset 0.0000 V is not positive (measured 0.2000 V), so the hand calculation is broken}

test offset-compare-negative-hand {negative hand value} -body {
    offsethand::compare 0.2 -0.2 0.30
} -returnCodes error -errorCode {OFFSETHAND VALUE} -match glob -result {hand offset -0.2000 V is not positive*}

test offset-compare-not-number {measured offset that is not a number} -body {
    offsethand::compare 0.2x 0.2 0.30
} -returnCodes error -errorCode {OFFSETHAND VALUE} -result {measured offset '0.2x' is not a number}

test offset-compare-nan {hand value NaN} -body {
    offsethand::compare 0.2 NaN 0.30
} -returnCodes error -errorCode {OFFSETHAND VALUE} -result {hand offset 'NaN' is not a number}

test offset-compare-empty {empty measured offset} -body {
    offsethand::compare {} 0.2 0.30
} -returnCodes error -errorCode {OFFSETHAND VALUE} -result {measured offset '' is not a number}

test offset-compare-tolerance {tolerance of 30 instead of 0.30} -body {
    offsethand::compare 0.2 0.2 30
} -returnCodes error -errorCode {OFFSETHAND VALUE} -result {tolerance 30 must lie between 0 and 1}

# delay testbench log
test offset-read-good {both trip points from the echoed lines} -body {
    offsethand::read_trips [fixture good]
} -result {n1_trip_on_v 0.05 n1_trip_off_v -0.2}

test offset-read-measured {offset of the good log} -body {
    format %.4f [offsethand::measured_offset [offsethand::read_trips [fixture good]]]
} -result 0.2500

test offset-read-no-trip-off {a log without n1_trip_off_v} -body {
    offsethand::read_trips [fixture no_trip_off]
} -returnCodes error -errorCode {OFFSETHAND LOG} -match glob -result {*no_trip_off.out has no line 'n1_trip_off_v = ...'}

test offset-read-declined {trip point in the meas printout only, past its ramp} -body {
    offsethand::read_trips [fixture declined]
} -returnCodes error -errorCode {OFFSETHAND LOG} -match glob -result {*declined.out has no line 'n1_trip_off_v = ...'}

test offset-read-garbled {a message inside the printed number} -body {
    offsethand::read_trips [fixture garbled]
} -returnCodes error -errorCode {OFFSETHAND LOG} -match glob \
    -result {*garbled.out gives n1_trip_off_v as '-0.2Warning: 00', not a number}

test offset-read-twice {each trip point echoed twice} -body {
    offsethand::read_trips [fixture twice]
} -returnCodes error -errorCode {OFFSETHAND LOG} -match glob -result {*twice.out gives n1_trip_on_v 2 times (0.05, 0.06)}

test offset-read-empty {an empty log} -body {
    offsethand::read_trips [fixture empty]
} -returnCodes error -errorCode {OFFSETHAND LOG} -match glob -result {*empty.out is empty}

test offset-read-missing {no log at all} -body {
    offsethand::read_trips [file join $root build tests offset_hand absent run.log]
} -returnCodes error -errorCode {OFFSETHAND LOG} -match glob -result {no delay testbench log at *absent/run.log}

# hand value from stand-in simulator output
# One unit of 1 uA, XMIN at 3 uA with gm = 60 uS and gmbs = 20 uS, and
# 40 kohm: 5 uA x 40 kohm x 60 / 80 = 0.15 V.
test offset-hand-arithmetic {hand offset from known figures} -body {
    with_fake_ngspice arithmetic {
        "unit_a = 1e-06" "gate_v = 0.6" "drain_current_a = 3e-06"
        "gm_s = 6e-05" "gmbs_s = 2e-05" "resistance_ohm = 40000"
    } {
        set hand [offsethand::hand_offset -0.2 [run_folder arithmetic]]
    }
    list [format %.4f [dict get $hand offset_v]] [format %.4f [dict get $hand drop_v]] [format %g [dict get $hand off_a]]
} -result {0.1500 0.2000 5e-06}

test offset-hand-wrong-current {op after the sweep away from the target current} -body {
    with_fake_ngspice wrong_current {
        "unit_a = 1e-06" "gate_v = 0.6" "drain_current_a = 1e-06"
        "gm_s = 6e-05" "gmbs_s = 2e-05" "resistance_ohm = 40000"
    } {
        offsethand::hand_offset -0.2 [run_folder wrong_current]
    }
} -returnCodes error -errorCode {OFFSETHAND MEASURE} -match glob -result {XMIN drew 1e-06 A in * instead of 3e-06 A}

test offset-hand-no-gm {gm only in a padded line, as ngspice prints a meas} -body {
    with_fake_ngspice no_gm {
        "unit_a = 1e-06" "gate_v = 0.6" "drain_current_a = 3e-06"
        "gm_s                =  6e-05" "gmbs_s = 2e-05" "resistance_ohm = 40000"
    } {
        offsethand::hand_offset -0.2 [run_folder no_gm]
    }
} -returnCodes error -errorCode {OFFSETHAND MEASURE} -match glob -result {*offset_input.log has no line 'gm_s = ...'}

test offset-hand-zero-unit {bias unit of zero} -body {
    with_fake_ngspice zero_unit {"unit_a = 0"} {
        offsethand::hand_offset -0.2 [run_folder zero_unit]
    }
} -returnCodes error -errorCode {OFFSETHAND MEASURE} -match glob -result {bias unit 0.0 in *offset_unit.log is not positive}

test offset-hand-not-number {turn-off trip that is not a number} -body {
    offsethand::hand_offset -0.2V [run_folder not_number]
} -returnCodes error -errorCode {OFFSETHAND VALUE} -result {turn-off trip '-0.2V' is not a number}

# kit and simulator
test offset-no-pdk-root {PDK_ROOT unset} -setup {
    set saved [save_variable PDK_ROOT]
    unset -nocomplain env(PDK_ROOT)
} -body {
    offsethand::hand_offset -0.2 [run_folder no_pdk_root]
} -cleanup {
    restore_variable $saved
} -returnCodes error -errorCode {OFFSETHAND MEASURE} -result {PDK_ROOT is not set, so the sky130 models cannot be found}

test offset-no-kit {PDK_ROOT without the sky130 library} -setup {
    set saved [save_variable PDK_ROOT]
    set env(PDK_ROOT) [run_folder nokit]
} -body {
    offsethand::hand_offset -0.2 [run_folder nokit_run]
} -cleanup {
    restore_variable $saved
} -returnCodes error -errorCode {OFFSETHAND MEASURE} -match glob -result {no sky130 model library at *nokit/sky130A/*}

test offset-no-ngspice {ngspice not on PATH} -setup {
    set saved [list [save_variable PATH] [save_variable PDK_ROOT]]
    set env(PDK_ROOT) [stand_in_kit kit_no_ngspice]
    set env(PATH) [run_folder empty_path]
    unset -nocomplain ::auto_execs(ngspice)
} -body {
    offsethand::hand_offset -0.2 [run_folder no_ngspice]
} -cleanup {
    foreach variable $saved {
        restore_variable $variable
    }
} -returnCodes error -errorCode {OFFSETHAND MEASURE} -result {ngspice is not on PATH}

# sizes read from the netlist
proc netlist_case {name} {
    return [file join $::root tests cases offset_hand netlist_$name.spice]
}

test sizes-good {the sizes of the hand check come from the netlist} -body {
    offsethand::sizes [netlist_case good]
} -result {XMBN {W 2 L 1} XMIN {W 1 L 0.5} XROFF {L 6 model sky130_fd_pr__res_xhigh_po_0p35} XMOFFN {m 5} XMREFP {m 3}}

test sizes-wide {a wider offset resistor is read with its own model} -body {
    dict get [offsethand::sizes [netlist_case wide]] XROFF
} -result {L 20 model sky130_fd_pr__res_xhigh_po_1p41}

test sizes-not-xhigh {an offset resistor of another kind fails} -body {
    offsethand::sizes [netlist_case not_xhigh]
} -returnCodes error -match glob -result {*XROFF*is not an xhigh_po resistor*}

test sizes-missing-device {a netlist without the offset branch fails} -body {
    offsethand::sizes [netlist_case no_offset]
} -returnCodes error -match glob -result {*has 0 lines for XMOFFN*}

test sizes-twice {a device given twice fails} -body {
    offsethand::sizes [netlist_case twice]
} -returnCodes error -match glob -result {*has 2 lines for XMIN*}

test sizes-garbled {a size that is not a number fails} -body {
    offsethand::sizes [netlist_case garbled]
} -returnCodes error -match glob -result {*XROFF*gives L as 'six'*}

test sizes-no-width {a device without its width fails} -body {
    offsethand::sizes [netlist_case no_width]
} -returnCodes error -match glob -result {*XMIN*has no W=*}

test sizes-missing-file {a missing netlist fails} -body {
    offsethand::sizes [netlist_case absent]
} -returnCodes error -match glob -result {no netlist of CMP_N at *}

test sizes-real {the real netlist of CMP_N gives every size} -body {
    dict keys [offsethand::sizes $offsethand::netlist]
} -result {XMBN XMIN XROFF XMOFFN XMREFP}

cleanupTests
