# Sizing engine: edge-by-edge conduction of N1 and P1 and the efficiency of equation 2
#
# Each switch conducts once per cycle, in its own half cycle of VIN. Its excess x
# (N1: VSS less VD, P1: VD less VOUT) follows the input until the comparator trips
# and the switch closes; while closed, C_IN feeds the current x / Ron, so x obeys
# dx/dt = Vp w cos(w t) - x / (Ron C_IN), which we solve in closed form. The
# steady state makes both switches pass the load charge per cycle, which counts
# the VDDA and VDRV currents because both pins are strapped to VOUT.

package require Tcl 8.6

namespace eval engine {
    variable pi [expr {acos(-1.0)}]

    # sampling of the closed phase: crossings are bracketed on this grid and
    # then bisected, and the loss integral uses Simpson's rule on it
    variable sample_s 0.25e-9
    variable simpson_intervals 64
    variable bisections 32
}

proc engine::fail {message} {
    return -code error -errorcode {ENGINE} $message
}

# excess while the switch is closed, from its value x0 at time t0
proc engine::closed_excess {vp omega tau t0 x0 t} {
    set denominator [expr {$omega * $omega * $tau * $tau + 1.0}]
    set a [expr {$vp * $omega * $omega * $tau * $tau / $denominator}]
    set b [expr {$vp * $omega * $tau / $denominator}]
    set particular0 [expr {$a * sin($omega * $t0) + $b * cos($omega * $t0)}]
    set particular [expr {$a * sin($omega * $t) + $b * cos($omega * $t)}]
    return [expr {$particular + ($x0 - $particular0) * exp(-($t - $t0) / $tau)}]
}

# first time in (from, to] at which the command, given a time, turns
# negative: sampled on the grid, then bisected; empty when it never does
proc engine::first_negative {command from to} {
    variable sample_s
    variable bisections
    set previous $from
    set steps [expr {max(1, int(ceil(($to - $from) / $sample_s)))}]
    set step [expr {($to - $from) / $steps}]
    for {set index 1} {$index <= $steps} {incr index} {
        set time [expr {$from + $index * $step}]
        if {[{*}$command $time] < 0} {
            set low $previous
            set high $time
            for {set round 0} {$round < $bisections} {incr round} {
                set middle [expr {0.5 * ($low + $high)}]
                if {[{*}$command $middle] < 0} {
                    set high $middle
                } else {
                    set low $middle
                }
            }
            return $high
        }
        set previous $time
    }
    return ""
}

# first time in [from, to] at which the excess passes level; direction below
# finds x dropping under the level, above finds it rising over
proc engine::crossing {vp omega tau t0 x0 from to level direction} {
    set sign [expr {$direction eq "below" ? 1.0 : -1.0}]
    set past [list apply {{sign vp omega tau t0 x0 level t} {
        expr {$sign * ([engine::closed_excess $vp $omega $tau $t0 $x0 $t] - $level)}
    }} $sign $vp $omega $tau $t0 $x0 $level]
    # a start within a nanovolt of the level counts as on it, not past it
    if {[{*}$past $from] < -1e-9} {
        return $from
    }
    return [first_negative $past $from $to]
}

# slope of the closed excess
proc engine::closed_slope {vp omega tau t0 x0 t} {
    set denominator [expr {$omega * $omega * $tau * $tau + 1.0}]
    set a [expr {$vp * $omega * $omega * $tau * $tau / $denominator}]
    set b [expr {$vp * $omega * $tau / $denominator}]
    set particular0 [expr {$a * sin($omega * $t0) + $b * cos($omega * $t0)}]
    return [expr {$a * $omega * cos($omega * $t) - $b * $omega * sin($omega * $t) \
        - ($x0 - $particular0) * exp(-($t - $t0) / $tau) / $tau}]
}

