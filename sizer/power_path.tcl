# Periodic steady state of the power path in ngspice: tclsh sizer/power_path.tcl SIZING OUTPUT CORNER...

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] dictfile.tcl]
source [file join [file dirname [file normalize [info script]]] spec.tcl]
source [file join [file dirname [file normalize [info script]]] linear.tcl]

namespace eval powerpath {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable bench [file join $root bench power_path.sp]
    variable run_root [file join $root build sizer power_path]

    variable load_ohm 500

    # Newton on (V_CIN0, VOUT0)
    variable perturbation_v {0.002 0.002}
    variable rounds 8
    variable tolerance_pct 0.2
    variable accept_pct 1.0
    variable parallel 3

    # transient and measurement
    variable max_step_s 5e-12
    # the falling excess is ignored until this long after the closing edge ends
    variable blank_after_edge_s 25e-12
    variable blanking 1
    variable measure_cycles 4
    # A trip point or a zero of the slope is seen at the first time point
    # past it, so up to one step late.
    variable instant_tolerance_s 10e-12

    # {state residual record} of every round, by corner
    variable rounds_seen {}
}

proc powerpath::fail {category message} {
    return -code error -errorcode [list POWERPATH $category] $message
}

proc powerpath::is_number {value} {
    return [expr {[string is double -strict $value] && $value > -Inf && $value < Inf}]
}

# sizing file

proc powerpath::read_sizing {path corner} {
    variable load_ohm

    if {![file exists $path]} {
        fail SIZING "no sizing file at $path"
    }
    if {[catch {dictfile::read $path} body]} {
        fail SIZING "$path is not a dict file: $body"
    }
    foreach key {kit finger_width_um gate_length_um n1_fingers p1_fingers inputs corners loads} {
        if {![dict exists $body $key]} {
            fail SIZING "$path has no $key"
        }
    }

    set kit [dict get $body kit]
    if {![dict exists $spec::kits $kit]} {
        fail KIT "$path names kit '$kit', but the only kit known here is [join [dict keys $spec::kits] {, }]"
    }

    # devices
    set settings [dict create kit $kit]
    foreach key {finger_width_um gate_length_um} {
        set value [dict get $body $key]
        if {![is_number $value] || $value <= 0} {
            fail SIZING "$path: $key must be a positive number, not '$value'"
        }
        dict set settings $key $value
    }
    foreach key {n1_fingers p1_fingers} {
        set value [dict get $body $key]
        if {![string is entier -strict $value] || $value < 1} {
            fail SIZING "$path: $key must be a whole number of fingers, not '$value'"
        }
        dict set settings $key $value
    }

    # inputs
    set inputs [dict get $body inputs]
    if {[catch {dict size $inputs}]} {
        fail SIZING "$path: inputs is not a dict"
    }
    foreach key {vin_peak_v fin_hz c_in_f c_load_f} {
        if {![dict exists $inputs $key]} {
            fail SIZING "$path: inputs has no $key"
        }
        set value [dict get $inputs $key]
        if {![is_number $value] || $value <= 0} {
            fail SIZING "$path: inputs $key must be a positive number, not '$value'"
        }
        dict set settings $key $value
    }
    if {![dict exists $inputs gate_edge_ns]} {
        fail SIZING "$path: inputs has no gate_edge_ns"
    }
    set edge [dict get $inputs gate_edge_ns]
    if {![is_number $edge] || $edge < 0.01 || $edge > 2.0} {
        fail SIZING "$path: inputs gate_edge_ns must be a number from 0.01 to 2 ns, not '$edge'"
    }
    dict set settings gate_edge_ns $edge
    foreach key {trip_on_v trip_off_v delay_on_ns delay_off_ns} {
        foreach switch {n1 p1} {
            if {[catch {dict get $inputs $key $switch} value]} {
                fail SIZING "$path: inputs has no $key for $switch"
            }
            if {![is_number $value] || ([string match delay* $key] && $value < 0.1)} {
                fail SIZING "$path: inputs $key $switch must be a number (a delay of 0.1 ns or more), not '$value'"
            }
            dict set settings $key $switch $value
        }
    }

    # corner
    if {[catch {dict get [dict get $body corners] $corner} conditions]} {
        fail CORNER "$path has no corner $corner under corners"
    }
    foreach key {process temp} {
        if {[catch {dict get $conditions $key} value]} {
            fail CORNER "$path: corner $corner has no $key"
        }
        dict set settings $key $value
    }
    if {![regexp {^[a-z]+$} [dict get $settings process]]} {
        fail CORNER "$path: corner $corner has process '[dict get $settings process]', not a library section name"
    }
    if {![is_number [dict get $settings temp]]} {
        fail CORNER "$path: corner $corner has temperature '[dict get $settings temp]', not a number"
    }

    # start point and sink at the load
    if {[catch {dict get [dict get $body loads] $load_ohm $corner} figures]} {
        fail LOAD "$path has no figures for $corner at loads $load_ohm"
    }
    foreach key {vout_v v_cin_v sink_ua} {
        if {[catch {dict get $figures $key} value]} {
            fail LOAD "$path: loads $load_ohm $corner has no $key"
        }
        if {![is_number $value] || ($key ne "v_cin_v" && $value < 0)} {
            fail LOAD "$path: loads $load_ohm $corner $key must be a number, not '$value'"
        }
        dict set settings $key $value
    }
    dict set settings corner $corner
    dict set settings load_ohm $load_ohm
    return $settings
}

