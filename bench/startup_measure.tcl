# Figures of the start-up and link-loss testbenches from a waveform of VOUT and SU

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval startmeasure {
    # columns that bench/startup.tcl writes, by the name ngspice gives them
    variable columns {time time v(vout) vout v(xavd.su) su}

    # SU is read as a logic level against VDDA (strapped to VOUT), with a
    # band between the two levels so that a slow edge counts once. Below
    # 1.2 V of VDDA no comparator or driver can switch, and the detector's
    # outputs are not yet defined, so an edge there is no hand-over.
    variable low_share 0.3
    variable high_share 0.7
    variable least_vdda_v 1.2

    # settling over the last 2 us, by cycle means (0.1% or 1 mV)
    variable settle_window_s 2e-6
    variable settle_share 1e-3
    variable settle_floor_v 1e-3
}

proc startmeasure::fail {category message} {
    return -code error -errorcode [list STARTUP $category] $message
}

proc startmeasure::read_waveform {path} {
    variable columns
    return [wrdata::read $path $columns STARTUP]
}

# time-weighted mean of a column between two times (trapezoids, with the
# ends interpolated)
proc startmeasure::mean {data name from to} {
    set times [dict get $data time]
    set values [dict get $data $name]
    if {$to <= $from} {
        fail RANGE "empty span from $from to $to"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        fail RANGE "the span from $from to $to s lies outside the waveform ([lindex $times 0] to [lindex $times end] s)"
    }
    set area 0.0
    set previous_time ""
    foreach time $times value $values {
        if {$previous_time ne ""} {
            set start [expr {max($previous_time, $from)}]
            set end [expr {min($time, $to)}]
            if {$end > $start} {
                set slope [expr {($value - $previous_value) / ($time - $previous_time)}]
                set first [expr {$previous_value + $slope * ($start - $previous_time)}]
                set second [expr {$previous_value + $slope * ($end - $previous_time)}]
                set area [expr {$area + 0.5 * ($first + $second) * ($end - $start)}]
            }
            if {$time >= $to} {
                break
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return [expr {$area / ($to - $from)}]
}

# means of VOUT over whole input cycles, each ending at end, end - period, ...
# back to from
proc startmeasure::cycle_means {data period from end} {
    set means {}
    for {set stop $end} {$stop - $period >= $from - 1e-15} {set stop [expr {$stop - $period}]} {
        set means [linsert $means 0 [mean $data vout [expr {$stop - $period}] $stop]]
    }
    return $means
}

# Edges of SU: SU passes from above the high share of VDDA to below the low
# share (fall) or back (rise), with VDDA at least least_vdda_v where it
# ends. Each is {time vdda direction}, where time is the crossing of half of
# VDDA. Falls are the hand-overs.
proc startmeasure::edges {data} {
    variable low_share
    variable high_share
    variable least_vdda_v
    set edges {}
    set state unknown
    set half ""
    foreach time [dict get $data time] vout [dict get $data vout] su [dict get $data su] {
        if {$state ne "unknown" && $half eq ""
                && (($state eq "high" && $su < 0.5 * $vout) || ($state eq "low" && $su > 0.5 * $vout))} {
            set half [list $time $vout]
        }
        set next $state
        if {$su >= $high_share * $vout && $vout > 0} {
            set next high
        } elseif {$su <= $low_share * $vout} {
            set next low
        }
        if {$next ne $state} {
            if {$state ne "unknown" && $vout >= $least_vdda_v} {
                if {$half eq ""} {
                    set half [list $time $vout]
                }
                lappend edges [concat $half [expr {$next eq "low" ? "fall" : "rise"}]]
            }
            set state $next
            set half ""
        }
    }
    return $edges
}

proc startmeasure::handovers {data} {
    set falls {}
    foreach edge [edges $data] {
        if {[lindex $edge 2] eq "fall"} {
            lappend falls [lrange $edge 0 1]
        }
    }
    return $falls
}

# the last time at which VOUT is under level, interpolated; 0 if never
proc startmeasure::last_below {data level} {
    set times [dict get $data time]
    set values [dict get $data vout]
    for {set index [expr {[llength $times] - 1}]} {$index >= 0} {incr index -1} {
        if {[lindex $values $index] < $level} {
            if {$index == [llength $times] - 1} {
                return [lindex $times end]
            }
            set t0 [lindex $times $index]
            set t1 [lindex $times $index+1]
            set v0 [lindex $values $index]
            set v1 [lindex $values $index+1]
            return [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
    }
    return 0.0
}

# Whether VOUT has settled at the end of the waveform: a straight line fitted
# to the cycle means over the last settle window moves from the first cycle
# to the last by at most the larger of the share and the floor, and SU has
# no edge in that window. The cycle means of an active doubler on 10 nF
# scatter by a few millivolts from cycle to cycle, which is more than 0.1%
# at 500 ohm, so their spread would keep every working start running to the
# end; spread_v is returned as well. A doubler that falls back and hands
# over again every microsecond or two can give a flat line by chance, and
# its SU edges keep it from counting as settled.
proc startmeasure::settled {data period} {
    variable settle_window_s
    variable settle_share
    variable settle_floor_v
    set end [lindex [dict get $data time] end]
    set from [expr {$end - $settle_window_s}]
    set means [cycle_means $data $period $from $end]
    set count [llength $means]
    if {$count < 3} {
        fail RANGE "fewer than three cycles in the last [expr {$settle_window_s * 1e6}] us"
    }
    set sorted [lsort -real $means]
    set spread [expr {[lindex $sorted end] - [lindex $sorted 0]}]

    # least-squares slope against the cycle index
    set centre [expr {($count - 1) / 2.0}]
    set average [expr {[tcl::mathop::+ {*}$means] / $count}]
    set products 0.0
    set squares 0.0
    set index 0
    foreach value $means {
        set products [expr {$products + ($index - $centre) * ($value - $average)}]
        set squares [expr {$squares + ($index - $centre) ** 2}]
        incr index
    }
    set move [expr {abs($products / $squares) * ($count - 1)}]

    set quiet 1
    foreach edge [edges $data] {
        if {[lindex $edge 0] >= $from} {
            set quiet 0
        }
    }

    set final [mean $data vout $from $end]
    set tolerance [expr {max($settle_share * abs($final), $settle_floor_v)}]
    return [dict create settled [expr {$move <= $tolerance && $quiet}] move_v $move spread_v $spread \
        tolerance_v $tolerance quiet $quiet]
}

# Figures of a start: final_v, settled, handovers, and with at least one
# hand-over t90_us, vout_before_v, von_v and lift_v (lift_v is 0 without one).
# t90_us counts from origin, the start of the waveform unless given.
proc startmeasure::figures {data period {origin ""}} {
    variable settle_window_s
    set end [lindex [dict get $data time] end]
    set begin [lindex [dict get $data time] 0]
    if {$origin eq ""} {
        set origin $begin
    }
    if {$end - $begin < $settle_window_s + $period} {
        fail RANGE "the waveform spans [expr {($end - $begin) * 1e6}] us, too short to judge"
    }
    set final [mean $data vout [expr {$end - $settle_window_s}] $end]
    set settle [settled $data $period]
    set edges [handovers $data]
    set figures [dict create final_v $final settled [dict get $settle settled] \
        move_v [dict get $settle move_v] spread_v [dict get $settle spread_v] \
        tolerance_v [dict get $settle tolerance_v] quiet [dict get $settle quiet] \
        handovers [llength $edges] lift_v 0.0]
    if {[llength $edges] > 0} {
        lassign [lindex $edges 0] time vdda
        set from [expr {max($begin, $time - $period)}]
        set before [expr {$time > $from ? [mean $data vout $from $time] : $vdda}]
        dict set figures vout_before_v $before
        dict set figures von_v $vdda
        dict set figures lift_v [expr {$final - $before}]
        dict set figures t90_us [expr {1e6 * (max($origin, [last_below $data [expr {0.9 * $final}]]) - $origin)}]
    }
    return $figures
}
