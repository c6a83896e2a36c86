package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench load_measure.tcl]
source [file join $root bench load.tcl]

proc case {name} {
    return [file join $::root tests cases $name]
}

# Synthetic waveforms
#
# Two cycles of 100 ns, with breakpoints in ns. VD is a triangle from 5.6 V at
# 20 ns to -0.4 V at 70 ns, P1's gate is low from 16 to 24 ns and N1's gate
# high from 66 to 74 ns, each with 4 ns edges. A 3.6 V VOUT puts the window
# of P1 at 12.4 to 28.6 ns and that of N1 at 62.4 to 78.6 ns, and each off
# window lasts 82.8 ns. P1 and N1 each pass a triangle of 0.875 nC, which
# balances the 0.8 nC of the load, 25 pC of VDDA and 50 pC of VDRV a cycle.
set defaults {
    vin {0 1.0 200 1.0}
    vd {0 3.2 20 5.6 70 -0.4 120 5.6 170 -0.4 200 3.2}
    vout {0 3.6 200 3.6}
    gn {0 0 62 0 66 3.6 74 3.6 78 0 162 0 166 3.6 174 3.6 178 0 200 0}
    gp {0 3.6 12 3.6 16 0 24 0 28 3.6 112 3.6 116 0 124 0 128 3.6 200 3.6}
    vnw {0 3.6 200 3.6}
    p1_peak 0.21875
    n1_peak 0.21875
    vdda 0.25e-3
    vdrv 0.3e-3
    drive_spike 5e-3
    load 8e-3
    source 35e-3
}
set settings {period 100e-9 c_in 100e-9 c_load 1e-6}

# value of a list of breakpoints at time, zero outside it
proc breakpoint_value {points time} {
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {$time >= $t0 && $time <= $t1} {
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return 0.0
}

# A waveform dict as read_waveform returns it, from the defaults with some
# changed. extra holds name and breakpoint pairs, added to those signals.
proc synthetic {{changes {}} {extra {}}} {
    set p [dict merge $::defaults $changes]
    dict with p {}
    set parts [dict create \
        vin [list $vin] vd [list $vd] vout [list $vout] gn [list $gn] gp [list $gp] vnw [list $vnw] \
        vdda [list [list 0 $vdda 200 $vdda]] vdrv [list [list 0 $vdrv 200 $vdrv]] \
        load [list [list 0 $load 200 $load]] source [list [list 0 [expr {-$source}] 200 [expr {-$source}]]] \
        vout_pin {} vd_pin {}]
    foreach c {0 100} {
        set p1 [list [expr {$c + 16}] 0 [expr {$c + 20}] $p1_peak [expr {$c + 24}] 0]
        dict lappend parts vout_pin $p1
        dict lappend parts vd_pin $p1 [list [expr {$c + 66}] 0 [expr {$c + 70}] [expr {-$n1_peak}] [expr {$c + 74}] 0]
        foreach edge {12 62} {
            dict lappend parts vdrv [list [expr {$c + $edge}] 0 [expr {$c + $edge + 2}] $drive_spike [expr {$c + $edge + 4}] 0]
        }
    }
    foreach {name points} $extra {
        dict lappend parts $name $points
    }

    set grid {0 100 200}
    dict for {name list} $parts {
        foreach points $list {
            lappend grid {*}[dict keys $points]
        }
    }
    set grid [lsort -real -unique $grid]
    set data [dict create time [lmap t $grid {expr {$t * 1e-9}}]]
    dict for {name list} $parts {
        dict set data $name [lmap t $grid {
            set sum 0.0
            foreach points $list {
                set sum [expr {$sum + [breakpoint_value $points $t]}]
            }
            set sum
        }]
    }
    return $data
}

proc figures {{changes {}} {extra {}} {more_settings {}}} {
    loadmeasure::figures [synthetic $changes $extra] [dict merge $::settings $more_settings] 2
}

# selected figures, each within a part in a million of its hand value
proc check {figures expected} {
    set misses {}
    dict for {name value} $expected {
        set got [dict get $figures $name]
        if {abs($got - $value) > 1e-6 * max(abs($value), 1e-3)} {
            lappend misses $name $got
        }
    }
    if {$misses eq ""} {
        return ok
    }
    return $misses
}

# error code and message of a script that must fail
proc fails {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return [list passed $message]
    }
    return [list [dict get $options -errorcode] $message]
}

