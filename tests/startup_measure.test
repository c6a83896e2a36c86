package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench startup_measure.tcl]
source [file join $root bench startup.tcl]

proc case {name} {
    return [file join $::root tests cases $name]
}

# Synthetic starts
#
# A 100 ns period, 1 ns samples. VOUT follows straight lines between
# breakpoints (us, V), with a triangle ripple of ripple volts peak to peak at
# the period, and SU is VOUT while passive and 0 V while active, from a list
# of switching times (us) that begins passive.
set period 100e-9

proc line_value {points time} {
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {$time >= $t0 && $time <= $t1} {
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $points end]
}

proc start {points su_edges {ripple 0} {step 1e-9} {su_level ""}} {
    set end [lindex $points end-1]
    set count [expr {round($end * 1e-6 / $step)}]
    set data [dict create time {} vout {} su {}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * $step}]
        set phase [expr {fmod($time / $::period, 1.0)}]
        set triangle [expr {$ripple * (abs(2.0 * $phase - 1.0) - 0.5)}]
        set vout [expr {[line_value $points [expr {$time * 1e6}]] + $triangle}]
        set passive 1
        foreach edge $su_edges {
            if {$time * 1e6 >= $edge} {
                set passive [expr {!$passive}]
            }
        }
        dict lappend data time $time
        dict lappend data vout $vout
        dict lappend data su [expr {$passive ? ($su_level eq "" ? $vout : $su_level) : 0.0}]
    }
    return $data
}

proc figure {figures name {digits 4}} {
    if {![dict exists $figures $name]} {
        return none
    }
    return [format %.${digits}g [dict get $figures $name]]
}

# A good start: passive to 2.0 V by 4 us, hand-over at 5 us from 2.1 V,
# up to 3.5 V at 7 us, flat to 10 us. 90% of 3.5 V (3.15 V) is passed at
# 5 + 2 * 1.05 / 1.4 = 6.5 us.
set good {0 0 4 2.0 5 2.1 7 3.5 10 3.5}

test good-1 {a clean start hands over once and settles} -body {
    set figures [startmeasure::figures [start $good {5}] $period]
    list [figure $figures handovers] [figure $figures settled] [figure $figures final_v] \
        [figure $figures t90_us] [figure $figures von_v 3] [figure $figures vout_before_v 3] [figure $figures lift_v 3]
} -result {1 1 3.5 6.5 2.1 2.1 1.4}

test good-2 {ripple of 0.1 V leaves the cycle means flat} -body {
    set figures [startmeasure::figures [start $good {5} 0.1] $period]
    list [figure $figures settled] [figure $figures final_v 3]
} -result {1 3.5}

test good-3 {t90 reads the last dip under 90%, not the first rise} -body {
    set points {0 0 4 2.0 5 2.1 6 3.5 6.5 3.0 7 3.5 10 3.5}
    figure [startmeasure::figures [start $points {5}] $period] t90_us 3
} -result 6.65

test good-4 {t90 from an origin} -body {
    figure [startmeasure::figures [start $good {5}] $period 2e-6] t90_us 3
} -result 4.5

# hand-overs

test handovers-1 {a fall back to passive and a second hand-over count two} -body {
    set figures [startmeasure::figures [start $good {5 6 6.2}] $period]
    list [figure $figures handovers] [figure $figures von_v 3]
} -result {2 2.1}

test handovers-2 {SU chattering with VDDA under 1.2 V is no hand-over} -body {
    set points {0 0 1 1.15 4 2.0 5 2.1 7 3.5 10 3.5}
    figure [startmeasure::figures [start $points {0.9 0.95 5}] $period] handovers
} -result 1

test handovers-3 {a fall with VDDA just over 1.2 V counts} -body {
    set points {0 0 1 1.25 4 2.0 5 2.1 7 3.5 10 3.5}
    figure [startmeasure::figures [start $points {0.99 1.01 5}] $period] handovers
} -result 2

test handovers-4 {SU that sinks to 0.4 of VDDA and back is no edge} -body {
    set data [start {0 0 4 2.0 10 2.1} {}]
    set su {}
    foreach time [dict get $data time] vout [dict get $data vout] {
        lappend su [expr {$time > 5e-6 && $time < 5.5e-6 ? 0.4 * $vout : $vout}]
    }
    dict set data su $su
    figure [startmeasure::figures $data $period] handovers
} -result 0

test handovers-5 {the hand-over level is read where SU passes half of VDDA} -body {
    set data [start {0 0 4 2.0 5 2.1 7 3.5 10 3.5} {}]
    set su {}
    foreach time [dict get $data time] vout [dict get $data vout] {
        # SU falls linearly from VDDA at 5 us to 0 at 6 us
        set share [expr {$time < 5e-6 ? 1.0 : max(0.0, 1.0 - ($time - 5e-6) / 1e-6)}]
        lappend su [expr {$share * $vout}]
    }
    dict set data su $su
    figure [startmeasure::figures $data $period] von_v 3
} -result 2.45

# no hand-over

test passive-1 {a doubler left passive prints no t90 and no lift} -body {
    set figures [startmeasure::figures [start {0 0 4 1.8 10 1.8} {}] $period]
    list [figure $figures handovers] [figure $figures settled] [figure $figures t90_us] [figure $figures lift_v]
} -result {0 1 none 0}

test passive-2 {a dead output at microvolts counts as settled by the 1 mV floor} -body {
    set figures [startmeasure::figures [start {0 0 10 11e-6} {} 0 1e-9 0.0] $period]
    list [figure $figures handovers] [figure $figures settled]
} -result {0 1}

# Settling: 0.1% of 3.0 V is 3.0 mV over the last 2 us. A ramp of x over
# the last 2 us moves the twenty cycle means by 0.95 x.