# time of the peak of the closed excess in [from, to], where its slope turns
# negative; empty when it is falling already at from
proc engine::closed_peak {vp omega tau t0 x0 to} {
    set slope [list engine::closed_slope $vp $omega $tau $t0 $x0]
    if {[{*}$slope $t0] <= 0} {
        return ""
    }
    # a slope of exactly zero is the peak, so the search looks for it just below
    return [first_negative [list apply {{slope t} {
        set value [{*}$slope $t]
        expr {$value <= 0 ? -1.0 : $value}
    }} $slope] $t0 $to]
}

# One conduction half cycle of one switch. Time runs from the zero crossing of
# VIN that opens the half cycle, and the open excess is vp sin(w t) + offset.
# Returns the charges (forward, reverse, net), the energy lost in Ron, the
# peak excess and current, the integral of the squared current and the
# closing, trip-off and opening instants.
proc engine::window {params} {
    variable pi
    variable simpson_intervals
    dict with params {}
    foreach key {vp omega offset ron c_in trip_on trip_off delay_on delay_off} {
        if {![info exists $key]} {
            fail "window: no $key"
        }
    }
    set tau [expr {$ron * $c_in}]
    set half [expr {$pi / $omega}]
    set result [dict create q_fwd 0.0 q_rev 0.0 q_net 0.0 energy 0.0 i2_dt 0.0 \
        peak_x [expr {$vp + $offset}] peak_i 0.0 closed 0 untripped 0 at_peak 0 t_close "" t_trip "" t_open "" slope ""]

    # comparator trips on the rising input, and the switch closes a delay later
    set ratio [expr {($trip_on - $offset) / $vp}]
    if {$ratio >= 1.0} {
        return $result
    }
    set t_cmp [expr {$ratio <= 0.0 ? 0.0 : asin($ratio) / $omega}]
    set t_close [expr {$t_cmp + $delay_on}]
    if {$t_close >= $half} {
        return $result
    }
    set x_close [expr {$vp * sin($omega * $t_close) + $offset}]

    # early turn-off trip on the falling excess after the closing, and the
    # opening a delay later; a closing under the trip point waits for the peak
    set t_search $t_close
    set at_peak 0
    if {$x_close < $trip_off} {
        set t_peak [closed_peak $vp $omega $tau $t_close $x_close $half]
        if {$t_peak ne ""} {
            set t_search $t_peak
        }
        set at_peak [expr {[closed_excess $vp $omega $tau $t_close $x_close $t_search] < $trip_off}]
    }
    set t_trip [crossing $vp $omega $tau $t_close $x_close $t_search $half $trip_off below]
    # a switch that never trips stays closed to the end of its half cycle,
    # which only a trial point far from the steady state reaches
    set untripped [expr {$t_trip eq ""}]
    if {$untripped} {
        set t_trip $half
    }
    set t_open [expr {min($t_trip + $delay_off, $half)}]
    set x_open [closed_excess $vp $omega $tau $t_close $x_close $t_open]
    set slope [expr {-$vp * $omega * cos($omega * $t_trip) \
        + [closed_excess $vp $omega $tau $t_close $x_close $t_trip] / $tau}]

    # net charge from the drop of C_IN against the open input
    set q_net [expr {$c_in * ($vp * sin($omega * $t_open) + $offset - $x_open \
        - ($vp * sin($omega * $t_close) + $offset - $x_close))}]

    # reverse charge from the zero crossing of the excess to the opening
    set q_rev 0.0
    set t_zero [crossing $vp $omega $tau $t_close $x_close $t_close $t_open 0.0 below]
    if {$t_zero ne "" && $t_zero < $t_open} {
        set x_zero [closed_excess $vp $omega $tau $t_close $x_close $t_zero]
        set q_rev [expr {-$c_in * ($vp * sin($omega * $t_open) - $x_open \
            - ($vp * sin($omega * $t_zero) - $x_zero))}]
    }
    set q_fwd [expr {$q_net + $q_rev}]

    # loss, squared current and peaks on a Simpson grid
    set count $simpson_intervals
    set step [expr {($t_open - $t_close) / $count}]
    set sum 0.0
    set peak_closed -Inf
    for {set index 0} {$index <= $count} {incr index} {
        set x [closed_excess $vp $omega $tau $t_close $x_close [expr {$t_close + $index * $step}]]
        set weight [expr {($index == 0 || $index == $count) ? 1 : ($index % 2 ? 4 : 2)}]
        set sum [expr {$sum + $weight * $x * $x}]
        set peak_closed [expr {max($peak_closed, $x)}]
    }
    set x2_dt [expr {$sum * $step / 3.0}]

    # the open input peaks at a quarter period, before a late closing or
    # after an early opening, with the charge taken by then
    set quarter [expr {0.5 * $half}]
    set peak_x $peak_closed
    if {$t_close > $quarter} {
        set peak_x [expr {max($peak_x, $vp + $offset)}]
    }
    if {$t_open < $quarter} {
        set peak_x [expr {max($peak_x, $vp + $offset - $q_net / $c_in)}]
    }

    dict set result q_fwd $q_fwd
    dict set result q_rev [expr {max(0.0, $q_rev)}]
    dict set result q_net $q_net
    dict set result energy [expr {$x2_dt / $ron}]
    dict set result i2_dt [expr {$x2_dt / ($ron * $ron)}]
    dict set result peak_x $peak_x
    dict set result peak_i [expr {$peak_closed / $ron}]
    dict set result closed 1
    dict set result untripped $untripped
    dict set result at_peak $at_peak
    dict set result t_close $t_close
    dict set result t_trip $t_trip
    dict set result t_open $t_open
    dict set result x_open $x_open
    dict set result slope $slope
    return $result
}

