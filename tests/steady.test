package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench steady.tcl]

# the bench's caps and tolerance
set corner_calls 6
set sample_calls 4
set perturbation 0.004
set tolerance 0.25

set vp 2.0
set period [expr {1.0 / 13.56e6}]
set omega [expr {2.0 * acos(-1.0) * 13.56e6}]

# charge per cycle and per excess to the power 1.5 of a switch of resistance
# ron, from the closed form dV = (0.75 Q Ron w sqrt(Vp / 2))^(2/3)
proc closed_form_gain {ron} {
    global vp omega
    return [expr {1.0 / (0.75 * $ron * $omega * sqrt($vp / 2.0))}]
}

# One cycle of a doubler from the state {V_CIN VOUT}. P1 passes charge near
# the peak of VIN, then N1 near its trough with C_IN lowered by P1's charge,
# and the load draws from VOUT as P1 left it. Each switch passes
# gain * excess^exponent forward and gives back a share of it. The residuals
# are the net gains of C_IN and C_L in percent of the reference charge, or of
# the load charge where the model has none.
proc doubler {model state} {
    global vp period
    set model [dict merge {control_a 0.0 n1_reverse 0.0 p1_reverse 0.0} $model]
    dict with model {}
    lassign $state v_cin vout

    set p1_forward [power $p1 [expr {$vp + $v_cin - $vout}] $exponent]
    set p1_net [expr {(1.0 - $p1_reverse) * $p1_forward}]
    set n1_forward [power $n1 [expr {$vp - ($v_cin - $p1_net / $c_in)}] $exponent]
    set n1_net [expr {(1.0 - $n1_reverse) * $n1_forward}]
    set load [expr {($vout + $p1_net / $c_load) * $period / $r_load}]
    set control [expr {$control_a * $period}]

    set cin [expr {$n1_net - $p1_net}]
    set cl [expr {$p1_net - $load - $control}]
    set scale [expr {[dict exists $model reference] ? $reference : $load}]
    return [dict create residual [list [expr {100.0 * $cin / $scale}] [expr {100.0 * $cl / $scale}]] \
        n1_forward $n1_forward p1_forward $p1_forward load $load]
}

proc power {gain excess exponent} {
    set sign [expr {$excess < 0 ? -1.0 : 1.0}]
    return [expr {$sign * $gain * abs($excess) ** $exponent}]
}

# Steady state of the model by bisection on VOUT: each switch passes the
# load and control charge net, so its excess follows from that charge.
proc hand_state {model} {
    global vp period
    set model [dict merge {control_a 0.0 n1_reverse 0.0 p1_reverse 0.0} $model]
    dict with model {}
    set low $vp
    set high [expr {2.0 * $vp}]
    for {set round 0} {$round < 80} {incr round} {
        set vout [expr {0.5 * ($low + $high)}]
        set charge [expr {($vout * $period / $r_load + $control_a * $period) / (1.0 - $period / $r_load / $c_load)}]
        set excess_p1 [expr {($charge / (1.0 - $p1_reverse) / $p1) ** (1.0 / $exponent)}]
        set excess_n1 [expr {($charge / (1.0 - $n1_reverse) / $n1) ** (1.0 / $exponent)}]
        if {2.0 * $vp - $vout - $excess_p1 - $excess_n1 + $charge / $c_in > 0} {
            set low $vout
        } else {
            set high $vout
        }
    }
    return [list [expr {$vout - $vp + $excess_p1}] $vout]
}

# Jacobian of the model by central differences
proc model_jacobian {model state} {
    set step 0.001
    set columns {}
    foreach index {0 1} {
        set up $state
        set down $state
        lset up $index [expr {[lindex $state $index] + $step}]
        lset down $index [expr {[lindex $state $index] - $step}]
        lappend columns [lmap high [dict get [doubler $model $up] residual] low [dict get [doubler $model $down] residual] {
            expr {($high - $low) / (2.0 * $step)}
        }]
    }
    return [list [list [lindex $columns 0 0] [lindex $columns 1 0]] [list [lindex $columns 0 1] [lindex $columns 1 1]]]
}

