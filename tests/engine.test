package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer spec.tcl]
source [file join $root sizer engine.tcl]

proc case {name} {
    return [file join $::root tests cases $name]
}

set pi [expr {acos(-1.0)}]
set vp 2.0
set frequency 13.56e6
set omega [expr {2.0 * $pi * $frequency}]

# closed form of the architecture, small-angle input near the peak
proc closed_form {q ron} {
    global vp omega
    set dv [expr {pow(0.75 * $q * $ron * $omega * sqrt($vp / 2.0), 2.0 / 3.0)}]
    return [dict create dv $dv window [expr {2.0 * sqrt(2.0 * $dv / $vp) / $omega}] \
        slope [expr {$omega * sqrt(2.0 * $vp * $dv)}]]
}

# Hand model of one switch on the exact sine with a stiff C_IN: the excess is
# dv - vp (1 - cos(w t)) about the peak. It closes a delay after rising over
# trip_on and opens a delay after falling under trip_off (at the peak when it
# never reaches trip_off), and passes the integral of the excess over Ron.
proc hand_charge {dv ron trip_on trip_off delay} {
    global vp omega
    set t_close [expr {-acos(1.0 - ($dv - $trip_on) / $vp) / $omega + $delay}]
    if {$dv > $trip_off} {
        set t_trip [expr {max($t_close, acos(1.0 - ($dv - $trip_off) / $vp) / $omega)}]
    } else {
        set t_trip [expr {max($t_close, 0.0)}]
    }
    set t_open [expr {$t_trip + $delay}]
    return [expr {(($dv - $vp) * ($t_open - $t_close) \
        + $vp * (sin($omega * $t_open) - sin($omega * $t_close)) / $omega) / $ron}]
}

proc hand_drop {q ron trip_on trip_off delay} {
    set low 0.0
    set high 1.5
    for {set round 0} {$round < 60} {incr round} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[hand_charge $middle $ron $trip_on $trip_off $delay] < $q} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# the engine's steady state with fixed Ron and a fixed charge per cycle
proc fixed_model {ron_n1 ron_p1 current vout} {
    return [dict create ron_n1 $ron_n1 ron_p1 $ron_p1 control_a $current drive_a 0.0]
}

proc engine_state {q ron_n1 ron_p1 trip_n1 trip_p1 delay {c_in 1.0}} {
    global vp omega frequency
    set switches [dict create \
        n1 [dict create trip_on 0.0 trip_off $trip_n1 delay_on $delay delay_off $delay] \
        p1 [dict create trip_on 0.0 trip_off $trip_p1 delay_on $delay delay_off $delay]]
    set circuit [dict create vp $vp omega $omega c_in $c_in r_load 1e15]
    return [engine::steady $circuit $switches [list fixed_model $ron_n1 $ron_p1 [expr {$q * $frequency}]]]
}

# one switch alone, through the engine's window at the offset for q
proc engine_window {q ron trip_off delay_off} {
    global vp omega
    set params [dict create vp $vp omega $omega ron $ron c_in 1.0 \
        trip_on 0.0 trip_off $trip_off delay_on 0.0 delay_off $delay_off]
    dict set params offset [engine::offset_for_charge $params $q]
    return [engine::window $params]
}

proc within {value reference tolerance} {
    return [expr {abs($value / $reference - 1.0) <= $tolerance}]
}

# zero offset and delay against the closed form
test closed-1 {drop, window and edge slope equal the closed form within 1% at a small angle} -body {
    set reference [closed_form 0.1e-9 1.0]
    set window [engine_window 0.1e-9 1.0 0.0 0.0]
    list [within [dict get $window peak_x] [dict get $reference dv] 0.01] \
        [within [expr {[dict get $window t_open] - [dict get $window t_close]}] [dict get $reference window] 0.01] \
        [within [dict get $window slope] [dict get $reference slope] 0.01]
} -result {1 1 1}

test closed-2 {at 0.5 nC and 5 ohm the drop, window and slope equal the exact sine within 1%} -body {
    # the small-angle form is 4% high in slope here, so the reference is the
    # cosine integral 2 (dv theta - vp (theta - sin theta)) = q ron w
    set dv [hand_drop 0.5e-9 5.0 0.0 0.0 0.0]
    set theta [expr {acos(1.0 - $dv / $vp)}]
    set window [engine_window 0.5e-9 5.0 0.0 0.0]
    list [within [dict get $window peak_x] $dv 0.01] \
        [within [expr {[dict get $window t_open] - [dict get $window t_close]}] [expr {2.0 * $theta / $omega}] 0.01] \
        [within [dict get $window slope] [expr {$vp * $omega * sin($theta)}] 0.01] \
        [within [dict get $window slope] [dict get [closed_form 0.5e-9 5.0] slope] 0.01]
} -result {1 1 1 0}

