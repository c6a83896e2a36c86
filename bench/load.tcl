# Load testbenches of the doubler: tclsh bench/load.tcl BENCH
#
# signoff runs this once for every corner and mismatch sample, with the
# models in $SIGNOFF_HEADER and the cells in $SIGNOFF_NETLIST. One ngspice
# process holds the circuit, and each Newton round is one simulated cycle
# from a state (V_CIN, VOUT) a sixteenth of a period before the rising zero
# crossing of VIN. The figures of the cycles measured at the solution go to
# standard output as "name = value"; everything else goes to load.log.

package require Tcl 8.6

set load_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $load_root sizer dictfile.tcl]
source [file join $load_root bench steady.tcl]
source [file join $load_root bench load_measure.tcl]

namespace eval load {
    variable root $::load_root
    variable template [file join $root bench load.sp]
    variable start_file [file join $root build sizer avd.start]
    variable sizing_file [file join $root build sizer avd.sizing]
    variable solutions [file join $root build bench solutions]
    variable sample_starts [file join $root build bench mc_start]

    variable benches {
        load_500 {r_load 500 ripple 0}
        load_160 {r_load 160 ripple 1}
        load_light {r_load 3400 ripple 0}
    }
    variable c_in_f 100e-9
    variable c_load_f 1e-6
    variable phase_deg -22.5
    variable max_step_s 0.5e-9

    # Caps by count: cycles of the Newton rounds, then the measured cycles. A
    # corner starts with the sizing tool's Jacobian and a mismatch sample with
    # that of the solution at tt. A first round with one perturbed cycle for
    # each coordinate, which steady::solve can take, was tried and dropped:
    # at the start point the charge of N1 is far flatter than near the
    # solution, so at 160 ohm and -40 C the rounds ended 4 to 27% off, where
    # the tool's Jacobian ended within 3%.
    variable measured_cycles 2
    variable corner_cycles 6
    variable sample_cycles 4
    variable perturbation_v ""
    variable tolerance_pct 0.25

    # injected charge per ampere of the sources' amplitude, and the time into
    # a cycle at which its state is read, after the injection
    variable injection_area_s 1.001e-9
    variable start_offset ""
    variable settle_s 3.5e-9

    # nodes inside the doubler that the deck's .ic sets from the state; a
    # mismatch sample takes every other node of the doubler from the tt run
    variable deck_nodes {xavd.cal xavd.gn xavd.gp xavd.xdrv_n.enable xavd.xdrv_n.fired xavd.xdrv_p.enable xavd.xdrv_p.fired}

    variable log ""
    variable pipe ""
    variable sent 0
    variable cycle 0
    variable started 0
    variable total_cycles 0
    variable data {}
}

proc load::fail {category message} {
    return -code error -errorcode [list LOAD $category] $message
}

proc load::note {text} {
    variable log
    if {$log ne ""} {
        puts $log $text
        flush $log
    }
}

proc load::number {value} {
    return [format %.12g $value]
}

# Settings of a run of one of benches (a dict of bench names to their
# settings) from the environment of signoff; kind names the benches in a
# refusal. The start-up testbenches take them too.
proc load::bench_settings {bench benches kind environment} {
    if {![dict exists $benches $bench]} {
        fail USAGE "no $kind '$bench'; the benches are [join [dict keys $benches] {, }]"
    }
    set settings [dict merge [dict create bench $bench] [dict get $benches $bench]]
    foreach {key name} {header SIGNOFF_HEADER netlist SIGNOFF_NETLIST folder SIGNOFF_DIR corner SIGNOFF_CORNER fin SIGNOFF_FIN vdd SIGNOFF_VDD} {
        if {![dict exists $environment $name] || [dict get $environment $name] eq ""} {
            fail ENVIRONMENT "$name is not set; signoff sets it for a bench's command"
        }
        dict set settings $key [dict get $environment $name]
    }
    foreach key {fin vdd} {
        set value [dict get $settings $key]
        if {![steady::is_number $value] || $value <= 0} {
            fail ENVIRONMENT "SIGNOFF_[string toupper $key] is '$value', not a positive number"
        }
    }
    foreach key {header netlist} {
        if {![file readable [dict get $settings $key]]} {
            fail ENVIRONMENT "the $key file [dict get $settings $key] cannot be read"
        }
    }
    dict set settings period [expr {1.0 / [dict get $settings fin]}]
    return $settings
}

