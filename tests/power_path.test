package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer power_path.tcl]

set work [file join $root build tests power_path]
file mkdir $work
set powerpath::run_root $work

proc case {name} {
    return [file join $::root tests cases $name]
}

proc run_tool {args} {
    catch {exec tclsh [file join $::root sizer power_path.tcl] {*}$args 2>@1} output options
    regsub {\nchild process exited abnormally$} $output "" output
    set status 0
    if {[dict get $options -code] != 0} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    return [list $status $output]
}

# A stale output from an earlier run must be gone after a failed one.
proc stale_output {} {
    set path [file join $::work out.figures]
    set channel [open $path w]
    puts $channel "tt {vout_v 9.9}"
    close $channel
    return $path
}

# residuals in percent of a made-up linear pair of capacitors, fixed point at target
proc linear_map {matrix target states} {
    set result {}
    foreach state $states {
        set residual {}
        foreach row $matrix {
            set sum 0.0
            foreach slope $row value $state goal $target {
                set sum [expr {$sum + $slope * ($value - $goal)}]
            }
            lappend residual $sum
        }
        lappend result $residual
    }
    return $result
}

# Newton on a cube root moves away from the root every round, so the
# best round is the first, at scale / 10 percent.
proc cube_root_map {scale states} {
    set result {}
    foreach state $states {
        lassign $state x y
        set offset [expr {$x - 1.8}]
        set sign [expr {$offset < 0 ? -1 : 1}]
        lappend result [list [expr {$scale * $sign * pow(abs($offset), 1.0 / 3)}] [expr {10.0 * ($y - 3.4)}]]
    }
    return $result
}

proc no_root_map {states} {
    incr ::map_calls
    set result {}
    foreach state $states {
        lassign $state x y
        lappend result [list [expr {50.0 + 100.0 * ($x - 1.8) ** 2}] [expr {$y - 3.4}]]
    }
    return $result
}

proc step_map {states} {
    set result {}
    foreach state $states {
        lassign $state x y
        lappend result [list [expr {$x < 1.9 ? -40.0 : 40.0}] [expr {$y - 3.4}]]
    }
    return $result
}

proc near {values targets limit} {
    foreach value $values target $targets {
        if {abs($value - $target) > $limit} {
            return $values
        }
    }
    return ok
}

set capacitors {{-9400.0 9000.0} {9000.0 -9100.0}}
set steps {0.002 0.002}

# Newton core
test newton-1 {a linear pair of capacitors is solved in one or two rounds} -body {
    set solution [powerpath::newton [list linear_map $capacitors {1.813 3.419}] {1.80 3.30} $steps]
    list [expr {[dict get $solution rounds] <= 2}] [near [dict get $solution state] {1.813 3.419} 1e-9]
} -result {1 ok}

test newton-2 {a start on the fixed point takes one round} -body {
    dict get [powerpath::newton [list linear_map $capacitors {1.813 3.419}] {1.813 3.419} $steps] rounds
} -result 1

test newton-3 {a map without a root fails after eight rounds and returns no state} -body {
    set ::map_calls 0
    list [catch {powerpath::newton no_root_map {1.80 3.30} $steps} message options] \
        [dict get $options -errorcode] $::map_calls [string match {no periodic state in 8 rounds*} $message]
} -result {1 {POWERPATH NEWTON} 8 1}

test newton-4 {a best round just past 1% fails} -body {
    powerpath::newton {cube_root_map 10.1} {1.801 3.4} $steps
} -returnCodes error -errorCode {POWERPATH NEWTON} -match glob -result {*the least imbalance was 1.010%*}

test newton-5 {a best round just inside 1% is returned after eight rounds} -body {
    set solution [powerpath::newton {cube_root_map 9.9} {1.801 3.4} $steps]
    list [dict get $solution rounds] [dict get $solution state]
} -result {8 {1.801 3.4}}

test newton-6 {a residual that does not move with the state fails on a singular Jacobian} -body {
    powerpath::newton step_map {1.80 3.30} $steps
} -returnCodes error -errorCode {POWERPATH NEWTON} -match glob -result {singular Jacobian*}