test closed-3 {twice the Ron or twice the charge leaves the closed form} -body {
    set reference [dict get [closed_form 0.1e-9 1.0] dv]
    list [within [dict get [engine_window 0.1e-9 2.0 0.0 0.0] peak_x] $reference 0.01] \
        [within [dict get [engine_window 0.2e-9 1.0 0.0 0.0] peak_x] $reference 0.01]
} -result {0 0}

test closed-4 {the output is twice the peak less both drops} -body {
    set state [engine_state 0.5e-9 3.0 5.0 0.0 0.0 0.0]
    expr {abs(2.0 * $vp - [dict get $state n1 peak_x] - [dict get $state p1 peak_x] - [dict get $state vout]) < 1e-4}
} -result 1

test closed-5 {late turn-off: reverse share is slope td^2 / (2 Ron Q) within 10%} -body {
    set window [engine_window 0.5e-9 5.0 0.0 1e-9]
    set share [expr {[dict get $window q_rev] / [dict get $window q_fwd]}]
    within $share [expr {[dict get $window slope] * 1e-18 / (2.0 * 5.0 * [dict get $window q_fwd])}] 0.10
} -result 1

# worked case: 3 and 5 ohm, 0.5 nC, offsets 0.22 and 0.26 V, 3 ns
test worked-1 {drops equal the hand edge-by-edge model within 1%} -body {
    set state [engine_state 0.5e-9 3.0 5.0 0.22 0.26 3e-9]
    list [within [dict get $state n1 peak_x] [hand_drop 0.5e-9 3.0 0.0 0.22 3e-9] 0.01] \
        [within [dict get $state p1 peak_x] [hand_drop 0.5e-9 5.0 0.0 0.26 3e-9] 0.01]
} -result {1 1}

test worked-2 {the delays give a larger drop than zero offset and delay} -body {
    set late [engine_state 0.5e-9 3.0 5.0 0.22 0.26 3e-9]
    set ideal [engine_state 0.5e-9 3.0 5.0 0.0 0.0 0.0]
    set rise [expr {[dict get $ideal vout] - [dict get $late vout]}]
    expr {$rise > 0.05}
} -result 1

test worked-3 {twice the Ron or twice the charge leaves the hand model} -body {
    set n1 [hand_drop 0.5e-9 3.0 0.0 0.22 3e-9]
    set p1 [hand_drop 0.5e-9 5.0 0.0 0.26 3e-9]
    set ron [engine_state 0.5e-9 6.0 10.0 0.22 0.26 3e-9]
    set charge [engine_state 1.0e-9 3.0 5.0 0.22 0.26 3e-9]
    list [within [dict get $ron n1 peak_x] $n1 0.01] [within [dict get $ron p1 peak_x] $p1 0.01] \
        [within [dict get $charge n1 peak_x] $n1 0.01] [within [dict get $charge p1 peak_x] $p1 0.01]
} -result {0 0 0 0}

test worked-4 {C_IN of 100 nF moves the drops by under 1%} -body {
    set stiff [engine_state 0.5e-9 3.0 5.0 0.22 0.26 3e-9]
    set design [engine_state 0.5e-9 3.0 5.0 0.22 0.26 3e-9 100e-9]
    list [within [dict get $design n1 peak_x] [dict get $stiff n1 peak_x] 0.01] \
        [within [dict get $design p1 peak_x] [dict get $stiff p1 peak_x] 0.01]
} -result {1 1}

# no step in the charge near the steady drop, at 500 ohm, 160 ohm and 1 mA
test step-1 {the charge is smooth about the steady offset at three loads and three sizes} -body {
    set rough {}
    foreach {ron_n1 ron_p1} {3.0 5.0 1.0 1.9 0.6 1.2} {
        foreach q {0.5e-9 1.5e-9 0.1e-9} {
            set state [engine_state $q $ron_n1 $ron_p1 0.22 0.26 3e-9 100e-9]
            foreach switch {n1 p1} {
                set ratio [engine::step_ratio [dict get $state ${switch}_params]]
                if {$ratio > 2.0} {
                    lappend rough [format "%s at %g/%g ohm, %g C: %.2f" $switch $ron_n1 $ron_p1 $q $ratio]
                }
            }
        }
    }
    set rough
} -result {}