# offset of the open excess at which a switch passes a net charge q; the
# charge grows with the offset, so regula falsi (Illinois) on a bracket
proc engine::offset_for_charge {params q} {
    set low [expr {[dict get $params trip_on] - [dict get $params vp]}]
    set f_low [expr {-$q}]
    set high [expr {$low + 1.0}]
    dict set params offset $high
    set f_high [expr {[dict get [window $params] q_net] - $q}]
    while {$f_high < 0} {
        set low $high
        set f_low $f_high
        set high [expr {$high + 1.0}]
        if {$high > 20.0} {
            fail "no offset up to [format %.1f $high] V passes [format %.3g $q] C"
        }
        dict set params offset $high
        set f_high [expr {[dict get [window $params] q_net] - $q}]
    }
    set side 0
    for {set round 0} {$round < 60} {incr round} {
        set guess [expr {($low * $f_high - $high * $f_low) / ($f_high - $f_low)}]
        dict set params offset $guess
        set f_guess [expr {[dict get [window $params] q_net] - $q}]
        if {abs($f_guess) <= 1e-6 * $q || $high - $low < 1e-12} {
            return $guess
        }
        if {$f_guess < 0} {
            set low $guess
            set f_low $f_guess
            if {$side < 0} {
                set f_high [expr {0.5 * $f_high}]
            }
            set side -1
        } else {
            set high $guess
            set f_high $f_guess
            if {$side > 0} {
                set f_low [expr {0.5 * $f_low}]
            }
            set side 1
        }
    }
    fail "the offset for [format %.3g $q] C did not converge in 60 rounds"
}

