# Start-up and link-loss testbenches of the doubler: tclsh bench/startup.tcl BENCH
#
# startup and startup_160 start with every node at 0 V; relink_160 starts
# in the active steady state at 160 ohm and stops the tank for 1.5 us. The
# run is judged every 5 us (from the restart for relink_160) and stops at
# the first judgement at which VOUT has settled, handed over or not, and at
# 102 us otherwise. The figures go to standard output as "name = value";
# everything else goes to startup.log.

package require Tcl 8.6

set startup_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $startup_root bench load.tcl]
source [file join $startup_root bench startup_measure.tcl]

namespace eval startup {
    variable root $::startup_root
    variable template [file join $root bench startup.sp]

    variable benches {
        startup {r_load 500 relink 0}
        startup_160 {r_load 160 relink 0}
        relink_160 {r_load 160 relink 1}
    }
    variable max_step_s 0.5e-9
    variable segment_s 5e-6
    variable limit_s 102e-6

    # relink_160: whole cycles of the tank before the stop, the cycles over
    # which the output before the stop is read, and the stop in half cycles
    # (20.5 cycles, 1.51 us). The tank starts a sixteenth of a period before
    # a rising zero crossing, as in the load testbenches.
    variable phase_deg -22.5
    variable cycles_before 40
    variable cycles_read 13
    variable stop_half_cycles 41
}

proc startup::settings {bench environment} {
    variable benches
    return [load::bench_settings $bench $benches "start-up testbench" $environment]
}

# the deck, and the times of the stop and restart of the tank (the stop lies
# past the end of the run for a start from 0 V)
proc startup::deck {settings} {
    variable template
    variable phase_deg
    variable cycles_before
    variable stop_half_cycles
    variable limit_s
    set period [dict get $settings period]
    set n load::number
    if {[dict get $settings relink]} {
        set phase $phase_deg
        set stop [expr {($cycles_before + 1.0 / 16) * $period}]
        set restart [expr {$stop + 0.5 * $stop_half_cycles * $period}]

        # the sizing tool's start point at 160 ohm, with the detector active
        set start [load::start [dict create bench load_160 corner [dict get $settings corner] seed ""]]
        lassign [dict get $start state] v_cin vout
        set initial [join [list \
            "* active steady state at 160 ohm from the sizing tool's start point" \
            ".param v_cin0=[$n $v_cin] vout0=[$n $vout]" \
            ".param vin0={vdd*sin(phase0*3.141592653589793/180)}" \
            ".ic v(vd)={v_cin0 + vin0} v(vout)={vout0} v(xavd.cal)=0 v(xavd.gn)=0 v(xavd.gp)={vout0}" \
            "+ v(xavd.xdrv_n.enable)=0 v(xavd.xdrv_n.fired)={vout0} v(xavd.xdrv_p.enable)=0 v(xavd.xdrv_p.fired)={vout0}" \
            ".nodeset v(xavd.xcmp_n.shift)=1 v(xavd.xcmp_n.ref)=1" \
            "+ v(xavd.xcmp_p.shift)={vout0-0.8} v(xavd.xcmp_p.ref)={vout0-1.2}"] \n]
    } else {
        set phase 0
        set stop [expr {10 * $limit_s}]
        set restart [expr {20 * $limit_s}]
        set initial "* every node starts at 0 V (the transient runs with uic)"
    }
    set channel [open $template r]
    set text [read $channel]
    close $channel
    set text [string map [list \
        @HEADER@ [dict get $settings header] \
        @NETLIST@ [dict get $settings netlist] \
        @R_LOAD@ [$n [dict get $settings r_load]] \
        @PHASE0@ [$n $phase] \
        @T_STOP@ [$n $stop] \
        @T_RESTART@ [$n $restart] \
        @INITIAL@ $initial] $text]
    if {[regexp {@[A-Z0-9_]+@} $text left]} {
        load::fail DECK "$template: $left is not filled in"
    }
    return [dict create text $text stop $stop restart $restart]
}