proc powerpath::library {kit} {
    if {[catch {spec::library $kit} path]} {
        fail KIT $path
    }
    return $path
}

# deck and runs

proc powerpath::deck {settings state cycles} {
    variable bench
    variable max_step_s
    variable blank_after_edge_s
    variable blanking

    lassign $state v_cin0 vout0
    set number {apply {{value} {format %.10g $value}}}
    set values [list \
        @LIBRARY@ [library [dict get $settings kit]] \
        @PROCESS@ [dict get $settings process] \
        @TEMPERATURE@ [dict get $settings temp] \
        @VIN_PEAK@ [{*}$number [dict get $settings vin_peak_v]] \
        @FIN@ [{*}$number [dict get $settings fin_hz]] \
        @C_IN@ [{*}$number [dict get $settings c_in_f]] \
        @C_LOAD@ [{*}$number [dict get $settings c_load_f]] \
        @R_LOAD@ [{*}$number [dict get $settings load_ohm]] \
        @SINK@ [{*}$number [expr {[dict get $settings sink_ua] * 1e-6}]] \
        @WIDTH@ [{*}$number [dict get $settings finger_width_um]] \
        @LENGTH@ [{*}$number [dict get $settings gate_length_um]] \
        @N1_FINGERS@ [dict get $settings n1_fingers] \
        @P1_FINGERS@ [dict get $settings p1_fingers] \
        @V_CIN0@ [{*}$number $v_cin0] \
        @VOUT0@ [{*}$number $vout0] \
        @CYCLES@ $cycles \
        @MAX_STEP@ [{*}$number $max_step_s] \
        @EDGE@ [{*}$number [expr {[dict get $settings gate_edge_ns] * 1e-9}]] \
        @BLANK@ [{*}$number [expr {$blanking ? 0.5e-9 * [dict get $settings gate_edge_ns] + $blank_after_edge_s : 0.0}]]]
    foreach switch {n1 p1} {
        set upper [string toupper $switch]
        lappend values \
            @TRIP_ON_${upper}@ [{*}$number [dict get $settings trip_on_v $switch]] \
            @TRIP_OFF_${upper}@ [{*}$number [dict get $settings trip_off_v $switch]] \
            @DELAY_ON_${upper}@ [{*}$number [expr {[dict get $settings delay_on_ns $switch] * 1e-9}]] \
            @DELAY_OFF_${upper}@ [{*}$number [expr {[dict get $settings delay_off_ns $switch] * 1e-9}]]
    }

    if {![file readable $bench]} {
        fail BENCH "no testbench at $bench"
    }
    set channel [open $bench r]
    set text [string map $values [read $channel]]
    close $channel
    if {[regexp {@[A-Z0-9_]+@} $text left]} {
        fail BENCH "$bench: $left is not filled in"
    }
    return $text
}