# Periodic steady state at one corner. The circuit dict holds vp, omega, c_in
# and r_load; each switch (n1, p1) holds trip_on, trip_off, delay_on and
# delay_off. The model command takes VOUT and returns the Ron of each switch
# (ron_n1, ron_p1) and the currents drawn from VOUT besides the load
# (control_a, drive_a), which are VDDA and VDRV in the doubler.
#
# For a trial VOUT both switches must pass the load charge. P1 then fixes the
# C_IN voltage at the rising zero crossing, which fixes the offset N1 sees;
# the residual is that offset less the one N1 needs. It falls about one for
# one with VOUT, so a secant finds it in a few rounds.
proc engine::steady {circuit switches model} {
    set vp [dict get $circuit vp]
    set guesses [list [expr {2.0 * $vp - 0.5}] [expr {2.0 * $vp - 0.7}]]
    set points {}
    foreach vout $guesses {
        lappend points [steady_point $circuit $switches $model $vout]
    }
    for {set round 0} {$round < 30} {incr round} {
        lassign [lrange $points end-1 end] older newer
        set v0 [dict get $older vout]
        set r0 [dict get $older residual]
        set v1 [dict get $newer vout]
        set r1 [dict get $newer residual]
        if {abs($r1) < 1e-7} {
            if {[dict get $newer n1 untripped] || [dict get $newer p1 untripped]} {
                fail "at the steady state a switch never reaches its turn-off trip point"
            }
            dict set newer rounds $round
            return $newer
        }
        if {$r1 == $r0} {
            fail "the steady state stalled at [format %.4f $v1] V"
        }
        set next [expr {$v1 - $r1 * ($v1 - $v0) / ($r1 - $r0)}]
        set next [expr {min(2.0 * $vp, max(0.0, $next))}]
        lappend points [steady_point $circuit $switches $model $next]
    }
    fail "the steady state did not converge in 30 rounds"
}

# one trial output voltage of the steady state
proc engine::steady_point {circuit switches model vout} {
    set c_in [dict get $circuit c_in]
    set common [dict create vp [dict get $circuit vp] omega [dict get $circuit omega] c_in $c_in]
    set frequency [expr {[dict get $circuit omega] / (2.0 * acos(-1.0))}]
    set devices [{*}$model $vout]
    set charge [expr {($vout / [dict get $circuit r_load] \
        + [dict get $devices control_a] + [dict get $devices drive_a]) / $frequency}]

    set p1 [dict merge [dict get $switches p1] $common [dict create ron [dict get $devices ron_p1]]]
    dict set p1 offset [offset_for_charge $p1 $charge]
    set v_cin [expr {$vout + [dict get $p1 offset]}]

    set n1 [dict merge [dict get $switches n1] $common [dict create ron [dict get $devices ron_n1]]]
    dict set n1 offset [offset_for_charge $n1 $charge]
    set residual [expr {-($v_cin - $charge / $c_in) - [dict get $n1 offset]}]

    return [dict create vout $vout residual $residual charge $charge v_cin $v_cin \
        devices $devices n1 [window $n1] p1 [window $p1] n1_params $n1 p1_params $p1]
}

# Device model of one corner for a pair of widths: Ron of each switch at the
# gate drive VOUT (VDRV is strapped to it) from the triode table at 50 mV, and
# the gate charge from the integral of Cgg over the gate swing. The driver's
# taper adds its own stages' gate charge, 1 / (taper - 1) of the switch's.
proc engine::devices {design corner_tables vout} {
    dict with design {}
    set frequency [expr {$omega / (2.0 * acos(-1.0))}]
    set result [dict create control_a $control_a]
    set gate_charge 0.0
    foreach switch {n1 p1} device {nfet_g5v0d10v5 pfet_g5v0d10v5} {
        set table [dict get $corner_tables $device]
        set width [expr {[dict get $fingers $switch] * $finger_width_um}]
        set ron_w [tables::lookup $table triode ron_w $gate_length_um $vout $ron_vds_v]
        dict set result ron_$switch [expr {$ron_w / $width}]
        set charge [expr {$width * [tables::integrate $table triode cgg_per_w $gate_length_um 0.0 $vout $ron_vds_v]}]
        dict set result gate_charge_$switch $charge
        set gate_charge [expr {$gate_charge + $charge}]

        # gate to drain of the open switch: half the gate capacitance at zero gate drive
        set c_off [tables::lookup $table triode cgg_per_w $gate_length_um 0.0 $ron_vds_v]
        dict set result c_off_$switch [expr {0.5 * $width * $c_off}]
    }
    dict set result gate_charge [expr {$gate_charge * (1.0 + 1.0 / ($taper - 1.0))}]
    dict set result drive_a [expr {[dict get $result gate_charge] * $frequency}]
    return $result
}