test newton-7 {a map that returns too few residual lists fails} -body {
    powerpath::newton {apply {{states} {return {{0 0}}}}} {1.80 3.30} $steps
} -returnCodes error -errorCode {POWERPATH NEWTON} -result {the map returned 1 residual lists for 3 states}

test newton-8 {a map that returns a word fails} -body {
    powerpath::newton {apply {{states} {return {{0 x} {0 0} {0 0}}}}} {1.80 3.30} $steps
} -returnCodes error -errorCode {POWERPATH NEWTON} -result {the map returned residual 'x', not a number}

# ngspice log
test log-1 {a good one-cycle log reads whole} -body {
    set record [lindex [powerpath::read_log [case power_path_cycle.out] 1 [expr {1 / 13.56e6}]] 0]
    list [dict get $record q_cl] [dict get $record vd_min] [dict get $record p1 close] \
        [dict get $record n1 peak] [dict get $record n1 trip_off]
} -result {-1.08766E-12 -0.123667 1.63114E-08 5.51932E-08 -1}

test log-2 {a run that stopped at half a cycle fails} -body {
    powerpath::read_log [case power_path_cut.out] 1 [expr {1 / 13.56e6}]
} -returnCodes error -errorCode {POWERPATH LOG} -match glob -result {*the run stopped at 3.68731E-08 s, not at 7.37*}