proc stepped_charge {params} {
    set offset [dict get $params offset]
    return [expr {$offset < -1.7 ? 0.3e-9 + $offset * 1e-10 : 0.8e-9 + $offset * 1e-10}]
}
test step-2 {a charge with a step far exceeds the bound} -body {
    expr {[engine::step_ratio {offset -1.699} stepped_charge] > 5.0}
} -result 1

test step-3 {a charge that does not move with the offset fails} -body {
    engine::step_ratio {offset -1.7} {apply {{params} {return 1e-9}}}
} -returnCodes error -result {the charge does not change with the offset}

test peak-1 {a drop under the early-turn-off trip point opens a delay after the peak} -body {
    set window [engine_window 0.1e-9 1.0 0.22 3e-9]
    set quarter [expr {0.25 / $frequency}]
    list [dict get $window at_peak] [within [dict get $window t_open] [expr {$quarter + 3e-9}] 0.01]
} -result {1 1}

test peak-2 {a drop over the trip point opens a delay after its falling crossing} -body {
    set window [engine_window 1.5e-9 3.0 0.22 3e-9]
    dict get $window at_peak
} -result 0

# charges at the pins: window of 600 pC forward and 2 pC reverse, 1 ohm
proc gross {x_open gate_charge edge {swing 3.8}} {
    set window [dict create q_fwd 600e-12 q_rev 2e-12 x_open $x_open]
    set result [engine::gross_charges $window $gate_charge 1e-12 $swing 1.0 $edge]
    lmap key {forward back edge displacement} {format %.4g [expr {1e12 * [dict get $result $key]}]}
}
test gross-1 {a fast edge: 120 mA of gate charge against 100 mA of conduction, by hand} -body {
    gross 0.1 12e-12 50e-12
} -result {609.8 9.3 3.5 3.8}
test gross-2 {a slow edge: 12 mA against 100 mA, edge t r^2 / 2I by hand} -body {
    lindex [gross 0.1 12e-12 0.5e-9] 2
} -result 0.36
test gross-3 {both branches meet where the two currents are equal} -body {
    set above [lindex [gross 0.0999 10e-12 50e-12] 2]
    set below [lindex [gross 0.1001 10e-12 50e-12] 2]
    list [expr {abs($above / 2.5 - 1) < 1e-3}] [expr {abs($below / 2.5 - 1) < 1e-3}]
} -result {1 1}
test gross-4 {twice the gate charge leaves the fast edge of gross-1} -body {
    lindex [gross 0.1 24e-12 50e-12] 2
} -result 9.5
test gross-5 {a switch already reversed at its opening returns half its gate charge} -body {
    lindex [gross -0.05 12e-12 50e-12] 2
} -result 6
test gross-6 {no displacement for a swing under zero} -body {
    lindex [gross 0.1 12e-12 50e-12 -0.2] 3
} -result 0

# worst, least and greatest picks, in both orders
test pick-1 {least, smallest last} -body {
    engine::least {tt 84.1 ss_hot 80.2 ff_cold 83.0 ss_cold 79.5}
} -result {ss_cold 79.5}
test pick-2 {least, smallest first} -body {
    engine::least {ss_cold 79.5 tt 84.1 ss_hot 80.2 ff_cold 83.0}
} -result {ss_cold 79.5}
test pick-3 {greatest, largest last} -body {
    engine::greatest {tt 1.2 ss_hot 0.4 ff_cold 2.9}
} -result {ff_cold 2.9}
test pick-4 {greatest, largest first} -body {
    engine::greatest {ff_cold 2.9 tt 1.2 ss_hot 0.4}
} -result {ff_cold 2.9}
test pick-5 {a non-number fails} -body {
    engine::least {tt 84.1 ss_hot nan?}
} -returnCodes error -result {corner ss_hot has 'nan?', not a number}
test pick-6 {nothing to pick fails} -body {
    engine::greatest {}
} -returnCodes error -result {no value to compare}

# score of an evaluation
proc evaluation {rows} {
    set result {}
    foreach {corner pce n1_reverse p1_reverse ron_n1 ron_p1} $rows {
        dict set result $corner [dict create pce_pct $pce n1_reverse_pct $n1_reverse \
            p1_reverse_pct $p1_reverse ron_n1_ohm $ron_n1 ron_p1_ohm $ron_p1]
    }
    return $result
}
set score_spec {reverse_target_pct 3.0 ron_limit_ohm {n1 3.0 p1 5.0}}