proc largest {values} {
    return [tcl::mathfunc::max {*}[lmap value $values {expr {abs($value)}}]]
}

proc near {values targets limit} {
    if {[llength $values] != [llength $targets]} {
        return $values
    }
    foreach value $values target $targets {
        if {abs($value - $target) > $limit} {
            return $values
        }
    }
    return ok
}

proc matrix_times {matrix vector} {
    return [lmap row $matrix {
        set sum 0.0
        foreach value $row component $vector {
            set sum [expr {$sum + $value * $component}]
        }
        set sum
    }]
}

# 60 mV off along the transfer mode: 6 nC moved from C_IN to C_L
proc transfer_start {state} {
    lassign $state v_cin vout
    return [list [expr {$v_cin - 0.06}] [expr {$vout + 0.006}]]
}

# Linear pair: two switch conductances in C/V per cycle and 500 ohm, in
# percent of a fixed 0.5 nC.
set linear [dict create exponent 1.0 n1 4e-9 p1 2e-9 c_in 100e-9 c_load 1e-6 r_load 500.0 reference 0.5e-9]

# Nonlinear doubler at the tt resistances of the sizing, 1.0 and 2.9 ohm.
# Its steady state lies near V_CIN = 1.90 V, VOUT = 3.68 V.
set doubler [dict create exponent 1.5 n1 [closed_form_gain 1.0] p1 [closed_form_gain 2.9] c_in 100e-9 c_load 1e-6 r_load 500.0]

# linear pair
test steady-1 {a linear pair is solved from a Jacobian twice too large} -body {
    set goal [hand_state $linear]
    set jacobian [lmap row [model_jacobian $linear $goal] {lmap value $row {expr {2.0 * $value}}}]
    set solution [steady::solve [list doubler $linear] [transfer_start $goal] $jacobian $sample_calls $tolerance]
    list [dict get $solution converged] [expr {[largest [dict get $solution residual]] <= $tolerance}] \
        [near [dict get $solution state] $goal 0.001]
} -result {1 1 ok}

test steady-2 {a linear pair is solved with the perturbed pair in place of a Jacobian} -body {
    set goal [hand_state $linear]
    set solution [steady::solve [list doubler $linear] [transfer_start $goal] {{0 0} {0 0}} \
        $corner_calls $tolerance $perturbation]
    list [dict get $solution converged] [expr {[dict get $solution calls] <= $corner_calls}] \
        [near [dict get $solution state] $goal 0.001]
} -result {1 1 ok}

test steady-3 {a start within tolerance costs one call} -body {
    set solution [steady::solve [list doubler $linear] [hand_state $linear] {{1 0} {0 1}} $sample_calls $tolerance]
    list [dict get $solution calls] [dict get $solution rounds] [dict get $solution converged]
} -result {1 1 1}

# R3: 60 mV off along the transfer mode
test steady-4 {the doubler 60 mV off along the transfer mode fails balance before the rounds} -body {
    set start [transfer_start [hand_state $doubler]]
    expr {[largest [dict get [doubler $doubler $start] residual]] > 1.0}
} -result 1

test steady-5 {the doubler 60 mV off along the transfer mode balances within 6 calls} -body {
    set start [transfer_start [hand_state $doubler]]
    set solution [steady::solve [list doubler $doubler] $start {{0 0} {0 0}} $corner_calls $tolerance $perturbation]
    list [expr {[dict get $solution calls] <= 6}] [expr {[largest [dict get $solution residual]] < 1.0}]
} -result {1 1}

# R14: VDDA and VDRV draw 0.65 mA from C_L, 8.8% of the load charge. In
# this model VOUT comes out 17 mV lower with it counted.
set drawn [dict replace $doubler control_a 0.65e-3]

test steady-6 {counting the VDDA and VDRV charge puts VOUT lower} -body {
    set start [hand_state $doubler]
    set without [steady::solve [list doubler $doubler] $start {{0 0} {0 0}} $corner_calls $tolerance $perturbation]
    set with [steady::solve [list doubler $drawn] $start {{0 0} {0 0}} $corner_calls $tolerance $perturbation]
    list [dict get $with converged] \
        [expr {[lindex [dict get $with state] 1] < [lindex [dict get $without state] 1]}]
} -result {1 1}