# design dict of the engine from a spec and a pair of finger counts
proc engine::design {spec fingers} {
    set switches {}
    foreach switch {n1 p1} {
        dict set switches $switch [dict create \
            trip_on [dict get $spec trip_on_v $switch] \
            trip_off [dict get $spec trip_off_v $switch] \
            delay_on [expr {[dict get $spec delay_on_ns $switch] * 1e-9}] \
            delay_off [expr {[dict get $spec delay_off_ns $switch] * 1e-9}]]
    }
    return [dict create \
        vp [dict get $spec vin_peak_v] \
        omega [expr {2.0 * acos(-1.0) * [dict get $spec fin_hz]}] \
        c_in [dict get $spec c_in_f] \
        fingers $fingers \
        finger_width_um [dict get $spec finger_width_um] \
        gate_length_um [dict get $spec gate_length_um] \
        ron_vds_v 0.05 \
        drive_v [dict get $spec drive_v] \
        taper [dict get $spec driver_taper] \
        control_a [expr {[dict get $spec control_ua] * 1e-6}] \
        gate_edge [expr {[dict get $spec gate_edge_ns] * 1e-9}] \
        switches $switches]
}

# predicted figures of one corner at one load; the detail adds the late
# turn-off and the smoothness of the charge, which the choice does not use
proc engine::corner {design corner_tables r_load {detail 1}} {
    set circuit [dict create vp [dict get $design vp] omega [dict get $design omega] \
        c_in [dict get $design c_in] r_load $r_load]
    set state [steady $circuit [dict get $design switches] [list engine::devices $design $corner_tables]]
    set frequency [expr {[dict get $design omega] / (2.0 * acos(-1.0))}]
    set vout [dict get $state vout]
    set devices [dict get $state devices]

    set p_load [expr {$vout * $vout / $r_load}]
    set p_cmp [expr {[dict get $devices control_a] * $vout}]
    set p_sw [expr {[dict get $devices drive_a] * $vout}]
    set p_ron [expr {([dict get $state n1 energy] + [dict get $state p1 energy]) * $frequency}]
    set figures [dict create \
        vout_v $vout \
        v_cin_v [dict get $state v_cin] \
        pce_pct [expr {100.0 * $p_load / ($p_load + $p_cmp + $p_sw + $p_ron)}] \
        p_load_mw [expr {1e3 * $p_load}] \
        p_cmp_mw [expr {1e3 * $p_cmp}] \
        p_sw_mw [expr {1e3 * $p_sw}] \
        p_ron_mw [expr {1e3 * $p_ron}] \
        control_ua [expr {1e6 * [dict get $devices control_a]}] \
        drive_ua [expr {1e6 * [dict get $devices drive_a]}] \
        sink_ua [expr {1e6 * ([dict get $devices control_a] + [dict get $devices drive_a])}] \
        load_charge_nc [expr {1e9 * [dict get $state charge]}]]

    foreach switch {n1 p1} device {nfet_g5v0d10v5 pfet_g5v0d10v5} other {p1 n1} {
        set window [dict get $state $switch]
        set swing [expr {$vout + [dict get $state $other peak_x] + [dict get $window x_open]}]
        set gross [gross_charges $window [dict get $devices gate_charge_$switch] \
            [dict get $devices c_off_$switch] $swing [dict get $devices ron_$switch] [dict get $design gate_edge]]
        set params [dict get $state ${switch}_params]
        set width [expr {[dict get $design fingers $switch] * [dict get $design finger_width_um]}]
        set ron_w [tables::lookup [dict get $corner_tables $device] triode ron_w \
            [dict get $design gate_length_um] [dict get $design drive_v] [dict get $design ron_vds_v]]
        dict set figures ron_${switch}_ohm [expr {$ron_w / $width}]
        dict set figures ron_${switch}_conduct_ohm [dict get $devices ron_$switch]
        dict set figures dv_${switch}_v [dict get $window peak_x]
        dict set figures ${switch}_reverse_pct [expr {100.0 * [dict get $gross back] / [dict get $gross forward]}]
        dict set figures ${switch}_reverse_conduct_pct [expr {100.0 * [dict get $window q_rev] / [dict get $window q_fwd]}]
        dict set figures ${switch}_edge_pc [expr {1e12 * [dict get $gross edge]}]
        dict set figures ${switch}_displacement_pc [expr {1e12 * [dict get $gross displacement]}]
        dict set figures ${switch}_window_ns [expr {1e9 * ([dict get $window t_open] - [dict get $window t_close])}]
        dict set figures ${switch}_trip_at_peak [dict get $window at_peak]
        if {$detail} {
            dict set figures ${switch}_late_ns [expr {1e9 * [late $params $window]}]
            dict set figures ${switch}_step_ratio [step_ratio $params]
        }
        dict set figures ${switch}_peak_ma [expr {1e3 * [dict get $window peak_i]}]
        dict set figures ${switch}_rms_ma [expr {1e3 * sqrt([dict get $window i2_dt] * $frequency)}]
        dict set figures ${switch}_mean_ma [expr {1e3 * [dict get $window q_net] * $frequency}]
    }
    return $figures
}