test log-3 {a timestep too small fails even with every line present} -body {
    powerpath::read_log [case power_path_too_small.out] 1 [expr {1 / 13.56e6}]
} -returnCodes error -errorCode {POWERPATH LOG} -match glob -result {*ngspice reports 'doAnalyses: TRAN:  Timestep too small*}

test log-4 {a log without the instants of N1 fails} -body {
    powerpath::read_log [case power_path_no_n1.out] 1 [expr {1 / 13.56e6}]
} -returnCodes error -errorCode {POWERPATH LOG} -match glob -result {*no instants of n1 for cycle 0}

test log-5 {a charge line without a number fails} -body {
    powerpath::read_log [case power_path_no_number.out] 1 [expr {1 / 13.56e6}]
} -returnCodes error -errorCode {POWERPATH LOG} -match glob -result {*no charge line for cycle 0}

test log-6 {a log asked for two cycles but holding one fails} -body {
    powerpath::read_log [case power_path_cycle.out] 2 [expr {1 / 13.56e6}]
} -returnCodes error -errorCode {POWERPATH LOG} -match glob -result {*stopped at 7.37463E-08 s, not at 1.47*}

test log-7 {a missing log fails} -body {
    powerpath::read_log [file join $work absent.out] 1 [expr {1 / 13.56e6}]
} -returnCodes error -errorCode {POWERPATH LOG} -match glob -result {no ngspice log at *absent.out}

test log-8 {a log whose instants carry no peak fails} -body {
    powerpath::read_log [case power_path_no_peak.out] 1 [expr {1 / 13.56e6}]
} -returnCodes error -errorCode {POWERPATH LOG} -match glob -result {*no instants of p1 for cycle 0}

# edge rule
# In the good log every switch closes and peaks below trip_off, so it trips
# at its peak. The errors there are P1 +0.4 and +1.4 ps, N1 +1.2 and +2.3 ps.
set rule_settings [dict create \
    trip_off_v {n1 0.22 p1 0.26} delay_on_ns {n1 3.0 p1 3.0} delay_off_ns {n1 3.0 p1 3.0}]

# the cycle of the good log with some values set, as key list and value pairs
proc record_with {args} {
    set record [lindex [powerpath::read_log [case power_path_cycle.out] 1 [expr {1 / 13.56e6}]] 0]
    foreach {keys value} $args {
        dict set record {*}$keys $value
    }
    return $record
}

proc check_record {args} {
    set worst [powerpath::check_instants $::rule_settings [list [record_with {*}$args]]]
    format %.1f [expr {$worst * 1e12}]
}

test rule-1 {the good log follows the edge rule, worst at the N1 opening} -body {
    check_record
} -result 2.3

test rule-2 {a P1 closing 10.1 ps late fails} -body {
    check_record {p1 close} 1.63211e-8
} -returnCodes error -errorCode {POWERPATH RULE} -result {p1 closing instant in cycle 0 is 10.1 ps off the edge rule (limit 10.0 ps)}

test rule-3 {a P1 closing 10.1 ps early fails} -body {
    check_record {p1 close} 1.63009e-8
} -returnCodes error -errorCode {POWERPATH RULE} -result {p1 closing instant in cycle 0 is -10.1 ps off the edge rule (limit 10.0 ps)}

test rule-4 {P1 closings 9.9 ps late and early pass} -body {
    list [check_record {p1 close} 1.63209e-8] [check_record {p1 close} 1.63011e-8]
} -result {9.9 -9.9}

test rule-5 {an N1 opening 10.1 ps after the peak and delay_off fails} -body {
    check_record {n1 open} 5.82033e-8
} -returnCodes error -errorCode {POWERPATH RULE} -result {n1 opening instant in cycle 0 is 10.1 ps off the edge rule (limit 10.0 ps)}

test rule-6 {an N1 opening 10.1 ps before the peak and delay_off fails} -body {
    check_record {n1 open} 5.81831e-8
} -returnCodes error -errorCode {POWERPATH RULE} -result {n1 opening instant in cycle 0 is -10.1 ps off the edge rule (limit 10.0 ps)}

test rule-7 {N1 openings 9.9 ps late and early pass} -body {
    list [check_record {n1 open} 5.82031e-8] [check_record {n1 open} 5.81833e-8]
} -result {9.9 -9.9}

# The deck takes the peak over the closed time, so a switch that opens while
# its excess still rises has its peak at the opening.
test rule-8 {a P1 that opens before its peak fails} -body {
    check_record {p1 open} 1.78e-8 {p1 peak} 1.78e-8 {p1 x_peak} 0.1831
} -returnCodes error -errorCode {POWERPATH RULE} -result {p1 opening instant in cycle 0 is -3000.0 ps off the edge rule (limit 10.0 ps)}

test rule-9 {an N1 that opens 1 ns after its peak and delay_off fails} -body {
    check_record {n1 open} 5.91932e-8
} -returnCodes error -errorCode {POWERPATH RULE} -result {n1 opening instant in cycle 0 is 1000.0 ps off the edge rule (limit 10.0 ps)}

test rule-10 {a P1 that opens delay_off after its closing, as under the level rule, fails} -body {
    check_record {p1 open} 1.93114e-8
} -returnCodes error -errorCode {POWERPATH RULE} -result {p1 opening instant in cycle 0 is -2027.0 ps off the edge rule (limit 10.0 ps)}

test rule-11 {a P1 that closes above trip_off opens from the falling crossing} -body {
    check_record {p1 x_close} 0.30 {p1 x_peak} 0.32 {p1 trip_off} 1.83338e-8
} -result 6.0

test rule-12 {a P1 that closes above trip_off and opens 1 ns before the crossing and delay_off fails} -body {
    check_record {p1 x_close} 0.30 {p1 x_peak} 0.32 {p1 trip_off} 1.93398e-8
} -returnCodes error -errorCode {POWERPATH RULE} -result {p1 opening instant in cycle 0 is -1000.0 ps off the edge rule (limit 10.0 ps)}

test rule-13 {a P1 that rises through trip_off while closed opens from the falling crossing} -body {
    check_record {p1 x_peak} 0.27 {p1 trip_off} 1.83338e-8
} -result 6.0

test rule-14 {a peak at exactly trip_off counts as above it} -body {
    check_record {p1 x_peak} 0.26 {p1 trip_off} 1.63398e-8
} -returnCodes error -errorCode {POWERPATH RULE} -result {p1 opening instant in cycle 0 is 2000.0 ps off the edge rule (limit 10.0 ps)}

test rule-15 {a peak just below trip_off times the opening from the peak} -body {
    check_record {p1 x_peak} 0.2599 {p1 trip_off} 1.63398e-8
} -result 2.3

test rule-16 {a switch above trip_off without a falling crossing fails} -body {
    check_record {n1 x_peak} 0.23
} -returnCodes error -errorCode {POWERPATH RULE} -result {n1 opened in cycle 0 without its excess falling below trip_off}

test rule-17 {the worst error is the larger, in either order} -body {
    list [check_record {p1 close} 1.63170e-8 {n1 open} 5.81852e-8] \
        [check_record {p1 close} 1.63190e-8 {n1 open} 5.81872e-8]
} -result {-8.0 8.0}

test rule-18 {the worst error is the larger over the cycles, in either order} -body {
    set small [record_with {n1 open} 5.82002e-8]
    set large [record_with {p1 open} 2.13468e-8]
    list [format %.1f [expr {[powerpath::check_instants $rule_settings [list $small $large]] * 1e12}]] \
        [format %.1f [expr {[powerpath::check_instants $rule_settings [list $large $small]] * 1e12}]]
} -result {8.4 8.4}

test rule-19 {a switch still closed at the end of the cycle fails} -body {
    check_record n1_end 1
} -returnCodes error -errorCode {POWERPATH RULE} -result {n1 is still closed at the end of cycle 0}

test rule-20 {a switch that never closed fails} -body {
    check_record {p1 close} -1
} -returnCodes error -errorCode {POWERPATH RULE} -result {p1 has no complete gate pulse in cycle 0}

test rule-21 {a switch without a peak fails} -body {
    check_record {n1 peak} -1
} -returnCodes error -errorCode {POWERPATH RULE} -result {n1 has no complete gate pulse in cycle 0}

test rule-22 {a peak that is not a number fails} -body {
    check_record {p1 peak} 1.8e-8x
} -returnCodes error -errorCode {POWERPATH RULE} -result {instants of p1 in cycle 0 have no number for peak}

test rule-23 {instants without x_peak fail} -body {
    set record [record_with]
    dict unset record p1 x_peak
    powerpath::check_instants $rule_settings [list $record]
} -returnCodes error -errorCode {POWERPATH RULE} -result {instants of p1 in cycle 0 have no number for x_peak}

test rule-24 {a cycle without the instants of N1 fails} -body {
    set record [record_with]
    dict unset record n1
    powerpath::check_instants $rule_settings [list $record]
} -returnCodes error -errorCode {POWERPATH RULE} -result {no instants of n1 in cycle 0}

# figures
proc cycle {q_cin q_cl vd_min x_p1_max} {
    return [dict create q_cin $q_cin q_cl $q_cl q_load 5e-10 \
        p1_ahead 5e-10 p1_back 1e-11 n1_ahead 4e-10 n1_back 2e-12 \
        vd_min $vd_min x_p1_max $x_p1_max p1_end 0 n1_end 0]
}

test figures-1 {the balance is the C_IN imbalance when it is the larger} -body {
    dict get [powerpath::figures {1.8 3.4} [list [cycle 2e-12 -1e-12 -0.2 0.4]]] balance_pct
} -result 0.400

test figures-2 {the balance is the C_L imbalance when it is the larger} -body {
    dict get [powerpath::figures {1.8 3.4} [list [cycle -1e-12 -3e-12 -0.2 0.4]]] balance_pct
} -result 0.600

test figures-3 {peaks are the mean of the cycles, reverse shares their sums} -body {
    set figures [powerpath::figures {1.81234 3.41876} [list \
        [cycle 0 0 -0.181 0.381] [cycle 0 0 -0.192 0.392] [cycle 0 0 -0.203 0.403] [cycle 0 0 -0.214 0.414]]]
    dict with figures {}
    list $v_cin_v $vout_v $dv_n1_v $dv_p1_v $n1_reverse_pct $p1_reverse_pct
} -result {1.8123 3.4188 0.1975 0.3975 0.500 2.000}

test figures-4 {an imbalance just past 1% fails} -body {
    powerpath::figures {1.8 3.4} [list [cycle 5.0005e-12 0 -0.2 0.4]]
} -returnCodes error -errorCode {POWERPATH BALANCE} -match glob -result {imbalance 1.000% of the load charge*}

test figures-5 {an imbalance just inside 1% passes} -body {
    dict get [powerpath::figures {1.8 3.4} [list [cycle 0 -4.9995e-12 -0.2 0.4]]] balance_pct
} -result 1.000

# deck
test deck-1 {the deck names the corner's section, temperature and finger counts} -body {
    set settings [powerpath::read_sizing [case power_path_good.sizing] ss_hot]
    set text [powerpath::deck $settings {1.75 3.2} 1]
    list [regexp -line {^\.lib \S+/sky130A/libs\.tech/combined/sky130\.lib\.spice ss$} $text] \
        [regexp -line {^\.temp 100$} $text] \
        [regexp {n1_fingers=44 p1_fingers=76} $text] \
        [regexp -line {sink=0.00065$} $text] \
        [regexp {v_cin0=1.75 vout0=3.2 cycles=1} $text] \
        [regexp {edge=5e-11 blank=5e-11} $text] \
        [regexp {@[A-Z_0-9]+@} $text]
} -result {1 1 1 1 1 1 0}

test deck-2 {a bench with a name the tool does not fill in fails} -setup {
    set saved $powerpath::bench
    set powerpath::bench [file join $work extra.sp]
    set channel [open $powerpath::bench w]
    puts $channel "* extra\n.param extra=@EXTRA@\n.end"
    close $channel
} -body {
    powerpath::deck [powerpath::read_sizing [case power_path_good.sizing] tt] {1.8 3.3} 1
} -cleanup {
    set powerpath::bench $saved
} -returnCodes error -errorCode {POWERPATH BENCH} -match glob -result {*extra.sp: @EXTRA@ is not filled in}

# driver
test driver-1 {a missing sizing file fails and leaves no output} -body {
    set output [stale_output]
    concat [run_tool [case power_path_absent.sizing] $output tt] [file exists $output]
} -match glob -result {1 {power_path: no sizing file at *power_path_absent.sizing} 0}

test driver-2 {a garbled sizing file fails and leaves no output} -body {
    set output [stale_output]
    concat [run_tool [case power_path_garbled.sizing] $output tt] [file exists $output]
} -match glob -result {1 {power_path: *power_path_garbled.sizing is not a dict file:*} 0}

test driver-3 {a sizing file without ss_hot at 500 ohm fails and leaves no output} -body {
    set output [stale_output]
    concat [run_tool [case power_path_no_load.sizing] $output tt ss_hot] [file exists $output]
} -match glob -result {1 {power_path: *power_path_no_load.sizing has no figures for ss_hot at loads 500} 0}

test driver-3a {a sizing file without the gate edge fails and leaves no output} -body {
    set output [stale_output]
    concat [run_tool [case power_path_no_edge.sizing] $output tt] [file exists $output]
} -match glob -result {1 {power_path: *power_path_no_edge.sizing: inputs has no gate_edge_ns} 0}

test driver-3b {a gate edge under 10 ps fails} -body {
    powerpath::read_sizing [case power_path_short_edge.sizing] tt
} -returnCodes error -match glob -result {*gate_edge_ns must be a number from 0.01 to 2 ns, not '0.005'}

test driver-4 {kit nokit fails and leaves no output} -body {
    set output [stale_output]
    concat [run_tool [case power_path_nokit.sizing] $output tt] [file exists $output]
} -match glob -result {1 {power_path: *power_path_nokit.sizing names kit 'nokit', but the only kit known here is sky130} 0}

test driver-5 {a corner the sizing file does not list fails} -body {
    set output [stale_output]
    concat [run_tool [case power_path_good.sizing] $output tt fs_hot] [file exists $output]
} -match glob -result {1 {power_path: *power_path_good.sizing has no corner fs_hot under corners} 0}

test driver-6 {PDK_ROOT unset fails before any run} -body {
    set output [stale_output]
    catch {exec env -u PDK_ROOT tclsh [file join $root sizer power_path.tcl] [case power_path_good.sizing] $output tt 2>@1} message
    regsub {\nchild process exited abnormally$} $message "" message
    list $message [file exists $output]
} -result {{power_path: PDK_ROOT is not set, so the sky130 models cannot be found} 0}

test driver-7 {too few arguments print the usage} -body {
    run_tool [case power_path_good.sizing] out.figures
} -result {2 {usage: tclsh sizer/power_path.tcl SIZING OUTPUT CORNER...}}

test driver-8 {an output that names the sizing file is refused and the file kept} -body {
    set sizing [file join $work copy.sizing]
    file copy -force [case power_path_good.sizing] $sizing
    concat [run_tool $sizing $sizing tt] [file exists $sizing]
} -result {2 {power_path: the output must not be the sizing file} 1}

# one-cycle runs in ngspice, about 5 s each, kept by name for the next test
proc one_cycle {name settings state} {
    if {![info exists ::cycles($name)]} {
        set logs [powerpath::run_jobs $settings [list [list [file join $::work $name] 1 $state]]]
        set ::cycles($name) [powerpath::read_log [lindex $logs 0] 1 [expr {1 / 13.56e6}]]
    }
    return $::cycles($name)
}

test ngspice-1 {one cycle at tt from the provisional start opens both switches from their trip_off crossings} -body {
    set settings [powerpath::read_sizing [case power_path_good.sizing] tt]
    set records [one_cycle one_cycle $settings {1.80 3.30}]
    set worst [powerpath::check_instants $settings $records]
    lassign [powerpath::imbalance [lindex $records 0]] cin cl
    set p1 [dict get [lindex $records 0] p1]
    set n1 [dict get [lindex $records 0] n1]
    list [expr {abs($worst) <= $powerpath::instant_tolerance_s}] [expr {$cin < -100 && $cl > 100}] \
        [expr {[dict get $p1 x_close] > 0.26}] \
        [expr {[dict get $n1 x_close] < 0.22 && [dict get $n1 x_peak] > 0.22}]
} -result {1 1 1 1}

test ngspice-2 {one cycle at the chosen widths, tt, opens both switches delay_off after their peaks} -body {
    set settings [powerpath::read_sizing [case power_path_design.sizing] tt]
    set records [one_cycle design $settings {1.8803 3.69267}]
    set worst [powerpath::check_instants $settings $records]
    set p1 [dict get [lindex $records 0] p1]
    set n1 [dict get [lindex $records 0] n1]
    list [expr {abs($worst) <= $powerpath::instant_tolerance_s}] \
        [expr {[dict get $p1 x_peak] < 0.26 && [dict get $p1 peak] - [dict get $p1 close] > 1e-9}] \
        [expr {[dict get $n1 x_peak] < 0.22 && [dict get $n1 peak] - [dict get $n1 close] > 0.5e-9}]
} -result {1 1 1}

# N1 is made to close about 80 ps before its peak, with the delay rounded to
# 10 ps, so that its gate edge dents the excess just before the peak. With
# the blanking it still trips at the peak, and without it the dent trips it
# early.
test ngspice-3 {an N1 closing about 80 ps before its peak trips at the peak only with the blanking} -setup {
    set saved $powerpath::blanking
} -body {
    set settings [powerpath::read_sizing [case power_path_design.sizing] tt]
    set n1 [dict get [lindex [one_cycle design $settings {1.8803 3.69267}] 0] n1]
    set delay [expr {round(([dict get $n1 peak] - [dict get $n1 trip_on] - 80e-12) * 1e11) / 100.0}]
    dict set settings delay_on_ns n1 $delay
    set blanked [powerpath::check_instants $settings [one_cycle near_peak $settings {1.8803 3.69267}]]
    set powerpath::blanking 0
    catch {powerpath::check_instants $settings [one_cycle near_peak_raw $settings {1.8803 3.69267}]} raw options
    list $delay [expr {abs($blanked) <= $powerpath::instant_tolerance_s}] [dict get $options -errorcode] \
        [regexp {^n1 opening instant in cycle 0 is -[4-9][0-9]\.[0-9] ps off the edge rule} $raw]
} -cleanup {
    set powerpath::blanking $saved
} -result {3.99 1 {POWERPATH RULE} 1}

cleanupTests