test steady-7 {the state that leaves the VDDA and VDRV charge out drains C_L by about 0.65 mA} -body {
    set start [hand_state $doubler]
    set without [steady::solve [list doubler $doubler] $start {{0 0} {0 0}} $corner_calls $tolerance $perturbation]
    set cycle [doubler $drawn [dict get $without state]]
    set drain [expr {-[lindex [dict get $cycle residual] 1] / 100.0 * [dict get $cycle load] / $period}]
    list [expr {[lindex [dict get $cycle residual] 1] < -1.0}] [expr {abs($drain - 0.65e-3) < 0.05e-3}]
} -result {1 1}

# R16: reverse shares of 5% on N1 and 0.5% on P1
set reversing [dict replace $doubler n1_reverse 0.05 p1_reverse 0.005]

test steady-8 {net charges balance a doubler with unequal reverse charges} -body {
    set start [transfer_start [hand_state $reversing]]
    set solution [steady::solve [list doubler $reversing] $start {{0 0} {0 0}} $corner_calls $tolerance $perturbation]
    list [dict get $solution converged] [near [dict get $solution state] [hand_state $reversing] 0.001]
} -result {1 ok}

# At the balanced state the forward charges differ by about 1/0.95 - 1/0.995,
# 4.8% of the load charge.
test steady-9 {forward charges alone leave an imbalance at the state that balances net charges} -body {
    set start [transfer_start [hand_state $reversing]]
    set solution [steady::solve [list doubler $reversing] $start {{0 0} {0 0}} $corner_calls $tolerance $perturbation]
    set cycle [doubler $reversing [dict get $solution state]]
    set forward [expr {100.0 * ([dict get $cycle n1_forward] - [dict get $cycle p1_forward]) / [dict get $cycle load]}]
    expr {$forward > 1.0}
} -result 1

# failing inputs
test steady-10 {an empty start fails} -body {
    steady::solve [list doubler $linear] {} {} $sample_calls $tolerance
} -returnCodes error -errorCode {STEADY INPUT} -result {no start state}

test steady-11 {a start that holds a word fails} -body {
    steady::solve [list doubler $linear] {1.8 high} {{1 0} {0 1}} $sample_calls $tolerance
} -returnCodes error -errorCode {STEADY INPUT} -match glob -result {*holds 'high', not a number}

test steady-12 {a Jacobian of one row fails} -body {
    steady::solve [list doubler $linear] {1.8 3.6} {{1 0}} $sample_calls $tolerance
} -returnCodes error -errorCode {STEADY INPUT} -result {the Jacobian has 1 rows, not 2}

test steady-13 {a Jacobian with a short row fails} -body {
    steady::solve [list doubler $linear] {1.8 3.6} {{1 0} {1}} $sample_calls $tolerance
} -returnCodes error -errorCode {STEADY INPUT} -match glob -result {*of 1 values, not 2}

test steady-14 {a cap of two calls fails when the perturbed pair needs three} -body {
    steady::solve [list doubler $linear] {1.8 3.6} {{1 0} {0 1}} 2 $tolerance $perturbation
} -returnCodes error -errorCode {STEADY INPUT} -match glob -result {*3 calls or more, not '2'}

test steady-15 {a map that returns no residual fails} -body {
    steady::solve {apply {{state} {dict create state $state}}} {1.8 3.6} {{1 0} {0 1}} $sample_calls $tolerance
} -returnCodes error -errorCode {STEADY MAP} -result {call 1: the map returned no residual of 2 values}

test steady-16 {a map that returns a word in its residual fails} -body {
    steady::solve {apply {{state} {dict create residual {0.1 none}}}} {1.8 3.6} {{1 0} {0 1}} $sample_calls $tolerance
} -returnCodes error -errorCode {STEADY MAP} -result {call 1: the map returned 'none', not a number}