test settle-1 {cycle means moving 2.85 mV over the window settle} -body {
    set figures [startmeasure::figures [start {0 0 4 2.0 5 2.1 6 3.0 8 3.0 10 3.003} {5}] $period]
    list [figure $figures settled] [figure $figures move_v 3] [figure $figures tolerance_v 3]
} -result {1 0.00285 0.003}

test settle-2 {cycle means moving 3.04 mV do not} -body {
    set figures [startmeasure::figures [start {0 0 4 2.0 5 2.1 6 3.0 8 3.0 10 3.0032} {5}] $period]
    list [figure $figures settled] [figure $figures move_v 3]
} -result {0 0.00304}

test settle-3 {a fall of 3.04 mV does not settle either} -body {
    figure [startmeasure::figures [start {0 0 4 2.0 5 2.1 6 3.0032 8 3.0032 10 3.0} {5}] $period] settled
} -result 0

test settle-4 {under 1 V the floor of 1 mV holds: 0.95 and 1.05 mV} -body {
    list [figure [startmeasure::figures [start {0 0 4 0.5 8 0.5 10 0.501} {}] $period] settled] \
        [figure [startmeasure::figures [start {0 0 4 0.5 8 0.5 10 0.5011} {}] $period] settled]
} -result {1 0}

test settle-5 {cycle means that scatter by 6 mV about a flat line settle} -body {
    set data [start {0 0 4 2.0 5 2.1 6 3.0 10 3.0} {5}]
    set vout {}
    foreach time [dict get $data time] value [dict get $data vout] {
        set cycle [expr {int($time / $::period)}]
        lappend vout [expr {$value + ($cycle % 2 ? 0.003 : -0.003)}]
    }
    dict set data vout $vout
    set figures [startmeasure::figures $data $period]
    list [figure $figures settled] [figure $figures spread_v 3] [expr {[dict get $figures move_v] < 0.001}]
} -result {1 0.00594 1}

test settle-6 {a ramp of 3.2 mV under a scatter of 6 mV does not settle} -body {
    set data [start {0 0 4 2.0 5 2.1 6 3.0 8 3.0 10 3.0032} {5}]
    set vout {}
    foreach time [dict get $data time] value [dict get $data vout] {
        set cycle [expr {int($time / $::period)}]
        lappend vout [expr {$value + ($cycle % 2 ? 0.003 : -0.003)}]
    }
    dict set data vout $vout
    figure [startmeasure::figures $data $period] settled
} -result 0

test settle-7 {a flat line with a fall back and a second hand-over in the window does not settle} -body {
    set figures [startmeasure::figures [start {0 0 4 2.0 5 2.1 7 3.5 10 3.5} {5 8.5 8.7}] $period]
    list [figure $figures handovers] [figure $figures settled] [figure $figures quiet]
} -result {2 0 0}

test settle-8 {the same edges before the window leave it settled} -body {
    set figures [startmeasure::figures [start {0 0 4 2.0 5 2.1 7 3.5 10 3.5} {5 7.5 7.7}] $period]
    list [figure $figures handovers] [figure $figures settled]
} -result {2 1}

test run-on-1 {the bench runs on exactly when the output has not settled} -body {
    list [startup::run_on {handovers 1 settled 1}] [startup::run_on {handovers 1 settled 0}] \
        [startup::run_on {handovers 0 settled 1}] [startup::run_on {handovers 0 settled 0}]
} -result {0 1 0 1}

# waveform files

test file-1 {a waveform as ngspice writes it} -body {
    set data [startmeasure::read_waveform [case startup_waveform.txt]]
    list [llength [dict get $data time]] [expr {[lindex [dict get $data vout] end]}] [expr {[lindex [dict get $data su] 0]}]
} -result {4 3.5 0.1}

test file-2 {a missing file fails} -body {
    startmeasure::read_waveform [case no_such_waveform.txt]
} -returnCodes error -match glob -result {no waveform file at *}

test file-3 {a garbled value fails} -body {
    startmeasure::read_waveform [case startup_waveform_garbled.txt]
} -returnCodes error -match glob -result {*line 3 holds 'nan', not a number}

test file-4 {a missing column fails} -body {
    startmeasure::read_waveform [case startup_waveform_no_su.txt]
} -returnCodes error -match glob -result {*has no column for su}

test file-5 {too short a waveform cannot be judged} -body {
    startmeasure::figures [start {0 0 2 1.0} {}] $period
} -returnCodes error -match glob -result {*too short to judge}

test mean-1 {a mean outside the waveform fails} -body {
    startmeasure::mean [start {0 0 3 1.0} {}] vout 2e-6 4e-6
} -returnCodes error -match glob -result {*lies outside the waveform*}

# deck and settings

test settings-1 {an unknown bench fails} -body {
    startup::settings nokit {}
} -returnCodes error -match glob -result {no start-up testbench 'nokit'*}

test settings-2 {a missing signoff variable fails} -body {
    startup::settings startup {SIGNOFF_HEADER /dev/null}
} -returnCodes error -match glob -result {SIGNOFF_NETLIST is not set*}

test deck-1 {a start from 0 V never stops the tank and runs with uic} -body {
    set settings [dict create bench startup r_load 500 relink 0 header h.spice netlist n.spice \
        corner tt fin 13.56e6 vdd 2.0 period [expr {1 / 13.56e6}]]
    set deck [startup::deck $settings]
    list [expr {[dict get $deck stop] > 102e-6}] [regexp {r_load=500 } [dict get $deck text]] \
        [regexp {\.ic} [dict get $deck text]]
} -result {1 1 0}

cleanupTests