# settings of a load run, with the seed of a mismatch sample
proc load::settings {bench environment} {
    variable benches
    set settings [bench_settings $bench $benches "load testbench" $environment]
    set seed ""
    if {[dict exists $environment SIGNOFF_SEED]} {
        set seed [dict get $environment SIGNOFF_SEED]
    }
    dict set settings seed $seed
    return $settings
}

# start state and Jacobian: the sizing tool's row for a corner run, the
# solution at tt for a mismatch sample
proc load::start {settings} {
    variable start_file
    variable sizing_file
    variable sample_starts
    set bench [dict get $settings bench]
    if {[dict get $settings seed] ne ""} {
        set path [file join $sample_starts $bench.dict]
        if {![file readable $path]} {
            fail START "a mismatch sample starts from the solution at tt, and there is none at $path; make writes it before sign-off"
        }
        set solution [dictfile::read $path]
        dictfile::require $path $solution {state jacobian nodes operating_point}
        foreach key {nodes operating_point} {
            set pairs [dict get $solution $key]
            if {[llength $pairs] == 0 || [llength $pairs] % 2} {
                fail START "$path: $key is not a list of pairs of a node and a voltage"
            }
            dict for {name value} $pairs {
                if {![regexp {^xavd\.[^()\s#]+$} $name] || ![steady::is_number $value]} {
                    fail START "$path: '$name $value' in $key is not a node of the doubler and its voltage"
                }
            }
        }
        return [dict create state [dict get $solution state] jacobian [dict get $solution jacobian] \
            nodes [dict get $solution nodes] operating_point [dict get $solution operating_point] \
            from "the solution at tt in [file tail $path]"]
    }

    foreach path [list $start_file $sizing_file] {
        if {![file readable $path]} {
            fail START "no file at $path; make writes it"
        }
    }
    set sizing [dictfile::read $sizing_file]
    dictfile::require $sizing_file $sizing {n1_fingers p1_fingers}
    set table [dictfile::read $start_file]
    dictfile::require $start_file $table {columns rows}
    set columns [dict get $table columns]
    set wanted [list $bench [dict get $settings corner] [dict get $sizing n1_fingers] [dict get $sizing p1_fingers]]
    foreach row [dict get $table rows] {
        if {[lrange $row 0 3] ne $wanted} {
            continue
        }
        if {[llength $row] != [llength $columns]} {
            fail START "$start_file: the row {$row} does not match the columns {$columns}"
        }
        set values [dict create {*}[concat {*}[lmap name $columns value $row {list $name $value}]]]
        foreach key {v_cin_v vout_v cin_per_v_cin cin_per_vout cl_per_v_cin cl_per_vout} {
            if {![dict exists $values $key] || ![steady::is_number [dict get $values $key]]} {
                fail START "$start_file: the row {$row} has no number for $key"
            }
        }
        dict with values {}
        return [dict create state [list $v_cin_v $vout_v] nodes {} \
            jacobian [list [list $cin_per_v_cin $cin_per_vout] [list $cl_per_v_cin $cl_per_vout]] \
            from "the sizing tool's start point"]
    }
    fail START "$start_file has no row for $wanted (bench, corner and finger counts)"
}

proc load::deck {settings state {nodes {}}} {
    variable template
    variable c_in_f
    variable c_load_f
    variable phase_deg
    lassign $state v_cin vout
    set start_nodes "* a corner starts from the operating point"
    if {[dict size $nodes]} {
        set start_nodes "* a mismatch sample starts the other nodes of the doubler from its operating\n* point moved as the cycles at tt move them"
        dict for {name value} $nodes {
            append start_nodes "\n.ic v($name)=[number $value]"
        }
    }
    set channel [open $template r]
    set text [read $channel]
    close $channel
    set text [string map [list \
        @HEADER@ [dict get $settings header] \
        @NETLIST@ [dict get $settings netlist] \
        @R_LOAD@ [number [dict get $settings r_load]] \
        @C_IN@ [number $c_in_f] \
        @C_LOAD@ [number $c_load_f] \
        @PHASE0@ [number $phase_deg] \
        @V_CIN0@ [number $v_cin] \
        @VOUT0@ [number $vout] \
        @START_NODES@ $start_nodes] $text]
    if {[regexp {@[A-Z0-9_]+@} $text left]} {
        fail DECK "$template: $left is not filled in"
    }
    return $text
}

# the deck of a run in its folder, from a start state
proc load::write_deck {settings state {nodes {}}} {
    set path [file join [dict get $settings folder] load.sp]
    set channel [open $path w]
    puts -nonewline $channel [deck $settings $state $nodes]
    close $channel
    return $path
}

# ngspice session

proc load::open_session {deck} {
    variable pipe
    variable sent
    if {[auto_execok ngspice] eq ""} {
        fail RUN "ngspice is not on PATH"
    }
    set command [list ngspice -p $deck]
    if {[auto_execok stdbuf] ne ""} {
        set command [linsert $command 0 stdbuf -oL]
    }
    set pipe [open |[concat $command [list 2>@1]] r+]
    fconfigure $pipe -buffering line -translation lf
    set sent 0
    talk {set numdgt=12} {set wr_singlescale} {set wr_vecnames}
}

proc load::close_session {} {
    variable pipe
    if {$pipe eq ""} {
        return
    }
    catch {puts $pipe quit}
    catch {close $pipe}
    set pipe ""
}

# sends commands and returns what ngspice printed up to a marker after them;
# an error message of ngspice or the end of its output fails the run
proc load::talk {args} {
    variable pipe
    variable sent
    incr sent
    set marker "load_tcl_marker_$sent"
    foreach line $args {
        note "> $line"
        puts $pipe $line
    }
    puts $pipe "echo $marker"
    flush $pipe
    set output {}
    while {1} {
        if {[gets $pipe line] < 0} {
            if {[eof $pipe]} {
                fail RUN "ngspice ended during '[join $args {; }]'"
            }
            continue
        }
        if {$line eq $marker} {
            break
        }
        note $line
        lappend output $line
    }
    set text [join $output \n]
    foreach pattern {
        {^\s*(Error|ERROR|Fatal|FATAL)\b}
        {error:}
        {simulation\(s\) aborted}
        {Timestep too small}
        {no such command}
        {[Uu]nable to open}
        {Undefined parameter}
        {could not find a valid modelname}
    } {
        if {[regexp -line -- "^.*$pattern.*\$" $text line]} {
            fail RUN "ngspice: [string trim $line]"
        }
    }
    return $text
}

# One transient runs through every cycle. It stands at each cycle's end,
# where the Newton correction of the next cycle is set as the charge that the
# injection sources put into C_IN and C_L early in that cycle.

proc load::waveform {settings} {
    variable cycle
    set file [file join [dict get $settings folder] cycle$cycle.txt]
    file delete $file
    talk "wrdata $file v(vin) v(vd) v(vout) v(xavd.gn) v(xavd.gp) v(xavd.vnw) i(vmvd) i(vmvout) i(vmvdda) i(vmvdrv) i(vmload) i(vin)"
    return [loadmeasure::read_waveform $file]
}

# runs on until the transient stands past time
proc load::advance {settings time} {
    variable cycle
    variable started
    variable max_step_s
    variable total_cycles
    set commands [list "delete all" "stop when time > [number $time]"]
    if {!$started} {
        set stop [expr {($total_cycles + 1) * [dict get $settings period]}]
        lappend commands "tran [number $max_step_s] [number $stop] 0 [number $max_step_s]"
        set started 1
    } else {
        lappend commands resume
    }
    talk {*}$commands
    set data [waveform $settings]
    set last [lindex [dict get $data time] end]
    if {$last < $time || $last > $time + 2 * $max_step_s} {
        fail RUN "the transient stood at $last s, not just past $time s"
    }
    return $data
}

# The node voltages inside the doubler in a file of wrnodev, which must have
# been recorded from time to time + window, as a dict; the nodes that the
# deck sets from the state and the inner nodes of the kit's devices are left
# out.
proc load::read_nodes {file time window} {
    variable deck_nodes
    if {![file readable $file]} {
        fail RUN "no node file at $file"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\* Recorded at simulation time:\s*(\S+)\s*$} $text -> recorded]
            || ![steady::is_number $recorded]} {
        fail RUN "$file gives no time at which it was recorded"
    }
    if {$recorded < $time || $recorded > $time + $window} {
        fail RUN "$file was recorded at $recorded s, not within $window s after $time s"
    }
    set nodes [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {![regexp {^\.ic v\(([^()\s]+)\)\s*=\s*(\S+)\s*$} $line -> name value] || ![steady::is_number $value]} {
            fail RUN "$file: cannot read the line '$line'"
        }
        if {[string match xavd.* $name] && [string first # $name] < 0 && $name ni $deck_nodes} {
            dict set nodes $name $value
        }
    }
    if {[dict size $nodes] == 0} {
        fail RUN "$file holds no node of the doubler"
    }
    return $nodes
}

# the nodes of the doubler where the transient stands, just past time
proc load::snapshot {settings name time} {
    variable max_step_s
    set file [file join [dict get $settings folder] $name.ic]
    file delete $file
    talk "wrnodev $file"
    return [read_nodes $file $time [expr {2 * $max_step_s}]]
}

# The nodes of the doubler at the operating point from a state, with no
# start nodes: a session of its own stops the transient at its first step.
proc load::operating_point {settings state} {
    variable max_step_s
    set folder [file join [dict get $settings folder] op]
    file mkdir $folder
    open_session [write_deck [dict replace $settings folder $folder] $state]
    talk "stop when time > 0" "tran [number $max_step_s] [number [dict get $settings period]] 0 [number $max_step_s]"
    set nodes [snapshot [dict replace $settings folder $folder] op 0]
    close_session
    return $nodes
}

# A mismatch sample starts each node of the doubler at its own operating
# point moved by as much as the cycles at tt moved that node from the
# operating point at tt to the periodic state.
proc load::start_nodes {own periodic operating} {
    set nodes [dict create]
    dict for {name value} $periodic {
        foreach {what from} [list "the operating point at tt" $operating "the operating point of the sample" $own] {
            if {![dict exists $from $name]} {
                fail START "$name is not in $what"
            }
        }
        dict set nodes $name [expr {[dict get $own $name] + $value - [dict get $operating $name]}]
    }
    return $nodes
}

# the state (V_CIN, VOUT) of a waveform at a time
proc load::state_at {data time} {
    return [list [expr {[loadmeasure::value_at $data vd $time] - [loadmeasure::value_at $data vin $time]}] \
        [loadmeasure::value_at $data vout $time]]
}

# Sets the charges injected early in the coming cycle so that the state
# after the injection is target; an empty target injects nothing.
proc load::inject {settings data target} {
    variable c_in_f
    variable c_load_f
    variable injection_area_s
    set amplitudes {0 0}
    if {$target ne ""} {
        set now [state_at $data [lindex [dict get $data time] end]]
        set amplitudes [lmap goal $target value $now capacitance [list $c_in_f $c_load_f] {
            expr {$capacitance * ($goal - $value) / $injection_area_s}
        }]
    }
    lassign $amplitudes cin cl
    talk "alter vinj_cin dc=[number $cin]" "alter vinj_cl dc=[number $cl]"
}

# The larger offset of the comparators' signal gates against their
# references at the start, printed as start_offset_v: at most the hold
# offset, a few tenths of a volt. The kit's xhigh_po model lets the operating
# point settle with tens of volts across the offset resistor, where the
# comparator no longer works; such a run is not valid, and its own row says
# so.
proc load::check_start {} {
    variable start_offset
    set start_offset 0.0
    foreach comparator {n p} {
        set text [talk "print v(xavd.xcmp_$comparator.shift)\[0\]-v(xavd.xcmp_$comparator.ref)\[0\]"]
        if {![regexp -line {=\s*(\S+)\s*$} $text -> offset] || ![steady::is_number $offset]} {
            fail START "no offset of CMP_[string toupper $comparator] at the start in '$text'"
        }
        note [format "start: %.4g V on the offset resistor of CMP_%s" $offset [string toupper $comparator]]
        set start_offset [expr {max($start_offset, abs($offset))}]
    }
}

# One Newton round: a cycle from the target state (the first from the
# operating point) and its imbalances, and the state it really ran from.
proc load::round {settings target} {
    variable cycle
    variable data
    variable settle_s
    set period [dict get $settings period]
    if {$cycle > 0} {
        inject $settings $data $target
    }
    set begin [expr {$cycle * $period}]
    set data [advance $settings [expr {$begin + $period}]]
    if {$cycle == 0} {
        check_start
    }
    set residual [loadmeasure::imbalance $data $begin [expr {$begin + $period}]]
    set state [state_at $data [expr {$begin + $settle_s}]]
    set n1 [dict get [loadmeasure::pulses $data n1 [lindex $state 1] $begin [expr {$begin + $period}] 1] count]
    set p1 [dict get [loadmeasure::pulses $data p1 [lindex $state 1] $begin [expr {$begin + $period}] 1] count]
    note [format "cycle %d: target %.6f V, %.6f V, state %.6f V, %.6f V, imbalance C_IN %+.4f%%, C_L %+.4f%%, pulses N1 %d, P1 %d" \
        $cycle {*}$target {*}$state {*}$residual $n1 $p1]
    incr cycle
    return [dict create residual $residual state $state]
}

proc load::main {arguments environment} {
    variable log
    variable measured_cycles
    variable corner_cycles
    variable sample_cycles
    variable perturbation_v
    variable tolerance_pct
    variable solutions
    variable cycle
    variable started
    variable total_cycles
    variable settle_s
    variable c_in_f
    variable c_load_f

    set free ""
    if {[llength $arguments] == 3 && [lindex $arguments 1] eq "--free"} {
        set free [lindex $arguments 2]
    }
    if {([llength $arguments] != 1 && $free eq "") || ($free ne "" && (![string is entier -strict $free] || $free < 3))} {
        puts stderr "usage: tclsh bench/load.tcl BENCH \[--free CYCLES\] (three cycles or more)"
        return 2
    }
    if {$free ne ""} {
        return [free_run [lindex $arguments 0] $free $environment]
    }
    set began [clock milliseconds]
    if {[catch {
        set settings [load::settings [lindex $arguments 0] $environment]
        set folder [dict get $settings folder]
        file mkdir $folder
        set log [open [file join $folder load.log] w]
        set begin [start $settings]
        set sample [expr {[dict get $settings seed] ne ""}]
        set calls [expr {$sample ? $sample_cycles : $corner_cycles}]
        set perturbation $perturbation_v
        note "[dict get $settings bench] at [dict get $settings corner], seed '[dict get $settings seed]', from [dict get $begin from]: state {[dict get $begin state]}, Jacobian {[dict get $begin jacobian]}"

        set nodes {}
        if {$sample} {
            set nodes [start_nodes [operating_point $settings [dict get $begin state]] \
                [dict get $begin nodes] [dict get $begin operating_point]]
        }
        open_session [write_deck $settings [dict get $begin state] $nodes]

        set cycle 0
        set started 0
        set total_cycles [expr {$calls + $measured_cycles}]
        set solution [steady::solve [list load::round $settings] [dict get $begin state] \
            [dict get $begin jacobian] $calls $tolerance_pct $perturbation]
        set state [dict get $solution state]
        note "solution after [dict get $solution rounds] rounds of [dict get $solution calls] cycles: state {$state}, residual {[dict get $solution residual]}, Jacobian {[dict get $solution jacobian]}, converged [dict get $solution converged]"

        # the measured cycles follow the last round freely
        set period [dict get $settings period]
        set from [expr {$cycle * $period + $settle_s}]
        set to [expr {$from + $measured_cycles * $period}]
        inject $settings $load::data ""
        if {!$sample} {
            # the nodes of the doubler at the start of the second measured
            # cycle, where a mismatch sample starts
            advance $settings [expr {($cycle + 1) * $period}]
            set nodes [snapshot $settings nodes [expr {($cycle + 1) * $period}]]
        }
        set measured [advance $settings $to]
        set figures [loadmeasure::figures $measured [dict create period $period \
            c_in $c_in_f c_load $c_load_f begin $from] $measured_cycles]
        set seconds [talk "rusage trantime"]
        close_session

        # the solution at a corner, for the mismatch samples and for the
        # record; the samples are drawn at tt and start from its solution
        if {!$sample} {
            set operating {}
            if {[dict get $settings corner] eq "tt"} {
                set operating [operating_point $settings [dict get $solution next]]
            }
            file mkdir $solutions
            set path [file join $solutions "[dict get $settings bench]_[dict get $settings corner].dict"]
            set channel [open $path.part w]
            puts $channel "# Written by bench/load.tcl: the steady state of [dict get $settings bench] at [dict get $settings corner]"
            puts $channel [list state [dict get $solution next]]
            puts $channel [list jacobian [dict get $solution jacobian]]
            puts $channel [list residual [dict get $solution residual]]
            puts $channel [list rounds [dict get $solution rounds]]
            puts $channel [list calls [dict get $solution calls]]
            puts $channel [list nodes $nodes]
            puts $channel [list operating_point $operating]
            close $channel
            file rename -force $path.part $path
        }
    } message options]} {
        close_session
        note "failed: $message"
        if {$log ne ""} {
            close $log
        }
        puts stderr "load: $message"
        return 1
    }

    set cycles [expr {[dict get $solution calls] + $measured_cycles}]
    set names {vout_v pce_pct n1_reverse_pct p1_reverse_pct control_ua drive_ua balance_pct drift_pct offwindow_ua n1_pulses p1_pulses well_forward_v}
    if {[dict get $settings ripple]} {
        lappend names ripple_mv
    }
    foreach name $names {
        if {[dict exists $figures $name]} {
            puts "$name = [format %.6g [dict get $figures $name]]"
        } else {
            note "no $name"
        }
    }
    foreach line [dict get $figures notes] {
        note "note: $line"
    }
    puts "start_offset_v = [format %.6g $load::start_offset]"
    puts "v_cin_v = [format %.6g [lindex $state 0]]"
    puts "rounds = [dict get $solution rounds]"
    puts "cycles = $cycles"

    # time of the run and transient core-seconds per cycle
    set transient ""
    regexp -line {^Transient analysis time = (\S+)} $seconds -> transient
    note [format "summary: %s at %s, %d cycles, %.1f s wall, %s core-s of transient, %s per cycle" \
        [dict get $settings bench] [dict get $settings corner] $cycles \
        [expr {([clock milliseconds] - $began) / 1000.0}] $transient \
        [expr {[steady::is_number $transient] ? [format %.3f [expr {$transient / $cycles}]] : "unknown"}]]
    foreach switch {n1 p1} {
        set detail [dict get $figures $switch]
        note [format "%s: windows {%s}, forward %.4g C, reverse %.4g C" [string toupper $switch] \
            [dict get $detail windows] [dict get $detail forward_c] [dict get $detail reverse_c]]
    }
    note [format "measured: C_IN %+.4f%%, C_L %+.4f%%" [dict get $figures cin_pct] [dict get $figures cl_pct]]
    close $log
    return 0
}

# A long run from the sizing tool's start point with no rounds, whose last two
# cycles are measured; a study to hold the short testbench against.
proc load::free_run {bench cycles environment} {
    variable log
    variable measured_cycles
    variable settle_s
    variable max_step_s
    variable c_in_f
    variable c_load_f
    variable total_cycles
    variable cycle
    variable started

    set began [clock milliseconds]
    if {[catch {
        set settings [load::settings $bench $environment]
        if {[dict get $settings seed] ne ""} {
            fail USAGE "a free run is not made for mismatch samples"
        }
        set folder [dict get $settings folder]
        file mkdir $folder
        set log [open [file join $folder load.log] w]
        set begin [start $settings]
        note "$bench at [dict get $settings corner], free run of $cycles cycles from [dict get $begin from]: state {[dict get $begin state]}"
        open_session [write_deck $settings [dict get $begin state]]

        # only the measured cycles are kept, so the run holds little data
        set period [dict get $settings period]
        set from [expr {($cycles - $measured_cycles) * $period + $settle_s}]
        set to [expr {$cycles * $period + $settle_s}]
        set stop [expr {$to + $period}]
        talk "stop when time > [number $to]" \
            "tran [number $max_step_s] [number $stop] [number [expr {$from - $period}]] [number $max_step_s]"
        set cycle [expr {$cycles - $measured_cycles}]
        set data [waveform $settings]
        set figures [loadmeasure::figures $data [dict create period $period \
            c_in $c_in_f c_load $c_load_f begin $from] $measured_cycles]
        set seconds [talk "rusage trantime"]
        close_session
    } message]} {
        close_session
        note "failed: $message"
        if {$log ne ""} {
            close $log
        }
        puts stderr "load: $message"
        return 1
    }
    foreach name {vout_v pce_pct n1_reverse_pct p1_reverse_pct control_ua drive_ua balance_pct drift_pct offwindow_ua n1_pulses p1_pulses ripple_mv} {
        if {[dict exists $figures $name]} {
            puts "$name = [format %.6g [dict get $figures $name]]"
        }
    }
    puts "cycles = $cycles"
    set transient ""
    regexp -line {^Transient analysis time = (\S+)} $seconds -> transient
    note [format "summary: %s at %s, free run of %d cycles, %.1f s wall, %s core-s of transient" \
        $bench [dict get $settings corner] $cycles [expr {([clock milliseconds] - $began) / 1000.0}] $transient]
    close $log
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [load::main $::argv [array get ::env]]
}