test steady-17 {a singular Jacobian fails} -body {
    steady::solve [list doubler $linear] {1.8 3.6} {{1.0 2.0} {2.0 4.0}} $sample_calls $tolerance
} -returnCodes error -errorCode {STEADY SINGULAR} -match glob -result {the Jacobian * is singular}

# The map runs every cycle from the same VOUT, as a bench whose injection
# into C_L does not work would.
test steady-18 {perturbed states that do not span the space fail} -body {
    steady::solve {apply {{state} {
        set state [list [lindex $state 0] 3.6]
        dict create state $state residual [dict get [doubler $::linear $state] residual]
    }}} {1.8 3.6} {{0 0} {0 0}} $corner_calls $tolerance $perturbation
} -returnCodes error -errorCode {STEADY SINGULAR} -match glob -result {the perturbed states * do not span the space}

test steady-19 {parallel steps give no plane} -body {
    steady::plane {{0.004 0.002} {0.002 0.001}} {{1 2} {3 4}}
} -result {}

test steady-20 {the plane through two pairs maps each step to its change} -body {
    set jacobian [steady::plane {{0.004 0} {0.001 0.003}} {{-8 6} {1 -9}}]
    list [near [matrix_times $jacobian {0.004 0}] {-8 6} 1e-9] [near [matrix_times $jacobian {0.001 0.003}] {1 -9} 1e-9]
} -result {ok ok}

# Broyden's rule and the Newton step
set start_jacobian {{-2600.0 1400.0} {1500.0 -1500.0}}
set first {0.01 -0.004}
set first_change {-30.0 20.0}
set second {0.002 0.006}
set second_change {4.0 -7.0}

test steady-21 {after the first step and then the second, J times each latest step is its change} -body {
    set once [steady::broyden $start_jacobian $first $first_change]
    set twice [steady::broyden $once $second $second_change]
    list [near [matrix_times $once $first] $first_change 1e-9] [near [matrix_times $twice $second] $second_change 1e-9]
} -result {ok ok}

test steady-22 {after the second step and then the first, J times each latest step is its change} -body {
    set once [steady::broyden $start_jacobian $second $second_change]
    set twice [steady::broyden $once $first $first_change]
    list [near [matrix_times $once $second] $second_change 1e-9] [near [matrix_times $twice $first] $first_change 1e-9]
} -result {ok ok}

test steady-23 {a zero step leaves the Jacobian as it was} -body {
    steady::broyden $start_jacobian {0.0 0.0} {5.0 -5.0}
} -result $start_jacobian

test steady-24 {a long Newton step is cut to the step limit along its own direction} -body {
    # the full step would be {-0.5 +0.2}
    set target [steady::newton {{1 0} {0 1}} {1.8 3.6} {0.5 -0.2}]
    set step [lmap now $target before {1.8 3.6} {expr {$now - $before}}]
    list [near [list [largest $step]] [list $steady::step_limit_v] 1e-12] \
        [near [list [expr {[lindex $step 1] / [lindex $step 0]}]] {-0.4} 1e-12]
} -result {ok ok}

test steady-25 {a short Newton step is taken whole} -body {
    near [steady::newton {{2 0} {0 4}} {1.8 3.6} {0.02 -0.04}] {1.79 3.61} 1e-12
} -result ok

test steady-26 {elimination swaps rows past a zero pivot} -body {
    near [linear::solve {{0.0 2.0 1.0} {1.0 1.0 0.0} {2.0 0.0 3.0}} {7.0 3.0 11.0}] {1 2 3} 1e-12
} -result ok

# A start file may hold a Jacobian in whole numbers, which the checks accept.
# It must then give the same rounds as in decimals.
test steady-27 {a Jacobian in whole numbers solves the linear pair as in decimals} -body {
    set start [transfer_start [hand_state $linear]]
    lmap jacobian {{{-2368 768} {800 -859}} {{-2368.0 768.0} {800.0 -859.0}}} {
        dict get [steady::solve [list doubler $linear] $start $jacobian $sample_calls $tolerance] converged
    }
} -result {1 1}

cleanupTests
