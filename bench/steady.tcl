# Periodic steady state by Newton rounds with a Broyden-updated Jacobian
#
# A state is a list of voltages at the start of a cycle, and the map runs one
# cycle from it and returns the imbalances of that cycle in percent of the
# load charge. Each round costs one call of the map, so a round is one
# simulated cycle. The Jacobian comes from outside (the sizing tool's model or
# an earlier solution) and is corrected after every round by Broyden's rule.

package require Tcl 8.6

source [file join [file dirname [file dirname [file normalize [info script]]]] sizer linear.tcl]

namespace eval steady {
    # largest change of any voltage in one round
    variable step_limit_v 0.1
}

proc steady::fail {category message} {
    return -code error -errorcode [list STEADY $category] $message
}

proc steady::is_number {value} {
    return [expr {[string is double -strict $value] && $value > -Inf && $value < Inf}]
}

proc steady::largest {values} {
    set result 0.0
    foreach value $values {
        set result [expr {max($result, abs($value))}]
    }
    return $result
}

# Broyden's rule: the Jacobian J moves by the least change that makes
# J step = change of the residuals
proc steady::broyden {matrix step change} {
    set norm 0.0
    foreach value $step {
        set norm [expr {$norm + $value * $value}]
    }
    if {$norm == 0} {
        return $matrix
    }
    set result {}
    foreach row $matrix delta $change {
        set predicted 0.0
        foreach value $row component $step {
            set predicted [expr {$predicted + $value * $component}]
        }
        set miss [expr {$delta - $predicted}]
        lappend result [lmap value $row component $step {expr {$value + $miss * $component / $norm}}]
    }
    return $result
}

proc steady::check_matrix {matrix size what} {
    if {[llength $matrix] != $size} {
        fail INPUT "$what has [llength $matrix] rows, not $size"
    }
    foreach row $matrix {
        if {[llength $row] != $size} {
            fail INPUT "$what has a row {$row} of [llength $row] values, not $size"
        }
        foreach value $row {
            if {![is_number $value]} {
                fail INPUT "$what holds '$value', not a number"
            }
        }
    }
}

# Finds the periodic state from start within a cap of calls of the map, and
# stops at the first call whose residuals are all within tolerance
# (percent). The map is a command prefix called with a target state; it runs
# one cycle from there and returns a dict with the key residual (one value a
# coordinate) and, where it could not reach the target exactly, the key
# state with the state that it ran from. With a perturbation (volts), the
# first round also maps one perturbed state per coordinate, and the Jacobian
# is the plane through those points; without one, the given Jacobian is
# used. Later rounds correct it by Broyden's rule, but only after a step of
# at least min_step volts, because a shorter step is lost in the noise of the
# map. The result is a dict: state and residual of the last call, next (the
# Newton step from there, where the caller goes on), converged (0 or 1),
# calls, rounds, jacobian (as last updated) and history (state and residual
# of every call). A call that fails the map fails the search.
proc steady::solve {map start jacobian calls tolerance {perturbation ""} {min_step 0.002}} {
    set size [llength $start]
    if {$size == 0} {
        fail INPUT "no start state"
    }
    foreach value $start {
        if {![is_number $value]} {
            fail INPUT "start state {$start} holds '$value', not a number"
        }
    }
    check_matrix $jacobian $size "the Jacobian"
    set least [expr {$perturbation eq "" ? 1 : $size + 1}]
    if {![string is entier -strict $calls] || $calls < $least} {
        fail INPUT "the cap must be a whole number of $least calls or more, not '$calls'"
    }
    if {![is_number $tolerance] || $tolerance <= 0} {
        fail INPUT "tolerance must be a positive number, not '$tolerance'"
    }
    if {$perturbation ne "" && (![is_number $perturbation] || $perturbation == 0)} {
        fail INPUT "the perturbation must be a number other than 0, not '$perturbation'"
    }

    set history {}
    set rounds 1
    lassign [call $map $start $size history] state residual
    if {$perturbation ne "" && [largest $residual] > $tolerance} {
        set base_state $state
        set base_residual $residual
        set steps {}
        set changes {}
        for {set index 0} {$index < $size} {incr index} {
            set target $base_state
            lset target $index [expr {[lindex $base_state $index] + $perturbation}]
            lassign [call $map $target $size history] state residual
            lappend steps [lmap now $state before $base_state {expr {$now - $before}}]
            lappend changes [lmap now $residual before $base_residual {expr {$now - $before}}]
        }
        set jacobian [plane $steps $changes]
        if {$jacobian eq ""} {
            fail SINGULAR "the perturbed states {$steps} do not span the space"
        }
    }

    while {[largest $residual] > $tolerance && [llength $history] < $calls} {
        incr rounds
        set target [newton $jacobian $state $residual]
        set last_state $state
        set last_residual $residual
        lassign [call $map $target $size history] state residual
        set step [lmap now $state before $last_state {expr {$now - $before}}]
        if {[largest $step] >= $min_step} {
            set change [lmap now $residual before $last_residual {expr {$now - $before}}]
            set jacobian [broyden $jacobian $step $change]
        }
    }
    # a start already within tolerance may come with no usable Jacobian
    set converged [expr {[largest $residual] <= $tolerance}]
    if {[catch {newton $jacobian $state $residual} next options]} {
        if {!$converged} {
            return -options $options $next
        }
        set next $state
    }
    return [dict create \
        state $state \
        residual $residual \
        next $next \
        converged $converged \
        calls [llength $history] \
        rounds $rounds \
        jacobian $jacobian \
        history $history]
}

# the Newton step from a state, no coordinate moving by more than the limit
proc steady::newton {jacobian state residual} {
    variable step_limit_v
    set delta [linear::solve $jacobian $residual]
    if {$delta eq ""} {
        fail SINGULAR "the Jacobian {$jacobian} is singular"
    }
    set scale 1.0
    foreach value $delta {
        if {abs($value) > $step_limit_v} {
            set scale [expr {min($scale, $step_limit_v / abs($value))}]
        }
    }
    return [lmap value $state change $delta {expr {$value - $scale * $change}}]
}

# The Jacobian J with J step = change for every pair, from as many pairs as
# coordinates; empty when the steps do not span the space. Row r of J solves
# S^T row = the r-th component of the changes, with S the steps as columns.
proc steady::plane {steps changes} {
    set size [llength $steps]
    set transposed $steps
    set jacobian {}
    for {set row 0} {$row < $size} {incr row} {
        set line [linear::solve $transposed [lmap change $changes {lindex $change $row}]]
        if {$line eq ""} {
            return {}
        }
        lappend jacobian $line
    }
    return $jacobian
}

# one call of the map, with its result checked and added to the history;
# returns the state that the cycle ran from and its residual
proc steady::call {map target size history_name} {
    upvar 1 $history_name history
    set number [expr {[llength $history] + 1}]
    set record [{*}$map $target]
    if {[catch {dict exists $record residual} present] || !$present || [llength [dict get $record residual]] != $size} {
        fail MAP "call $number: the map returned no residual of $size values"
    }
    set state $target
    if {[dict exists $record state]} {
        set state [dict get $record state]
    }
    if {[llength $state] != $size} {
        fail MAP "call $number: the map returned the state {$state}, not one of $size values"
    }
    foreach value [concat [dict get $record residual] $state] {
        if {![is_number $value]} {
            fail MAP "call $number: the map returned '$value', not a number"
        }
    }
    lappend history [dict create state $state residual [dict get $record residual]]
    return [list $state [dict get $record residual]]
}