# Runs every job {folder cycles state} at most $parallel at a time and
# returns the log of each, in order.
proc powerpath::run_jobs {settings jobs} {
    variable parallel
    variable finished

    if {[auto_execok ngspice] eq ""} {
        fail RUN "ngspice is not on PATH"
    }
    set logs {}
    for {set first 0} {$first < [llength $jobs]} {incr first $parallel} {
        set batch [lrange $jobs $first [expr {$first + $parallel - 1}]]
        set started {}
        foreach job $batch {
            lassign $job folder cycles state
            file delete -force $folder
            file mkdir $folder
            set deck [file join $folder power_path.sp]
            set log [file join $folder power_path.log]
            set channel [open $deck w]
            puts -nonewline $channel [deck $settings $state $cycles]
            close $channel

            set pipe [open |[list ngspice -b $deck 2>@1] r]
            fconfigure $pipe -blocking 0
            set finished($pipe) ""
            fileevent $pipe readable [list [namespace current]::drain $pipe $log]
            lappend started $pipe $deck $log
        }
        foreach {pipe deck log} $started {
            while {$finished($pipe) eq ""} {
                vwait [namespace current]::finished($pipe)
            }
            set status $finished($pipe)
            unset finished($pipe)
            if {$status ne "ok"} {
                fail RUN "ngspice failed on $deck ($status), see $log"
            }
            lappend logs $log
        }
    }
    return $logs
}

proc powerpath::drain {pipe log} {
    variable finished
    set channel [open $log a]
    puts -nonewline $channel [read $pipe]
    close $channel
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    if {[catch {close $pipe} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set finished($pipe) "exit status [lindex $code 2]"
        } else {
            set finished($pipe) [string map {\n " "} $message]
        }
        return
    }
    set finished($pipe) ok
}

# One dict per cycle from the log: charge, peak and instants, the last
# two keyed by switch.
proc powerpath::read_log {log cycles period} {
    if {![file readable $log]} {
        fail LOG "no ngspice log at $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel

    foreach pattern {{Timestep too small} {simulation\(s\) aborted} {Error on line} {Fatal error}} {
        if {[regexp -line -nocase "^.*$pattern.*$" $text line]} {
            fail LOG "$log: ngspice reports '[string trim $line]'"
        }
    }
    if {![regexp -line {^stop_time (\S+)\s*$} $text -> stop] || ![is_number $stop]} {
        fail LOG "$log: no stop time, so the run did not finish"
    }
    set wanted [expr {$cycles * $period}]
    if {abs($stop - $wanted) > 1e-5 * $wanted} {
        fail LOG "$log: the run stopped at $stop s, not at $wanted s"
    }

    set result {}
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set record [dict create]
        foreach {kind keys} {
            charge {q_cin q_cl q_load p1_ahead p1_back n1_ahead n1_back}
            peak {vd_min x_p1_max p1_end n1_end}
        } {
            if {![regexp -line "^$kind $cycle (.*)\$" $text -> fields] || [llength $fields] != 2 * [llength $keys]} {
                fail LOG "$log: no $kind line for cycle $cycle"
            }
            foreach key $keys {
                if {![dict exists $fields $key] || ![is_number [dict get $fields $key]]} {
                    fail LOG "$log: $kind line of cycle $cycle has no number for $key"
                }
                dict set record $key [dict get $fields $key]
            }
        }
        foreach switch {p1 n1} {
            set keys {trip_on close x_close peak x_peak trip_off open}
            if {![regexp -line "^instants $cycle $switch (.*)\$" $text -> fields] || [llength $fields] != 2 * [llength $keys]} {
                fail LOG "$log: no instants of $switch for cycle $cycle"
            }
            foreach key $keys {
                if {![dict exists $fields $key] || ![is_number [dict get $fields $key]]} {
                    fail LOG "$log: instants of $switch in cycle $cycle have no number for $key"
                }
                dict set record $switch $key [dict get $fields $key]
            }
        }
        lappend result $record
    }
    return $result
}

# imbalances of C_IN and C_L as a share of the load charge, in percent
proc powerpath::imbalance {record} {
    set load [dict get $record q_load]
    if {$load <= 0} {
        fail LOG "load charge $load C in a cycle, so no imbalance can be taken"
    }
    return [list \
        [expr {100.0 * [dict get $record q_cin] / $load}] \
        [expr {100.0 * [dict get $record q_cl] / $load}]]
}

