# Figures of the load testbenches from the waveforms that ngspice writes
#
# Sign conventions of the meters in bench/load.sp: vd_pin is the current into
# the VD pin of the doubler, vout_pin the current out of its VOUT pin, vdda and
# vdrv the currents into those pins, load the current of R_L, and source the
# current of the tank source as ngspice gives it (into its positive node).
# P1 carries the VOUT pin current and N1 the VOUT pin current less the VD pin
# current, each positive in its forward direction.

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] wrdata.tcl]

namespace eval loadmeasure {
    # vector names of ngspice and our names for them
    variable columns {
        time time
        v(vin) vin
        v(vd) vd
        v(vout) vout
        v(xavd.gn) gn
        v(xavd.gp) gp
        v(xavd.vnw) vnw
        i(vmvd) vd_pin
        i(vmvout) vout_pin
        i(vmvdda) vdda
        i(vmvdrv) vdrv
        i(vmload) load
        i(vin) source
    }

    # A reverse window runs from the start of the closing gate edge to this
    # long after the end of the opening edge.
    variable window_tail_s 1e-9

    # gate edges start and end at these shares of VDRV
    variable edge_low 0.1
    variable edge_high 0.9

}

proc loadmeasure::fail {category message} {
    return -code error -errorcode [list LOADMEASURE $category] $message
}

# The file of wrdata with wr_singlescale and wr_vecnames: a dict of our names
# to lists of values, with the key time.
proc loadmeasure::read_waveform {path} {
    variable columns
    return [wrdata::read $path $columns LOADMEASURE]
}