# means
test load-1 {VOUT, VDDA and VDRV means} -body {
    check [figures] {vout_v 3.6 control_ua 250 drive_ua 500}
} -result ok

# energy
# The source gives 7 nJ and the load takes 3.6 V * 8 mA * 200 ns = 5.76 nJ.
test load-2 {PCE with no change of stored energy} -body {
    check [figures] {pce_pct 82.28571428571 drift_pct 0}
} -result ok

# With C_IN = 1 nF and C_L = 10 nF, V_CIN going from 2.2 to 2.3 V stores
# 0.225 nJ and VOUT going from 3.6 to 3.62 V stores 0.722 nJ. The load takes
# 8 mA * 721 V ns = 5.768 nJ.
test load-3 {PCE and drift as stored energy grows} -body {
    check [figures {vd {0 3.2 20 5.6 70 -0.4 120 5.6 170 -0.4 200 3.3} vout {0 3.6 100 3.6 200 3.62}} {} \
        {c_in 1e-9 c_load 10e-9}] \
        [dict create vout_v 3.605 pce_pct [expr {100 * 5.768 / (7 - 0.947)}] drift_pct [expr {100 * 0.947 / 7}]]
} -result ok

# VOUT falling to 3.58 V gives back 0.718 nJ, less the 0.225 nJ that C_IN
# stores, and the load takes 8 mA * 719 V ns = 5.752 nJ.
test load-4 {drift is the magnitude of a loss of stored energy} -body {
    check [figures {vd {0 3.2 20 5.6 70 -0.4 120 5.6 170 -0.4 200 3.3} vout {0 3.6 100 3.6 200 3.58}} {} \
        {c_in 1e-9 c_load 10e-9}] \
        [dict create vout_v 3.595 pce_pct [expr {100 * 5.752 / (7 + 0.493)}] drift_pct [expr {100 * 0.493 / 7}]]
} -result ok

# balance
test load-5 {a balanced pair reads zero on both capacitors} -body {
    check [figures] {balance_pct 0 cin_pct 0 cl_pct 0}
} -result ok

# N1 passes 40 pC a cycle more than P1 takes from C_IN, and VDDA draws
# 20 pC a cycle more from C_L, against 0.8 nC of load.
test load-6 {balance is C_IN's imbalance where it is the larger} -body {
    check [figures {n1_peak 0.22875 vdda 0.45e-3}] {balance_pct 5 cin_pct 5 cl_pct -2.5 control_ua 450}
} -result ok

# N1 passes 20 pC a cycle less, and VDDA draws 40 pC a cycle more.
test load-7 {balance is C_L's imbalance where it is the larger} -body {
    check [figures {n1_peak 0.21375 vdda 0.65e-3}] {balance_pct 5 cin_pct -2.5 cl_pct -5}
} -result ok

# pulses
test load-8 {one pulse a cycle on each switch} -body {
    check [figures] {n1_pulses 1 p1_pulses 1}
} -result ok

# Each gate starts inside a pulse, so it has three opening edges in the two
# cycles and two closing ones.
test load-9 {pulses count closing edges, N1 rising and P1 falling} -body {
    check [figures {
        gn {0 3.6 2 3.6 6 0 62 0 66 3.6 74 3.6 78 0 162 0 166 3.6 174 3.6 178 0 200 0}
        gp {0 0 2 0 6 3.6 12 3.6 16 0 24 0 28 3.6 112 3.6 116 0 124 0 128 3.6 200 3.6}
    }] {n1_pulses 1 p1_pulses 1}
} -result ok