test score-1 {least PCE, worst corner last} -body {
    dict get [engine::score $score_spec [evaluation {tt 84 1 1 1 2 ss_hot 83 1 1 1 2 ff_cold 80 1 1 1 2}]] corner
} -result ff_cold
test score-2 {least PCE, worst corner first} -body {
    dict get [engine::score $score_spec [evaluation {ff_cold 80 1 1 1 2 tt 84 1 1 1 2 ss_hot 83 1 1 1 2}]] corner
} -result ff_cold
test score-3 {reverse charge of N1 just over 3% at the last corner} -body {
    dict get [engine::score $score_spec [evaluation {tt 84 1 1 1 2 ff_cold 80 3.01 1 1 2}]] violations
} -result {{n1 reverse charge 3.01% at ff_cold, over 3%}}
test score-4 {reverse charge of P1 just over 3% at the first corner} -body {
    dict get [engine::score $score_spec [evaluation {ss_cold 80 1 3.01 1 2 tt 84 1 1 1 2}]] violations
} -result {{p1 reverse charge 3.01% at ss_cold, over 3%}}
test score-5 {reverse charge at 3% is within the target} -body {
    dict get [engine::score $score_spec [evaluation {tt 84 3.0 3.0 1 2}]] violations
} -result {}
test score-6 {Ron of N1 just over its limit less 15%} -body {
    dict get [engine::score $score_spec [evaluation {tt 84 1 1 2.61 2 ss_hot 82 1 1 2.60 2}]] violations
} -result {{n1 Ron 2.610 ohm at tt, over 2.609 ohm}}
test score-7 {a violation lowers the objective under the least PCE} -body {
    set score [engine::score $score_spec [evaluation {tt 84 4.0 1 1 2}]]
    expr {[dict get $score objective] < [dict get $score pce_pct]}
} -result 1

# golden section on whole numbers
proc peak_at {where count} {
    return [expr {-abs($count - $where)}]
}
test golden-1 {peak inside} -body {
    engine::golden {peak_at 37} 1 400
} -result 37
test golden-2 {peak at the low end} -body {
    engine::golden {peak_at 1} 1 400
} -result 1
test golden-3 {peak at the high end} -body {
    engine::golden {peak_at 400} 1 400
} -result 400

# inputs of the sizing step
proc sizing {spec tables output} {
    file delete -force $output
    set status [catch {exec tclsh [file join $::root sizer make_sizing.tcl] $spec $tables $output 2>@1} message]
    regsub {\n?child process exited abnormally$} $message "" message
    return [list $status [file exists $output] $message]
}
set output [file join $root build tests engine avd.sizing]
file mkdir [file dirname $output]

test input-1 {a missing spec stops the tool} -body {
    sizing [case nothing.spec] [file join $root build tables] $output
} -match glob -result {1 0 {sizing failed: *nothing.spec*no such file*}}
test input-2 {a garbled spec stops the tool} -body {
    sizing [case spec_garbled.spec] [file join $root build tables] $output
} -match glob -result {1 0 {sizing failed: *spec_garbled.spec: not a Tcl dict}}
test input-3 {a spec without the delays stops the tool} -body {
    sizing [case spec_no_delay.spec] [file join $root build tables] $output
} -match glob -result {1 0 {sizing failed: *spec_no_delay.spec: no delay_off_ns}}
test input-4 {a spec with a trip point that is not a number stops the tool} -body {
    sizing [case spec_bad_trip.spec] [file join $root build tables] $output
} -match glob -result {1 0 {sizing failed: *spec_bad_trip.spec: trip_off_v p1 must be a number of 0 or more, not '0.26V'}}
test input-5 {an unknown kit stops the tool} -body {
    sizing [case spec_nokit.spec] [file join $root build tables] $output
} -match glob -result {1 0 {sizing failed: unknown kit 'nokit': the only known kit is sky130}}
test input-6 {a table missing for a corner stops the tool} -body {
    sizing [case spec_good.spec] [case tables_one_corner] $output
} -match glob -result {1 0 {sizing failed: no table for * at ss, 100 C*}}