# value of a vector at time, by linear interpolation
proc loadmeasure::value_at {data name time} {
    set times [dict get $data time]
    set values [dict get $data $name]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        fail RANGE "time $time lies outside the waveform"
    }
    set index [bisect $times $time]
    if {$index >= [llength $times] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# index of the last time at or before time
proc loadmeasure::bisect {times time} {
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    if {[lindex $times $high] <= $time} {
        return $high
    }
    return $low
}

# Trapezoidal integral from from to to of a vector, or of the command prefix
# applied to the values of the vectors it names. part may be all, positive or
# negative; a part is integrated with the zero crossings found by linear
# interpolation.
proc loadmeasure::integrate {data names from to {combine {}} {part all}} {
    set times [dict get $data time]
    if {$from < [lindex $times 0] || $to > [lindex $times end] || $to < $from} {
        fail RANGE "the interval from $from to $to lies outside the waveform"
    }
    set start [bisect $times $from]
    set stop [bisect $times $to]
    set points [list [list $from [sample $data $names $from $combine]]]
    for {set index [expr {$start + 1}]} {$index <= $stop} {incr index} {
        set time [lindex $times $index]
        if {$time > $from && $time < $to} {
            set values [lmap name $names {lindex [dict get $data $name] $index}]
            lappend points [list $time [combined $values $combine]]
        }
    }
    lappend points [list $to [sample $data $names $to $combine]]

    set sum 0.0
    foreach first [lrange $points 0 end-1] second [lrange $points 1 end] {
        lassign $first t0 y0
        lassign $second t1 y1
        set width [expr {$t1 - $t0}]
        switch -- $part {
            all {
                set sum [expr {$sum + 0.5 * ($y0 + $y1) * $width}]
            }
            positive - negative {
                set sign [expr {$part eq "positive" ? 1.0 : -1.0}]
                set a [expr {$sign * $y0}]
                set b [expr {$sign * $y1}]
                if {$a >= 0 && $b >= 0} {
                    set sum [expr {$sum + 0.5 * ($a + $b) * $width}]
                } elseif {$a > 0 || $b > 0} {
                    set top [expr {max($a, $b)}]
                    set share [expr {$top / ($top - min($a, $b))}]
                    set sum [expr {$sum + 0.5 * $top * $share * $width}]
                }
            }
            default {
                fail INPUT "no part '$part' of an integral"
            }
        }
    }
    return $sum
}

proc loadmeasure::sample {data names time combine} {
    return [combined [lmap name $names {value_at $data $name $time}] $combine]
}

proc loadmeasure::combined {values combine} {
    if {$combine eq ""} {
        return [lindex $values 0]
    }
    return [{*}$combine {*}$values]
}

# the derived switch currents
proc loadmeasure::p1_current {vout_pin} {
    return $vout_pin
}

proc loadmeasure::n1_current {vout_pin vd_pin} {
    return [expr {$vout_pin - $vd_pin}]
}

# times in [from, to] at which a vector crosses level in the direction up or down
proc loadmeasure::crossings {data name level direction from to} {
    set times [dict get $data time]
    set values [dict get $data $name]
    set result {}
    set start [bisect $times $from]
    set stop [bisect $times $to]
    for {set index $start} {$index < $stop || ($index == $stop && $index < [llength $times] - 1)} {incr index} {
        set v0 [lindex $values $index]
        set v1 [lindex $values $index+1]
        set crossed [expr {$direction eq "up" ? ($v0 < $level && $v1 >= $level) : ($v0 > $level && $v1 <= $level)}]
        if {!$crossed} {
            continue
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times $index+1]
        set time [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        if {$time >= $from && $time <= $to} {
            lappend result $time
        }
    }
    return $result
}

# Imbalances of C_IN and C_L over [from, to] in percent of the load charge,
# both from net charges: C_IN gains what leaves the VD pin, and C_L gains what
# leaves the VOUT pin less the load, VDDA and VDRV charges.
proc loadmeasure::imbalance {data from to} {
    set load [integrate $data load $from $to]
    if {$load <= 0} {
        fail CHARGE "the load drew [format %.3g $load] C from [format %.4g $from] to [format %.4g $to] s, so no share of it can be taken"
    }
    set cin [expr {-[integrate $data vd_pin $from $to]}]
    set cl [expr {[integrate $data vout_pin $from $to] - $load \
        - [integrate $data vdda $from $to] - [integrate $data vdrv $from $to]}]
    return [list [expr {100.0 * $cin / $load}] [expr {100.0 * $cl / $load}]]
}

# Gate pulses of one switch in [from, to): the count of pulses (crossings
# of half of VDRV in the closing sense) and a list of the edges of each, as
# {start closed opening end}: the closing edge runs from start to closed and
# the opening edge from opening to end. N1 closes with its gate rising and P1
# with its gate falling. A pulse still open at to fails, unless clip is set,
# when its missing edges stand at to and unfinished counts it.
proc loadmeasure::pulses {data switch vdrv from to {clip 0}} {
    variable edge_low
    variable edge_high
    set low [expr {$edge_low * $vdrv}]
    set high [expr {$edge_high * $vdrv}]
    if {$switch eq "n1"} {
        set gate gn
        set close up
        set open down
        set outer $low
        set inner $high
    } else {
        set gate gp
        set close down
        set open up
        set outer $high
        set inner $low
    }
    set count [llength [crossings $data $gate [expr {0.5 * $vdrv}] $close $from $to]]
    set windows {}
    set unfinished 0
    foreach start [crossings $data $gate $outer $close $from $to] {
        set edges [list $start]
        foreach {level direction} [list $inner $close $inner $open $outer $open] {
            set found ""
            foreach candidate [crossings $data $gate $level $direction [lindex $edges end] $to] {
                if {$candidate > [lindex $edges end]} {
                    set found $candidate
                    break
                }
            }
            if {$found eq ""} {
                if {!$clip} {
                    fail PULSE [format "%s closes at %.4g s and its gate does not finish opening before %.4g s" \
                        [string toupper $switch] $start $to]
                }
                set found $to
            }
            lappend edges $found
        }
        if {[lindex $edges end] >= $to} {
            incr unfinished
        }
        lappend windows $edges
    }
    return [dict create count $count windows $windows unfinished $unfinished]
}

# Mean current of one switch while it is off, between two of its pulses. The
# window starts after the end of its window (the tail after its opening edge)
# and ends before its next closing edge, at two instants at which VD passes
# the same level. VD, the gate of the other switch and the well of P1 then
# end where they started, so their displacement charges cancel and what is
# left is the current that flows through the pins while no switch should.
proc loadmeasure::off_window {data switch vdrv from to} {
    variable window_tail_s
    if {$switch eq "n1"} {
        set combine loadmeasure::n1_current
        set names {vout_pin vd_pin}
        set sense 1.0
    } else {
        set combine loadmeasure::p1_current
        set names vout_pin
        set sense -1.0
    }
    set windows [dict get [pulses $data $switch $vdrv $from $to 1] windows]
    if {[llength $windows] < 2} {
        fail OFFWINDOW "[string toupper $switch] has [llength $windows] pulses between [format %.4g $from] and [format %.4g $to] s, and its off window needs two"
    }
    set after [expr {[lindex $windows 0 3] + $window_tail_s}]
    set before [lindex $windows 1 0]
    if {$before <= $after} {
        fail OFFWINDOW "[string toupper $switch] closes again before the tail of its window ends"
    }

    # For N1 the level is the higher of VD at both ends, which VD passes
    # rising after the first and falling before the second; for P1 the lower.
    set level [expr {$sense * max($sense * [value_at $data vd $after], $sense * [value_at $data vd $before])}]
    set away [expr {$sense > 0 ? "up" : "down"}]
    set back [expr {$sense > 0 ? "down" : "up"}]
    set first [lindex [crossings $data vd $level $away $after $before] 0]
    set last [lindex [crossings $data vd $level $back $after $before] end]
    if {$first eq ""} {
        set first $after
    }
    if {$last eq ""} {
        set last $before
    }
    if {$last <= $first} {
        fail OFFWINDOW [format "VD does not leave %.3f V and come back between the pulses of %s, so its off window has no length" \
            $level [string toupper $switch]]
    }
    return [expr {[integrate $data $names $first $last $combine] / ($last - $first)}]
}

# Every figure of cycles measured cycles. settings holds period, c_in and
# c_load, and may hold begin, the time at which the cycles start (by default
# the start of the waveform). The result holds the figures, and the keys n1
# and p1 with the windows and charges behind them.
proc loadmeasure::figures {data settings cycles} {
    variable window_tail_s
    foreach key {period c_in c_load} {
        if {![dict exists $settings $key] || ![wrdata::is_number [dict get $settings $key]]} {
            fail INPUT "settings have no number for $key"
        }
    }
    set period [dict get $settings period]
    set times [dict get $data time]
    set begin [lindex $times 0]
    if {[dict exists $settings begin]} {
        set begin [dict get $settings begin]
        if {![wrdata::is_number $begin] || $begin < [lindex $times 0]} {
            fail INPUT "the cycles start at '$begin', outside the waveform"
        }
    }
    set finish [expr {$begin + $cycles * $period}]
    if {[lindex $times end] < $finish * (1 - 1e-9)} {
        fail RANGE "the waveform ends at [lindex $times end] s, before $cycles cycles at [format %.6g $finish] s"
    }
    set span [expr {$finish - $begin}]

    set vout [expr {[integrate $data vout $begin $finish] / $span}]
    set result [dict create vout_v $vout]

    # energy: the source power less the change of what C_IN and C_L hold
    set stored {}
    foreach time [list $begin $finish] {
        set v_cin [expr {[value_at $data vd $time] - [value_at $data vin $time]}]
        set v_out [value_at $data vout $time]
        lappend stored [expr {0.5 * [dict get $settings c_in] * $v_cin * $v_cin \
            + 0.5 * [dict get $settings c_load] * $v_out * $v_out}]
    }
    set change [expr {[lindex $stored 1] - [lindex $stored 0]}]
    set source [integrate $data {vin source} $begin $finish {apply {{v i} {expr {-$v * $i}}}}]
    set delivered [integrate $data {vout load} $begin $finish {apply {{v i} {expr {$v * $i}}}}]
    if {$source <= 0} {
        fail ENERGY "the source delivered [format %.3g $source] J, so no efficiency can be taken"
    }
    dict set result pce_pct [expr {100.0 * $delivered / ($source - $change)}]
    dict set result drift_pct [expr {100.0 * abs($change) / $source}]

    # balance of each cycle, so that a long pulse in one cycle and a short
    # one in the next do not cancel
    lassign [imbalance $data $begin $finish] cin cl
    set balance 0.0
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set from [expr {$begin + $cycle * $period}]
        foreach value [imbalance $data $from [expr {$from + $period}]] {
            set balance [expr {max($balance, abs($value))}]
        }
    }
    dict set result balance_pct $balance
    dict set result cin_pct $cin
    dict set result cl_pct $cl

    # the largest forward bias of P1's drain or source on its well
    set forward -Inf
    foreach time [dict get $data time] vd [dict get $data vd] vout [dict get $data vout] vnw [dict get $data vnw] {
        if {$time >= $begin && $time <= $finish} {
            set forward [expr {max($forward, $vd - $vnw, $vout - $vnw)}]
        }
    }
    dict set result well_forward_v $forward
    dict set result control_ua [expr {1e6 * [integrate $data vdda $begin $finish] / $span}]
    dict set result drive_ua [expr {1e6 * [integrate $data vdrv $begin $finish] / $span}]

    # Pulses, windows and charges of each switch, the off windows and the
    # ripple. A switch that does not pulse, or stays closed, is a result of
    # the circuit and not of the run: its figures that need a pulse are left
    # out, with the reason in notes, and the rows on them fail.
    set notes {}
    set ripple 0.0
    foreach switch {n1 p1} names {{vout_pin vd_pin} vout_pin} combine {loadmeasure::n1_current loadmeasure::p1_current} {
        set found [pulses $data $switch $vout $begin $finish 1]
        set pulses [dict get $found count]
        set windows [dict get $found windows]
        if {[dict get $found unfinished] > 0} {
            lappend notes "[string toupper $switch] is still closed at the end of the measured cycles"
        }
        set forward 0.0
        set reverse 0.0
        foreach window $windows {
            lassign $window start closed opening end
            set end [expr {min($end + $window_tail_s, $finish)}]
            set forward [expr {$forward + [integrate $data $names $start $end $combine positive]}]
            set reverse [expr {$reverse + [integrate $data $names $start $end $combine negative]}]
        }
        dict set result ${switch}_pulses [expr {double($pulses) / $cycles}]
        dict set result $switch [dict create windows $windows forward_c $forward reverse_c $reverse]
        if {$forward > 0} {
            dict set result ${switch}_reverse_pct [expr {100.0 * $reverse / $forward}]
        } else {
            lappend notes "[string toupper $switch] carried no forward charge"
        }
    }
    set off 0.0
    foreach switch {n1 p1} {
        if {[catch {off_window $data $switch $vout $begin $finish} mean options]} {
            if {[lindex [dict get $options -errorcode] 1] ne "OFFWINDOW"} {
                return -options $options $mean
            }
            lappend notes $mean
            set off ""
            break
        }
        set off [expr {max($off, abs($mean))}]
    }
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set from [expr {$begin + $cycle * $period}]
        set to [expr {$from + $period}]
        set low Inf
        set high -Inf
        set start [bisect $times $from]
        set stop [bisect $times $to]
        foreach value [lrange [dict get $data vout] $start $stop] {
            set low [expr {min($low, $value)}]
            set high [expr {max($high, $value)}]
        }
        set ripple [expr {max($ripple, $high - $low)}]
    }
    if {$off ne ""} {
        dict set result offwindow_ua [expr {1e6 * $off}]
    }
    dict set result ripple_mv [expr {1e3 * $ripple}]
    dict set result notes $notes
    return $result
}