# reverse charge
test load-10 {no reverse charge reads zero} -body {
    check [figures] {n1_reverse_pct 0 p1_reverse_pct 0}
} -result ok

# In the second cycle each switch gives back 4 pC during its closing edge and
# 3 pC in the tail after its opening edge, against 1.75 nC forward.
test load-11 {reverse current inside a window counts, from the closing edge to the tail} -body {
    check [figures {} {
        vd_pin {162.6 0 163 0.01 163.4 0} vd_pin {177.8 0 178.1 0.01 178.4 0}
        vout_pin {112.6 0 113 -0.01 113.4 0} vd_pin {112.6 0 113 -0.01 113.4 0}
        vout_pin {127.8 0 128.1 -0.01 128.4 0} vd_pin {127.8 0 128.1 -0.01 128.4 0}
    }] {n1_reverse_pct 0.4 p1_reverse_pct 0.4}
} -result ok

test load-12 {reverse current just outside a window does not count} -body {
    check [figures {} {
        vd_pin {160 0 161 0.01 162 0} vd_pin {179 0 179.5 0.01 180 0}
        vout_pin {110 0 111 -0.01 112 0} vd_pin {110 0 111 -0.01 112 0}
        vout_pin {129 0 129.5 -0.01 130 0} vd_pin {129 0 129.5 -0.01 130 0}
    }] {n1_reverse_pct 0 p1_reverse_pct 0}
} -result ok

# P1 passes 10 mA forward through both pins inside N1's window, and N1
# passes 10 mA forward through the VD pin alone inside P1's.
test load-13 {each switch's current leaves out the other's inside its window} -body {
    check [figures {} {
        vout_pin {175 0 175.5 0.01 176 0} vd_pin {175 0 175.5 0.01 176 0}
        vd_pin {124.5 0 125 -0.01 125.5 0}
    }] {n1_reverse_pct 0 p1_reverse_pct 0}
} -result ok

# off windows
# A leak over 15 ns of the 82.8 ns off window: 55.2 uA reads as 10 uA and
# 27.6 uA as 5 uA. P1's leak runs through both pins, N1's through VD only.
test load-14 {off-window current is P1's where it is the larger} -body {
    check [figures {} {
        vout_pin {35 0 40 55.2e-6 50 55.2e-6 55 0} vd_pin {35 0 40 55.2e-6 50 55.2e-6 55 0}
        vd_pin {135 0 140 -27.6e-6 150 -27.6e-6 155 0}
    }] {offwindow_ua 10}
} -result ok

test load-15 {off-window current is N1's magnitude where it is the larger} -body {
    check [figures {} {
        vout_pin {35 0 40 -27.6e-6 50 -27.6e-6 55 0} vd_pin {35 0 40 -27.6e-6 50 -27.6e-6 55 0}
        vd_pin {135 0 140 55.2e-6 150 55.2e-6 155 0}
    }] {offwindow_ua 10}
} -result ok

test load-16 {each switch's off-window mean with its sign} -body {
    set data [synthetic {} {
        vout_pin {35 0 40 55.2e-6 50 55.2e-6 55 0} vd_pin {35 0 40 55.2e-6 50 55.2e-6 55 0}
        vd_pin {135 0 140 27.6e-6 150 27.6e-6 155 0}
    }]
    list [format %.4f [expr {1e6 * [loadmeasure::off_window $data p1 3.6 0 200e-9]}]] \
        [format %.4f [expr {1e6 * [loadmeasure::off_window $data n1 3.6 0 200e-9]}]]
} -result {10.0000 -5.0000}

# ripple
# The cycles ripple by 40 and 50 mV about different levels, 65 mV in all.
test load-17 {ripple is the second cycle's where it is the larger} -body {
    check [figures {vout {0 3.59 16 3.57 24 3.61 116 3.585 124 3.635 200 3.61}}] {ripple_mv 50}
} -result ok

test load-18 {ripple is the first cycle's where it is the larger} -body {
    check [figures {vout {0 3.59 16 3.565 24 3.615 116 3.59 124 3.63 200 3.61}}] {ripple_mv 50}
} -result ok

