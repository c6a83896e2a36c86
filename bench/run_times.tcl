# Time of every testbench run of a sign-off: tclsh bench/run_times.tcl SPEC_FOLDER
#
# signoff writes each run's deck or header first and its log last, so the
# difference of their modification times is the run's wall time. The load
# and start-up testbenches add their cycles and the transient core-seconds
# from load.log or startup.log.

package require Tcl 8.6

proc run_time {folder} {
    set first ""
    foreach name {run.sp header.spice cells.spice} {
        set path [file join $folder $name]
        if {[file exists $path]} {
            set first [expr {$first eq "" ? [file mtime $path] : min($first, [file mtime $path])}]
        }
    }
    set last ""
    foreach name {run.log command.log load.log startup.log} {
        set path [file join $folder $name]
        if {[file exists $path]} {
            set last [expr {$last eq "" ? [file mtime $path] : max($last, [file mtime $path])}]
        }
    }
    if {$first eq "" || $last eq ""} {
        return ""
    }
    return [expr {$last - $first}]
}

# cycles and transient core-seconds of a load or start-up testbench run, or empty
proc load_summary {folder} {
    set path [file join $folder load.log]
    if {![file readable $path]} {
        set path [file join $folder startup.log]
    }
    if {![file readable $path]} {
        return ""
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^summary: .*?(\d+) cycles, [^,]*, (\S+) core-s of transient} $text -> cycles seconds]
            && [string is double -strict $seconds]} {
        return [list $cycles $seconds]
    }
    return ""
}

proc main {arguments} {
    if {[llength $arguments] != 1} {
        puts stderr "usage: tclsh bench/run_times.tcl SPEC_FOLDER"
        return 2
    }
    set root [lindex $arguments 0]
    if {![file isdirectory $root]} {
        puts stderr "run_times: no folder $root"
        return 1
    }
    puts [format "%-16s %-28s %8s %7s %10s" bench run "wall (s)" cycles "core-s"]
    foreach bench [lsort [glob -nocomplain -type d -directory $root *]] {
        set total_wall 0
        set total_core 0.0
        set total_cycles 0
        set runs 0
        foreach folder [lsort -dictionary [glob -nocomplain -type d -directory $bench *]] {
            set wall [run_time $folder]
            if {$wall eq ""} {
                continue
            }
            incr runs
            incr total_wall $wall
            set cycles -
            set core -
            set summary [load_summary $folder]
            if {$summary ne ""} {
                lassign $summary cycles core
                incr total_cycles $cycles
                set total_core [expr {$total_core + $core}]
                set core [format %.1f $core]
            }
            puts [format "%-16s %-28s %8d %7s %10s" [file tail $bench] [file tail $folder] $wall $cycles $core]
        }
        if {$runs > 0} {
            puts [format "%-16s %-28s %8d %7s %10s" [file tail $bench] "all $runs runs" $total_wall \
                [expr {$total_cycles > 0 ? $total_cycles : "-"}] [expr {$total_cycles > 0 ? [format %.1f $total_core] : "-"}]]
        }
    }
    return 0
}

exit [main $argv]