# Forward and back charges of a switch as its pin current shows them, whose
# positive and negative parts the load testbenches integrate. Besides the
# conduction of the window, half the gate charge enters the channel through
# the drain at the closing and leaves at the opening. Over the opening edge
# the gate charge leaves at a steady rate while the conduction current falls
# from x_open / Ron to zero, and the current runs backwards once the first
# outruns the second. While the switch is open, VD swings across its
# gate-to-drain capacitance, backwards and then forwards by the same charge.
proc engine::gross_charges {window gate_charge c_off swing ron edge} {
    set rate [expr {0.5 * $gate_charge / $edge}]
    set current [expr {max(0.0, [dict get $window x_open] / $ron)}]
    if {$rate >= $current} {
        set edge_back [expr {$edge * ($rate - 0.5 * $current)}]
    } else {
        set edge_back [expr {$edge * $rate * $rate / (2.0 * $current)}]
    }
    set displacement [expr {$c_off * max(0.0, $swing)}]
    return [dict create \
        forward [expr {[dict get $window q_fwd] + 0.5 * $gate_charge + $displacement}] \
        back [expr {[dict get $window q_rev] + $edge_back + $displacement}] \
        edge $edge_back displacement $displacement]
}

# opening less the instant at which the closed excess crosses zero: positive
# when the switch opens late and carries reverse charge
proc engine::late {params window} {
    dict with params {}
    set tau [expr {$ron * $c_in}]
    set half [expr {acos(-1.0) / $omega}]
    set t_close [dict get $window t_close]
    set x_close [expr {$vp * sin($omega * $t_close) + $offset}]
    set t_zero [crossing $vp $omega $tau $t_close $x_close [dict get $window t_trip] $half 0.0 below]
    if {$t_zero eq ""} {
        set t_zero $half
    }
    return [expr {[dict get $window t_open] - $t_zero}]
}

# the corner of the least or greatest value of a dict of corner -> value;
# the first of equal values wins
proc engine::least {values} {
    return [extreme $values <]
}

proc engine::greatest {values} {
    return [extreme $values >]
}

proc engine::extreme {values order} {
    if {[dict size $values] == 0} {
        fail "no value to compare"
    }
    set best ""
    dict for {corner value} $values {
        if {![string is double -strict $value]} {
            fail "corner $corner has '$value', not a number"
        }
        if {$best eq "" || [expr "\$value $order \$best_value"]} {
            set best $corner
            set best_value $value
        }
    }
    return [list $best $best_value]
}