# integrals
set zigzag {time {0 1 3} x {2 -2 2}}

test load-19 {positive and negative parts across zero crossings} -body {
    lmap part {all positive negative} {loadmeasure::integrate $zigzag x 0 3 {} $part}
} -result {0.0 1.5 1.5}

test load-20 {parts from and to times between samples} -body {
    lmap part {all positive negative} {loadmeasure::integrate $zigzag x 0.25 2.5 {} $part}
} -result {-1.125 0.375 1.5}

# waveform files
test load-21 {a waveform file reads into our names} -body {
    set data [loadmeasure::read_waveform [case load/good.txt]]
    list [lmap value [dict get $data vd_pin] {expr {$value * 1e3}}] [lmap value [dict get $data vout_pin] {expr {$value * 1e3}}] \
        [lmap value [dict get $data source] {expr {$value * 1e3}}] [llength [dict get $data time]]
} -result {{0.0 1.5 3.0} {0.0 1.2 2.4} {-35.0 -35.0 -35.0} 3}

test load-22 {a missing waveform file fails} -body {
    fails {loadmeasure::read_waveform [case load/absent.txt]}
} -match glob -result {{LOADMEASURE WAVEFORM} {no waveform file at *absent.txt}}

test load-23 {a waveform of one sample fails} -body {
    fails {loadmeasure::read_waveform [case load/short.txt]}
} -match glob -result {{LOADMEASURE WAVEFORM} {*holds 2 lines, too few*}}

test load-24 {an unknown column fails} -body {
    fails {loadmeasure::read_waveform [case load/unknown_column.txt]}
} -match glob -result {{LOADMEASURE WAVEFORM} {*has the column 'v(xavd.cal)'*}}

test load-25 {a missing column fails} -body {
    fails {loadmeasure::read_waveform [case load/missing_column.txt]}
} -match glob -result {{LOADMEASURE WAVEFORM} {*has no column for source}}

test load-26 {a value that is not a number fails} -body {
    fails {loadmeasure::read_waveform [case load/not_number.txt]}
} -match glob -result {{LOADMEASURE WAVEFORM} {*line 3 holds 'nan', not a number}}

test load-27 {a time that repeats fails} -body {
    fails {loadmeasure::read_waveform [case load/time_repeats.txt]}
} -match glob -result {{LOADMEASURE WAVEFORM} {*line 4: time 1.000000000000e-09 does not follow*}}

test load-28 {a short line fails} -body {
    fails {loadmeasure::read_waveform [case load/short_line.txt]}
} -match glob -result {{LOADMEASURE WAVEFORM} {*line 3 has 11 values, not 13}}

# figures that cannot be taken
test load-29 {two cycles of waveform asked for three fails} -body {
    fails {loadmeasure::figures [synthetic] $settings 3}
} -match glob -result {{LOADMEASURE RANGE} *}

set stuck {gn {0 0 62 0 66 3.6 74 3.6 78 0 162 0 166 3.6 200 3.6}}

test load-30 {a gate that closes and never opens fails its pulses} -body {
    fails {loadmeasure::pulses [synthetic $stuck] n1 3.6 0 200e-9}
} -match glob -result {{LOADMEASURE PULSE} {N1 closes at *}}

test load-31 {figures clip a gate still closed at the end and say so} -body {
    set result [figures $stuck]
    list [format %.1f [expr {[lindex [dict get $result n1 windows] end end] * 1e9}]] [dict get $result notes]
} -result {200.0 {{N1 is still closed at the end of the measured cycles}}}

test load-32 {an off window needs two pulses} -body {
    fails {loadmeasure::off_window [synthetic] n1 3.6 0 100e-9}
} -match glob -result {{LOADMEASURE OFFWINDOW} {N1 has 1 pulses*}}

# VD falls on after N1's first window, so it never rises past its level there.
set falling {vd {0 3.2 20 5.6 70 -0.4 200 -9.0}}