# runs on until the transient stands past time and reads the waveform
proc startup::advance {settings time first} {
    variable max_step_s
    variable limit_s
    set commands [list "delete all" "stop when time > [load::number $time]"]
    if {$first} {
        set end [expr {$limit_s + ([dict get $settings relink] ? [dict get $settings restart] : 0)}]
        set uic [expr {[dict get $settings relink] ? "" : " uic"}]
        lappend commands "tran [load::number $max_step_s] [load::number [expr {$end + $max_step_s}]] 0 [load::number $max_step_s]$uic"
    } else {
        lappend commands resume
    }
    load::talk {*}$commands
    set file [file join [dict get $settings folder] waveform.txt]
    file delete $file
    load::talk "wrdata $file v(vout) v(xavd.su)"
    set data [startmeasure::read_waveform $file]
    set last [lindex [dict get $data time] end]
    if {$last < $time - $max_step_s} {
        load::fail RUN "the transient stood at $last s, not at $time s"
    }
    return $data
}

# the part of a waveform from a time on
proc startup::from {data time} {
    set index [lsearch -sorted -real -bisect [dict get $data time] $time]
    set index [expr {max(0, $index)}]
    set part [dict create]
    dict for {name values} $data {
        dict set part $name [lrange $values $index end]
    }
    return $part
}

# A doubler that has handed over but not settled runs on, and so does one
# that has neither handed over nor settled; both come to the same test.
proc startup::run_on {figures} {
    return [expr {![dict get $figures settled]}]
}

proc startup::main {arguments environment} {
    variable segment_s
    variable limit_s
    variable cycles_read
    if {[llength $arguments] != 1} {
        puts stderr "usage: tclsh bench/startup.tcl BENCH"
        return 2
    }
    set began [clock milliseconds]
    set load::log ""
    if {[catch {
        set settings [settings [lindex $arguments 0] $environment]
        set folder [dict get $settings folder]
        file mkdir $folder
        set load::log [open [file join $folder startup.log] w]
        set deck [deck $settings]
        set settings [dict merge $settings [dict remove $deck text]]
        set path [file join $folder startup.sp]
        set channel [open $path w]
        puts -nonewline $channel [dict get $deck text]
        close $channel
        load::note "[dict get $settings bench] at [dict get $settings corner]"

        load::open_session $path
        set period [dict get $settings period]
        set origin 0.0
        if {[dict get $settings relink]} {
            set origin [dict get $settings restart]
        }
        set segments 0
        set time $origin
        while {1} {
            set time [expr {min($time + $segment_s, $origin + $limit_s)}]
            set data [advance $settings $time [expr {$segments == 0}]]
            incr segments
            set judged [expr {[dict get $settings relink] ? [from $data [dict get $settings stop]] : $data}]
            set figures [startmeasure::figures $judged $period $origin]
            load::note "at [format %.1f [expr {1e6 * $time}]] us: $figures"
            if {![run_on $figures] || $time >= $origin + $limit_s - 1e-12} {
                break
            }
        }
        if {[dict get $settings relink]} {
            set stop [dict get $settings stop]
            set before [startmeasure::mean $data vout [expr {$stop - $cycles_read * $period}] $stop]
            dict set figures before_v $before
            dict set figures recovered_pct [expr {100.0 * ([dict get $figures final_v] - $before) / $before}]
        }
        set seconds [load::talk "rusage trantime"]
        load::close_session
    } message]} {
        load::close_session
        load::note "failed: $message"
        if {$load::log ne ""} {
            close $load::log
        }
        puts stderr "startup: $message"
        return 1
    }

    # a start that never handed over prints no t90_us, which fails its rows
    set relink [dict get $settings relink]
    set names [expr {$relink
        ? {handovers recovered_pct t90_us settled before_v final_v vout_before_v von_v}
        : {t90_us final_v handovers settled vout_before_v von_v lift_v}}]
    foreach name $names {
        if {[dict exists $figures $name]} {
            set value [dict get $figures $name]
            if {$relink && $name eq "final_v"} {
                puts "recovered_v = [format %.6g $value]"
            } else {
                puts "$name = [format %.6g $value]"
            }
        }
    }
    set end [lindex [dict get $data time] end]
    puts "run_us = [format %.4g [expr {1e6 * $end}]]"

    set transient ""
    regexp -line {^Transient analysis time = (\S+)} $seconds -> transient
    set cycles [expr {round($end / [dict get $settings period])}]
    load::note [format "summary: %s at %s, %d segment(s), %.1f us, %d cycles, %.1f s wall, %s core-s of transient, %s per cycle" \
        [dict get $settings bench] [dict get $settings corner] $segments [expr {1e6 * $end}] $cycles \
        [expr {([clock milliseconds] - $began) / 1000.0}] $transient \
        [expr {[steady::is_number $transient] ? [format %.3f [expr {$transient / $cycles}]] : "unknown"}]]
    close $load::log
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [startup::main $::argv [array get ::env]]
}