# figures of every corner at one load, for a pair of finger counts
proc engine::evaluate {spec tables fingers r_load {detail 1}} {
    set design [design $spec $fingers]
    set result {}
    dict for {name corner} [dict get $spec corners] {
        dict set result $name [corner $design [dict get $tables $name] $r_load $detail]
    }
    return $result
}

# Score of an evaluation: the least PCE over the corners, less a penalty for
# every reverse charge over the target and every Ron over its limit. The Ron
# bound keeps 15% for the agreement of the extracted arrays.
proc engine::score {spec evaluation} {
    set target [dict get $spec reverse_target_pct]
    set pce {}
    set violations {}
    set penalty 0.0
    dict for {name figures} $evaluation {
        dict set pce $name [dict get $figures pce_pct]
    }
    foreach switch {n1 p1} {
        set reverse {}
        set ron {}
        dict for {name figures} $evaluation {
            dict set reverse $name [dict get $figures ${switch}_reverse_pct]
            dict set ron $name [dict get $figures ron_${switch}_ohm]
        }
        lassign [greatest $reverse] corner worst
        if {$worst > $target} {
            lappend violations [format "%s reverse charge %.2f%% at %s, over %g%%" $switch $worst $corner $target]
            set penalty [expr {$penalty + 100.0 * ($worst - $target)}]
        }
        set limit [expr {[dict get $spec ron_limit_ohm $switch] / 1.15}]
        lassign [greatest $ron] corner worst
        if {$worst > $limit} {
            lappend violations [format "%s Ron %.3f ohm at %s, over %.3f ohm" $switch $worst $corner $limit]
            set penalty [expr {$penalty + 100.0 * ($worst / $limit - 1.0)}]
        }
    }
    lassign [least $pce] corner value
    return [dict create objective [expr {$value - $penalty}] pce_pct $value corner $corner violations $violations]
}

# best whole number in [low, high] of a unimodal score, golden section then a scan
proc engine::golden {command low high} {
    set ratio 0.381966
    while {$high - $low > 4} {
        set first [expr {$low + int(round($ratio * ($high - $low)))}]
        set second [expr {$high - int(round($ratio * ($high - $low)))}]
        if {$first >= $second} {
            set second [expr {$first + 1}]
        }
        if {[{*}$command $first] < [{*}$command $second]} {
            set low $first
        } else {
            set high $second
        }
    }
    set best $low
    for {set count $low} {$count <= $high} {incr count} {
        if {[{*}$command $count] > [{*}$command $best]} {
            set best $count
        }
    }
    return $best
}

# Finger counts that maximise the least PCE at the steady load within the
# reverse charge and Ron bounds: each switch in turn until neither moves.
proc engine::choose {spec tables start} {
    variable memo
    set memo {}
    set r_load [dict get $spec load_ohm steady]
    set fingers $start
    for {set pass 0} {$pass < 4} {incr pass} {
        set before $fingers
        foreach switch {n1 p1} {
            set other [expr {$switch eq "n1" ? "p1" : "n1"}]
            set best [golden [list engine::objective $spec $tables $r_load $switch [dict get $fingers $other]] \
                1 [dict get $spec fingers_max $switch]]
            dict set fingers $switch $best
        }
        if {$fingers eq $before} {
            break
        }
    }
    set key [list [dict get $fingers n1] [dict get $fingers p1]]
    set score [dict get $memo $key score]
    if {[llength [dict get $score violations]] > 0} {
        fail "no width meets every bound; the best, $key fingers, has [join [dict get $score violations] {; }]"
    }
    return [dict create fingers $fingers score $score evaluation [dict get $memo $key evaluation] \
        evaluations [dict size $memo]]
}