test load-33 {an off window needs VD to leave its level and come back} -body {
    fails {loadmeasure::off_window [synthetic $falling] n1 3.6 0 200e-9}
} -match glob -result {{LOADMEASURE OFFWINDOW} {VD does not leave * and come back*}}

test load-34 {figures leave out an off window that cannot be taken and say why} -body {
    set result [figures $falling]
    list [dict exists $result offwindow_ua] [dict exists $result pce_pct] [dict get $result notes]
} -match glob -result {0 1 {{VD does not leave * and come back between the pulses of N1*}}}

test load-35 {no load charge fails} -body {
    fails {figures {load 0.0}}
} -match glob -result {{LOADMEASURE CHARGE} *}

test load-36 {no source energy fails} -body {
    fails {figures {source 0.0}}
} -match glob -result {{LOADMEASURE ENERGY} *}

# settings of the bench driver
set environment [dict create \
    SIGNOFF_HEADER [case load/models.spice] SIGNOFF_NETLIST [case load/avd.spice] \
    SIGNOFF_DIR [file join $root build tests load] SIGNOFF_CORNER tt SIGNOFF_FIN 13.56e6 SIGNOFF_VDD 2.0]

test load-37 {settings from a full environment} -body {
    set settings [load::settings load_500 $environment]
    list [dict get $settings r_load] [dict get $settings corner] [dict get $settings seed] \
        [format %.4f [expr {[dict get $settings period] * 1e9}]]
} -result {500 tt {} 73.7463}

test load-38 {a missing SIGNOFF_HEADER fails} -body {
    fails {load::settings load_500 [dict remove $environment SIGNOFF_HEADER]}
} -match glob -result {{LOAD ENVIRONMENT} {SIGNOFF_HEADER is not set*}}

test load-39 {a SIGNOFF_FIN that is not a number fails} -body {
    fails {load::settings load_500 [dict replace $environment SIGNOFF_FIN 13.56MHz]}
} -match glob -result {{LOAD ENVIRONMENT} {SIGNOFF_FIN is '13.56MHz', not a positive number}}

test load-40 {an unknown bench fails} -body {
    fails {load::settings load_999 $environment}
} -match glob -result {{LOAD USAGE} {no load testbench 'load_999'*}}

# start points
proc start_from {settings {samples load/mc_start}} {
    set saved [list $load::start_file $load::sizing_file $load::solutions $load::sample_starts]
    set load::start_file [case load/avd.start]
    set load::sizing_file [case load/avd.sizing]
    set load::solutions [case load/no_solutions]
    set load::sample_starts [case $samples]
    try {
        return [load::start $settings]
    } finally {
        lassign $saved load::start_file load::sizing_file load::solutions load::sample_starts
    }
}

test load-41 {a corner starts from its row, V_CIN first} -body {
    set begin [start_from {bench load_500 corner tt seed {}}]
    list [dict get $begin state] [dict get $begin jacobian]
} -result {{1.858229 3.590607} {{-2604.9 1413.9} {1513.7 -1519.9}}}

test load-42 {a corner without a row fails} -body {
    fails {start_from {bench load_500 corner ss_cold seed {}}}
} -match glob -result {{LOAD START} {*has no row for load_500 ss_cold 42 45*}}

test load-43 {a row short of a value fails} -body {
    fails {start_from {bench load_500 corner ss_hot seed {}}}
} -match glob -result {{LOAD START} {*does not match the columns*}}

test load-44 {a row with a word fails} -body {
    fails {start_from {bench load_500 corner ff_hot seed {}}}
} -match glob -result {{LOAD START} {*has no number for v_cin_v}}

test load-45 {a mismatch sample starts from the solution at tt} -body {
    set begin [start_from {bench load_500 corner tt seed 7}]
    list [dict get $begin state] [dict get $begin jacobian]
} -result {{1.861204 3.587113} {{-2511.3 1398.2} {1490.6 -1502.4}}}