# spec against the copied limits
proc differing_corners {spec limits} {
    set differ {}
    set conditions [spec::limits_conditions $limits]
    dict for {name corner} $conditions {
        if {![dict exists $spec corners $name]
            || [dict get $spec corners $name process] ne [dict get $corner process]
            || [dict get $spec corners $name temp] != [dict get $corner temp]} {
            lappend differ $name
        }
    }
    dict for {name corner} [dict get $spec corners] {
        if {![dict exists $conditions $name]} {
            lappend differ $name
        }
    }
    return $differ
}
test limits-1 {the spec's corners are those of the limits, process and temperature} -body {
    differing_corners [spec::read [file join $root spec avd.spec]] [file join $root signoff avd.limits.toml]
} -result {}
test limits-2 {a corner of another temperature is found} -body {
    differing_corners [spec::read [file join $root spec avd.spec]] [case limits_cold_temp.toml]
} -result ss_cold

cleanupTests

# imbalances of one cycle and their Jacobian, for the load testbenches
proc cycle_setup {ron_n1 ron_p1 r_load {current 0.0}} {
    global vp omega
    set switches [dict create \
        n1 [dict create trip_on 0.0 trip_off 0.0 delay_on 0.0 delay_off 0.0] \
        p1 [dict create trip_on 0.0 trip_off 0.0 delay_on 0.0 delay_off 0.0]]
    set circuit [dict create vp $vp omega $omega c_in 100e-9 r_load $r_load]
    set model [list fixed_model $ron_n1 $ron_p1 $current]
    set state [engine::steady $circuit $switches $model]
    return [list $circuit $switches $model [dict get $state v_cin] [dict get $state vout]]
}

# With no offset or delay a switch's charge goes as dV^1.5, so dQ/dV is
# g = 1.5 Q / dV. A higher V_CIN gives P1 more charge and N1 less, also
# through the charge that P1 takes from C_IN first:
# d(C_IN)/dV_CIN = -(g_N1 (1 - g_P1 / C_IN) + g_P1) / Q_load, in percent.
proc cycle_hand {ron_n1 ron_p1 vout r_load {factor 1.0}} {
    global frequency
    set q [expr {$vout / $r_load / $frequency}]
    set g_n1 [expr {$factor * 1.5 * $q / [dict get [closed_form $q $ron_n1] dv]}]
    set g_p1 [expr {$factor * 1.5 * $q / [dict get [closed_form $q $ron_p1] dv]}]
    return [expr {-100.0 * ($g_n1 * (1.0 - $g_p1 / 100e-9) + $g_p1) / $q}]
}

test cycle-1 {the engine's own steady state leaves no imbalance} -body {
    lassign [cycle_setup 1.0 2.0 500 1e-4] circuit switches model v_cin vout
    lmap value [engine::cycle_imbalance $circuit $switches $model $v_cin $vout] {expr {abs($value) < 1e-3}}
} -result {1 1}
test cycle-2 {a higher V_CIN drains C_IN and fills C_L, a higher VOUT the reverse} -body {
    lassign [cycle_setup 1.0 2.0 500] circuit switches model v_cin vout
    set jacobian [engine::jacobian $circuit $switches $model $v_cin $vout]
    list [expr {[lindex $jacobian 0 0] < 0}] [expr {[lindex $jacobian 1 0] > 0}] \
        [expr {[lindex $jacobian 0 1] > 0}] [expr {[lindex $jacobian 1 1] < 0}]
} -result {1 1 1 1}
test cycle-3 {the diagonal of C_IN equals the closed form within 10%} -body {
    lassign [cycle_setup 1.0 2.0 500] circuit switches model v_cin vout
    within [lindex [engine::jacobian $circuit $switches $model $v_cin $vout] 0 0] \
        [cycle_hand 1.0 2.0 $vout 500] 0.10
} -result 1
test cycle-4 {twice the charge sensitivity leaves the closed form} -body {
    lassign [cycle_setup 1.0 2.0 500] circuit switches model v_cin vout
    within [lindex [engine::jacobian $circuit $switches $model $v_cin $vout] 0 0] \
        [cycle_hand 1.0 2.0 $vout 500 2.0] 0.10
} -result 0
test cycle-5 {the VDDA and VDRV current drains C_L at a state balanced without it} -body {
    lassign [cycle_setup 1.0 2.0 500] circuit switches model v_cin vout
    set drained [engine::cycle_imbalance $circuit $switches [list fixed_model 1.0 2.0 0.65e-3] $v_cin $vout]
    expr {[lindex $drained 1] < -5.0}
} -result 1