proc engine::objective {spec tables r_load switch other count} {
    variable memo
    set key [expr {$switch eq "n1" ? [list $count $other] : [list $other $count]}]
    if {![dict exists $memo $key]} {
        set evaluation [evaluate $spec $tables [dict create n1 [lindex $key 0] p1 [lindex $key 1]] $r_load 0]
        dict set memo $key [dict create evaluation $evaluation score [score $spec $evaluation]]
    }
    return [dict get $memo $key score objective]
}

# Smoothness of a switch's charge per cycle about its steady offset: the
# largest change between neighbouring offsets 2 mV apart over +-10 mV, over
# the mean change. A smooth charge gives about 1; a step, where no steady
# drop exists nearby, gives many times that. The charge command takes the
# window parameters and returns the net charge.
proc engine::step_ratio {params {charge engine::net_charge}} {
    set offset [dict get $params offset]
    set values {}
    for {set index -5} {$index <= 5} {incr index} {
        dict set params offset [expr {$offset + 0.002 * $index}]
        lappend values [{*}$charge $params]
    }
    set changes {}
    foreach first [lrange $values 0 end-1] second [lrange $values 1 end] {
        lappend changes [expr {abs($second - $first)}]
    }
    set mean [expr {[tcl::mathop::+ {*}$changes] / [llength $changes]}]
    if {$mean <= 0} {
        fail "the charge does not change with the offset"
    }
    return [expr {[tcl::mathfunc::max {*}$changes] / $mean}]
}

proc engine::net_charge {params} {
    return [dict get [window $params] q_net]
}

# Net charges of one cycle from a state at the rising zero crossing of VIN:
# C_IN gains N1's charge and loses P1's, and C_L gains P1's and loses the
# load, VDDA and VDRV charges. Both are returned as shares of the load
# charge in percent, as the load testbenches print their imbalances. The
# circuit, switches and model are those of engine::steady.
proc engine::cycle_imbalance {circuit switches model v_cin vout} {
    set omega [dict get $circuit omega]
    set c_in [dict get $circuit c_in]
    set period [expr {2.0 * acos(-1.0) / $omega}]
    set devices [{*}$model $vout]
    set common [dict create vp [dict get $circuit vp] omega $omega c_in $c_in]

    set p1 [dict merge [dict get $switches p1] $common \
        [dict create ron [dict get $devices ron_p1] offset [expr {$v_cin - $vout}]]]
    set q_p1 [dict get [window $p1] q_net]
    set n1 [dict merge [dict get $switches n1] $common \
        [dict create ron [dict get $devices ron_n1] offset [expr {-($v_cin - $q_p1 / $c_in)}]]]
    set q_n1 [dict get [window $n1] q_net]

    set q_load [expr {$period * $vout / [dict get $circuit r_load]}]
    set q_supply [expr {$period * ([dict get $devices control_a] + [dict get $devices drive_a])}]
    return [list [expr {100.0 * ($q_n1 - $q_p1) / $q_load}] \
        [expr {100.0 * ($q_p1 - $q_load - $q_supply) / $q_load}]]
}

# Jacobian of the two imbalances in percent per volt of V_CIN and VOUT, by
# central differences of step volts about the state; rows are C_IN and C_L
proc engine::jacobian {circuit switches model v_cin vout {step 0.002}} {
    set columns {}
    foreach coordinate {0 1} {
        set state [list $v_cin $vout]
        lset state $coordinate [expr {[lindex $state $coordinate] + $step}]
        set upper [cycle_imbalance $circuit $switches $model {*}$state]
        lset state $coordinate [expr {[lindex $state $coordinate] - 2.0 * $step}]
        set lower [cycle_imbalance $circuit $switches $model {*}$state]
        lappend columns [lmap high $upper low $lower {expr {($high - $low) / (2.0 * $step)}}]
    }
    return [list \
        [list [lindex $columns 0 0] [lindex $columns 1 0]] \
        [list [lindex $columns 0 1] [lindex $columns 1 1]]]
}