test load-46 {a mismatch sample without a solution at tt fails} -body {
    fails {start_from {bench load_500 corner tt seed 7} load/no_samples}
} -match glob -result {{LOAD START} {a mismatch sample starts from the solution at tt*}}

test load-56 {a mismatch sample starts with the nodes and the operating point at tt} -body {
    set begin [start_from {bench load_500 corner tt seed 7}]
    list [dict get $begin nodes] [dict get $begin operating_point]
} -result {{xavd.xcmp_p.bias_sp 1.65 xavd.xstartup.n_foot 2.35} {xavd.xcmp_p.bias_sp 1.68 xavd.xstartup.n_foot 0.0}}

test load-57 {a solution at tt without its operating point fails} -body {
    fails {start_from {bench load_500 corner tt seed 7} load/no_operating_point}
} -match glob -result {* {*load_500.dict: no operating_point}}

test load-58 {a node without its voltage in the solution at tt fails} -body {
    fails {start_from {bench load_500 corner tt seed 7} load/bad_nodes}
} -match glob -result {{LOAD START} {*nodes is not a list of pairs of a node and a voltage}}

test load-59 {a corner starts with no nodes} -body {
    dict get [start_from {bench load_500 corner tt seed {}}] nodes
} -result {}

# start nodes of a mismatch sample: its own operating point moved as at tt
test load-60 {each node moves from the sample's operating point as it moved at tt} -body {
    # bias_sp falls by 30 mV at tt and n_foot rises by 2.35 V
    set own {xavd.xstartup.n_foot 0.01 xavd.xcmp_p.bias_sp 1.70 xavd.extra 9.0}
    dict map {name value} [load::start_nodes $own {xavd.xcmp_p.bias_sp 1.65 xavd.xstartup.n_foot 2.35} \
        {xavd.xcmp_p.bias_sp 1.68 xavd.xstartup.n_foot 0.0}] {format %.4f $value}
} -result {xavd.xcmp_p.bias_sp 1.6700 xavd.xstartup.n_foot 2.3600}

test load-61 {a node missing from the operating point at tt fails} -body {
    fails {load::start_nodes {xavd.a 1.0 xavd.b 2.0} {xavd.a 1.5 xavd.b 2.5} {xavd.a 1.2}}
} -result {{LOAD START} {xavd.b is not in the operating point at tt}}

test load-62 {a node missing from the sample's operating point fails} -body {
    fails {load::start_nodes {xavd.b 2.0} {xavd.a 1.5 xavd.b 2.5} {xavd.a 1.2 xavd.b 2.2}}
} -result {{LOAD START} {xavd.a is not in the operating point of the sample}}

# node files of wrnodev
test load-63 {nodes of the doubler from a file of ngspice} -body {
    # tests/fixtures/wrnodev.ic was written by ngspice-45 from
    # tests/cases/load/wrnodev.sp at 100.1 ns
    load::read_nodes [file join $root tests fixtures wrnodev.ic] 100e-9 0.11e-9
} -result {xavd.mid 0.438352}

test load-64 {a file recorded just past the window fails} -body {
    fails {load::read_nodes [file join $root tests fixtures wrnodev.ic] 100e-9 0.09e-9}
} -match glob -result {{LOAD RUN} {*was recorded at 1.001e-07 s, not within 0.09e-9 s after 100e-9 s}}

test load-65 {a file recorded before the time fails} -body {
    fails {load::read_nodes [file join $root tests fixtures wrnodev.ic] 100.11e-9 1e-9}
} -match glob -result {{LOAD RUN} {*was recorded at 1.001e-07 s, not within*}}

test load-66 {the deck's own nodes, top nodes and inner nodes of devices are left out} -body {
    load::read_nodes [case load/nodes/mixed.ic] 200e-9 1e-9
} -result {xavd.xcmp_p.bias_sp 1.67857 xavd.xstartup.n_foot 2.3506}