# Checks every closing and opening instant against the edge rule and
# returns the largest error in seconds. After closing, a switch trips at the
# first instant its excess is below trip_off and falling, which is its peak
# when the excess stays below trip_off and otherwise where it falls through
# trip_off. The deck takes the peak after the closing edge.
proc powerpath::check_instants {settings records} {
    variable instant_tolerance_s

    set worst 0.0
    set cycle 0
    foreach record $records {
        foreach switch {p1 n1} {
            if {[catch {dict get $record $switch} instants] || [catch {dict size $instants}]} {
                fail RULE "no instants of $switch in cycle $cycle"
            }
            foreach key {trip_on close x_close peak x_peak trip_off open} {
                if {![dict exists $instants $key] || ![is_number [dict get $instants $key]]} {
                    fail RULE "instants of $switch in cycle $cycle have no number for $key"
                }
            }
            dict with instants {}
            if {$trip_on < 0 || $close < 0 || $open < 0 || $peak < 0} {
                fail RULE "$switch has no complete gate pulse in cycle $cycle"
            }

            set limit [dict get $settings trip_off_v $switch]
            if {$x_close >= $limit || $x_peak >= $limit} {
                if {$trip_off < 0} {
                    fail RULE "$switch opened in cycle $cycle without its excess falling below trip_off"
                }
                set trip $trip_off
            } else {
                set trip $peak
            }

            set on_error [expr {$close - $trip_on - [dict get $settings delay_on_ns $switch] * 1e-9}]
            set off_error [expr {$open - $trip - [dict get $settings delay_off_ns $switch] * 1e-9}]
            foreach {edge error} [list closing $on_error opening $off_error] {
                if {abs($error) > $instant_tolerance_s} {
                    fail RULE [format "%s %s instant in cycle %d is %.1f ps off the edge rule (limit %.1f ps)" \
                        $switch $edge $cycle [expr {$error * 1e12}] [expr {$instant_tolerance_s * 1e12}]]
                }
                if {abs($error) > abs($worst)} {
                    set worst $error
                }
            }
        }
        foreach switch {p1 n1} {
            if {[dict get $record ${switch}_end] > 0.5} {
                fail RULE "$switch is still closed at the end of cycle $cycle"
            }
        }
        incr cycle
    }
    return $worst
}

# figures of the measurement run, from its start state and cycles
proc powerpath::figures {state records} {
    variable accept_pct

    set count [llength $records]
    if {$count == 0} {
        fail LOG "no cycle to measure"
    }
    set sums [dict create]
    foreach key {q_cin q_cl q_load p1_ahead p1_back n1_ahead n1_back dv_n1 dv_p1} {
        dict set sums $key 0.0
    }
    foreach record $records {
        foreach key {q_cin q_cl q_load p1_ahead p1_back n1_ahead n1_back} {
            dict set sums $key [expr {[dict get $sums $key] + [dict get $record $key]}]
        }
        dict set sums dv_n1 [expr {[dict get $sums dv_n1] - [dict get $record vd_min]}]
        dict set sums dv_p1 [expr {[dict get $sums dv_p1] + [dict get $record x_p1_max]}]
    }
    foreach switch {n1 p1} {
        if {[dict get $sums ${switch}_ahead] <= 0} {
            fail LOG "$switch carried no forward charge in $count cycles"
        }
    }

    lassign [imbalance $sums] cin cl
    set balance [expr {max(abs($cin), abs($cl))}]
    if {$balance >= $accept_pct} {
        fail BALANCE [format "imbalance %.3f%% of the load charge over %d cycles is %g%% or more, so the state is not periodic" \
            $balance $count $accept_pct]
    }

    lassign $state v_cin vout
    return [dict create \
        vout_v [format %.4f $vout] \
        v_cin_v [format %.4f $v_cin] \
        dv_n1_v [format %.4f [expr {[dict get $sums dv_n1] / $count}]] \
        dv_p1_v [format %.4f [expr {[dict get $sums dv_p1] / $count}]] \
        n1_reverse_pct [format %.3f [expr {100.0 * [dict get $sums n1_back] / [dict get $sums n1_ahead]}]] \
        p1_reverse_pct [format %.3f [expr {100.0 * [dict get $sums p1_back] / [dict get $sums p1_ahead]}]] \
        balance_pct [format %.3f $balance]]
}

# Newton core

# Finds a state whose residuals are all under tolerance. The command prefix
# is called with a list of states (the state, then one perturbed state per
# coordinate) and must return one residual list per state. The result is a
# dict of state, residual and rounds. If no round gets under tolerance, the
# best state is returned when it is under accept, and otherwise the search
# fails.
proc powerpath::newton {command start steps {tolerance 0.2} {accept 1.0} {rounds 8}} {
    set size [llength $start]
    if {$size == 0 || [llength $steps] != $size} {
        fail NEWTON "start {$start} and steps {$steps} must be non-empty and of one length"
    }

    set state $start
    set best {}
    for {set round 1} {$round <= $rounds} {incr round} {
        set states [list $state]
        for {set index 0} {$index < $size} {incr index} {
            set moved $state
            lset moved $index [expr {[lindex $state $index] + [lindex $steps $index]}]
            lappend states $moved
        }
        set residuals [{*}$command $states]
        if {[llength $residuals] != $size + 1} {
            fail NEWTON "the map returned [llength $residuals] residual lists for [expr {$size + 1}] states"
        }
        foreach residual $residuals {
            if {[llength $residual] != $size} {
                fail NEWTON "the map returned residuals {$residual} for a state of $size coordinates"
            }
            foreach value $residual {
                if {![is_number $value]} {
                    fail NEWTON "the map returned residual '$value', not a number"
                }
            }
        }

        set residual [lindex $residuals 0]
        set largest 0.0
        foreach value $residual {
            set largest [expr {max($largest, abs($value))}]
        }
        if {$best eq "" || $largest < [dict get $best largest]} {
            set best [dict create state $state residual $residual largest $largest]
        }
        if {$largest < $tolerance} {
            return [dict create state $state residual $residual rounds $round]
        }
        if {$round == $rounds} {
            break
        }

        # Jacobian by forward differences, one column per coordinate
        set matrix {}
        for {set row 0} {$row < $size} {incr row} {
            set line {}
            for {set column 0} {$column < $size} {incr column} {
                set moved [lindex $residuals [expr {$column + 1}] $row]
                lappend line [expr {($moved - [lindex $residual $row]) / [lindex $steps $column]}]
            }
            lappend matrix $line
        }
        set change [linear::solve $matrix $residual]
        if {$change eq ""} {
            fail NEWTON "singular Jacobian {$matrix} at state {$state} in round $round"
        }
        set next {}
        foreach value $state delta $change {
            lappend next [expr {$value - $delta}]
        }
        set state $next
    }

    if {[dict get $best largest] < $accept} {
        return [dict create state [dict get $best state] residual [dict get $best residual] rounds $rounds]
    }
    fail NEWTON [format "no periodic state in %d rounds: the least imbalance was %.3f%% at state {%s}, %g%% is needed" \
        $rounds [dict get $best largest] [dict get $best state] $accept]
}

# corner runs

# Residuals of C_IN and C_L for each state, one one-cycle run each. The
# switch pulses of the unperturbed run go to the corner's log of rounds.
proc powerpath::cycle_map {settings folder states} {
    variable rounds_seen

    set corner [dict get $settings corner]
    set round [expr {[llength [dict get $rounds_seen $corner]] + 1}]
    set jobs {}
    set index 0
    foreach state $states {
        lappend jobs [list [file join $folder round$round.$index] 1 $state]
        incr index
    }
    set period [expr {1.0 / [dict get $settings fin_hz]}]
    set residuals {}
    set records {}
    foreach log [run_jobs $settings $jobs] {
        set record [lindex [read_log $log 1 $period] 0]
        lappend records $record
        lappend residuals [imbalance $record]
    }
    dict lappend rounds_seen $corner [list [lindex $states 0] [lindex $residuals 0] [lindex $records 0]]
    return $residuals
}

# one line per round: state, imbalances and the pulse of each switch
proc powerpath::describe_rounds {corner} {
    variable rounds_seen
    set lines {}
    set round 0
    foreach entry [dict get $rounds_seen $corner] {
        lassign $entry state residual record
        set line [format "%s round %d: V_CIN %.6f V, VOUT %.6f V, imbalance C_IN %+.4f%%, C_L %+.4f%%" \
            $corner [incr round] {*}$state {*}$residual]
        foreach switch {p1 n1} {
            set instants [dict get $record $switch]
            if {[dict get $instants close] < 0 || [dict get $instants open] < 0} {
                append line ", [string toupper $switch] no pulse"
                continue
            }
            append line [format ", %s closed %.3f ns from %.4f V" [string toupper $switch] \
                [expr {([dict get $instants open] - [dict get $instants close]) * 1e9}] \
                [dict get $instants x_close]]
        }
        lappend lines $line
    }
    return [join $lines \n]
}