test load-67 {a voltage that is not a number fails} -body {
    fails {load::read_nodes [case load/nodes/garbled.ic] 200e-9 1e-9}
} -match glob -result {{LOAD RUN} {*cannot read the line '.ic v(xavd.xstartup.n_foot) = two'}}

test load-68 {a file without the time of recording fails} -body {
    fails {load::read_nodes [case load/nodes/no_time.ic] 200e-9 1e-9}
} -match glob -result {{LOAD RUN} {*gives no time at which it was recorded}}

test load-69 {a file without a node of the doubler fails} -body {
    fails {load::read_nodes [case load/nodes/outside.ic] 200e-9 1e-9}
} -match glob -result {{LOAD RUN} {*holds no node of the doubler}}

test load-70 {a missing file fails} -body {
    fails {load::read_nodes [case load/nodes/none.ic] 200e-9 1e-9}
} -match glob -result {{LOAD RUN} {no node file at *}}

test load-71 {a sample's deck sets its start nodes and a corner's sets none} -body {
    set settings [load::settings load_500 $environment]
    set sample [load::deck $settings {1.8 3.5} {xavd.xcmp_p.bias_sp 1.67 xavd.xstartup.n_foot 2.36}]
    set corner [load::deck $settings {1.8 3.5}]
    list [regexp -all -line {^\.ic v\(xavd\.[^)]+\)=[0-9.]+$} $sample] \
        [regexp -line {^\.ic v\(xavd\.xstartup\.n_foot\)=2\.36$} $sample] \
        [regexp -all -line {^\.ic v\(xavd\.[^)]+\)=} $corner] \
        [regexp -line {^\* a corner starts from the operating point$} $corner]
} -result {2 1 0 1}

# forward bias of P1's junctions on its well
test load-47 {the well lags VD by 2 V at the peak of VD} -body {
    check [figures {} {} {period 100e-9 c_in 100e-9 c_load 1e-6}] {well_forward_v 2.0}
} -result ok
test load-48 {a well above VD and VOUT puts no junction forward} -body {
    check [figures {vnw {0 6.0 200 6.0}} {} {period 100e-9 c_in 100e-9 c_load 1e-6}] {well_forward_v -0.4}
} -result ok

# balance per cycle
test load-49 {an imbalance that alternates between the cycles still counts} -body {
    # P1 passes 43.75 pC more in the first cycle and as much less in the
    # second, 5.47% of the 0.8 nC load charge, so the sum over both cycles
    # balances while each cycle does not
    set extra [list vout_pin {16 0 20 0.0109375 24 0 116 0 120 -0.0109375 124 0} \
        vd_pin {16 0 20 0.0109375 24 0 116 0 120 -0.0109375 124 0}]
    set result [figures {} $extra {period 100e-9 c_in 100e-9 c_load 1e-6}]
    list [format %.4f [dict get $result balance_pct]] [format %.4f [dict get $result cin_pct]]
} -result {5.4688 0.0000}

# arguments of the bench driver; a refused run prints its usage and returns 2
set usage "usage: tclsh bench/load.tcl BENCH *"

test load-50 {a free run of two cycles is refused} -body {
    load::main {load_500 --free 2} $environment
} -match glob -errorOutput $usage -result 2

test load-51 {a free run of a word of cycles is refused} -body {
    load::main {load_500 --free many} $environment
} -match glob -errorOutput $usage -result 2

test load-52 {a second argument other than --free is refused} -body {
    load::main {load_500 --long 4068} $environment
} -match glob -errorOutput $usage -result 2

test load-53 {no bench at all is refused} -body {
    load::main {} $environment
} -match glob -errorOutput $usage -result 2

test load-54 {a free run of a mismatch sample fails before any simulation} -body {
    load::main {load_500 --free 10} [dict replace $environment SIGNOFF_SEED 7]
} -match glob -errorOutput "load: a free run is not made for mismatch samples*" -result 1

test load-55 {a free run of an unknown bench fails} -body {
    load::main {load_999 --free 10} $environment
} -match glob -errorOutput "load: no load testbench 'load_999'*" -result 1

cleanupTests