proc powerpath::corner {settings} {
    variable run_root
    variable perturbation_v
    variable tolerance_pct
    variable accept_pct
    variable rounds
    variable measure_cycles
    variable rounds_seen

    set corner [dict get $settings corner]
    set folder [file join $run_root $corner]
    file delete -force $folder
    file mkdir $folder
    set period [expr {1.0 / [dict get $settings fin_hz]}]
    set start [list [dict get $settings v_cin_v] [dict get $settings vout_v]]

    dict set rounds_seen $corner {}
    if {[catch {
        newton [list [namespace current]::cycle_map $settings $folder] \
            $start $perturbation_v $tolerance_pct $accept_pct $rounds
    } solution options]} {
        if {[dict get $options -errorcode] eq {POWERPATH NEWTON}} {
            fail NEWTON "$solution\n[describe_rounds $corner]"
        }
        return -options $options $solution
    }
    set state [dict get $solution state]

    set log [lindex [run_jobs $settings [list [list [file join $folder measure] $measure_cycles $state]]] 0]
    set records [read_log $log $measure_cycles $period]
    set worst [check_instants $settings $records]
    set result [figures $state $records]
    dict set result rounds [dict get $solution rounds]
    dict set result run [format "bench/power_path.sp at %s, %d rounds, folder %s" \
        $corner [dict get $solution rounds] [relative $folder]]

    set cycle_seconds {}
    foreach run [glob -nocomplain -directory $folder round*] {
        set seconds [transient_seconds [file join $run power_path.log]]
        if {$seconds ne ""} {
            lappend cycle_seconds $seconds
        }
    }
    return [dict create figures $result start $start worst_instant_s $worst \
        rounds_text [describe_rounds $corner] cycle_seconds $cycle_seconds]
}

# transient time that ngspice reports for a run, or empty
proc powerpath::transient_seconds {log} {
    if {[catch {open $log r} channel]} {
        return ""
    }
    set text [read $channel]
    close $channel
    if {[regexp -line {^Transient analysis time = (\S+)\s*$} $text -> seconds] && [is_number $seconds]} {
        return $seconds
    }
    return ""
}

proc powerpath::relative {path} {
    variable root
    set parts [file split [file normalize $path]]
    set base [file split $root]
    if {[lrange $parts 0 [llength $base]-1] eq $base} {
        return [file join {*}[lrange $parts [llength $base] end]]
    }
    return $path
}

proc powerpath::main {arguments} {
    if {[llength $arguments] < 3} {
        puts stderr "usage: tclsh sizer/power_path.tcl SIZING OUTPUT CORNER..."
        return 2
    }
    set corners [lassign $arguments sizing output]
    if {[file normalize $output] eq [file normalize $sizing]} {
        puts stderr "power_path: the output must not be the sizing file"
        return 2
    }
    file delete $output
    if {[llength [lsort -unique $corners]] != [llength $corners]} {
        puts stderr "power_path: a corner is named twice in {$corners}"
        return 2
    }

    # every corner is read before the first run, so a bad file costs no simulation
    if {[catch {
        set settings {}
        foreach corner $corners {
            set values [read_sizing $sizing $corner]
            library [dict get $values kit]
            lappend settings $values
        }
    } message]} {
        puts stderr "power_path: $message"
        return 1
    }

    set results {}
    foreach values $settings {
        set corner [dict get $values corner]
        set began [clock milliseconds]
        if {[catch {corner $values} outcome]} {
            puts stderr "power_path: $corner: $outcome"
            return 1
        }
        set seconds [expr {([clock milliseconds] - $began) / 1000.0}]
        set figures [dict get $outcome figures]
        lassign [dict get $outcome start] start_cin start_vout

        puts [dict get $outcome rounds_text]
        set cycle_seconds [dict get $outcome cycle_seconds]
        set mean ""
        if {[llength $cycle_seconds] > 0} {
            set mean [format ", %.2f s of transient per one-cycle run" \
                [expr {[tcl::mathop::+ {*}$cycle_seconds] / [llength $cycle_seconds]}]]
        }
        puts [format "%s: %d rounds in %.1f s%s, VOUT %s V (start %s V), V_CIN %s V (start %s V), balance %s%%, worst instant %+.1f ps" \
            $corner [dict get $figures rounds] $seconds $mean \
            [dict get $figures vout_v] $start_vout [dict get $figures v_cin_v] $start_cin \
            [dict get $figures balance_pct] [expr {[dict get $outcome worst_instant_s] * 1e12}]]
        lappend results $corner $figures
    }

    file mkdir [file dirname [file normalize $output]]
    set channel [open $output w]
    puts $channel "# Written by sizer/power_path.tcl from [file tail $sizing]"
    foreach {corner figures} $results {
        puts $channel [list $corner $figures]
    }
    close $channel
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [powerpath::main $::argv]
}
