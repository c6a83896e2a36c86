# Sizes N1 and P1 from the spec and the tables: tclsh sizer/make_sizing.tcl SPEC TABLES OUTPUT

set here [file dirname [info script]]
source [file join $here spec.tcl]
source [file join $here tables.tcl]
source [file join $here engine.tcl]

if {$argc != 3} {
    puts stderr "usage: tclsh sizer/make_sizing.tcl SPEC TABLES OUTPUT"
    exit 2
}
lassign $argv spec_path tables_folder output
set started [clock seconds]
file delete $output $output.part

# finger counts of the sweeps around the chosen ones
proc sweep_points {spec fingers} {
    set points [list $fingers]
    foreach sweep {fine octave} {
        foreach factor [dict get $spec sweeps $sweep] {
            foreach switch {n1 p1} {
                set point $fingers
                dict set point $switch [expr {max(1, int(round($factor * [dict get $fingers $switch])))}]
                if {$point ni $points} {
                    lappend points $point
                }
            }
        }
    }
    return $points
}

if {[catch {
    set spec [spec::read $spec_path]
    set tables [tables::load $tables_folder {nfet_g5v0d10v5 pfet_g5v0d10v5} [dict get $spec corners]]

    # choice at the steady load
    set choice [engine::choose $spec $tables {n1 22 p1 38}]
    set fingers [dict get $choice fingers]
    puts "chosen: N1 [dict get $fingers n1] and P1 [dict get $fingers p1] fingers, least PCE\
        [format %.2f [dict get $choice score pce_pct]]% at [dict get $choice score corner],\
        [dict get $choice evaluations] width pairs tried"

    # every load at the chosen widths, and the start points of every sweep
    # width with the Jacobian of the cycle's imbalances there
    set loads {}
    set start {}
    foreach {bench r_load points} [list \
        load_500 [dict get $spec load_ohm steady] [sweep_points $spec $fingers] \
        load_160 [dict get $spec load_ohm stretch] [sweep_points $spec $fingers] \
        load_light [dict get $spec load_ohm light] [list $fingers]] {
        foreach point $points {
            set evaluation [engine::evaluate $spec $tables $point $r_load [expr {$point eq $fingers}]]
            if {$point eq $fingers} {
                dict set loads [expr {int($r_load)}] $evaluation
            }
            set design [engine::design $spec $point]
            dict for {corner figures} $evaluation {
                set vout [dict get $figures vout_v]
                set v_cin [dict get $figures v_cin_v]
                set circuit [dict create vp [dict get $design vp] omega [dict get $design omega] \
                    c_in [dict get $design c_in] r_load $r_load]
                set jacobian [engine::jacobian $circuit [dict get $design switches] \
                    [list engine::devices $design [dict get $tables $corner]] $v_cin $vout]
                lappend start [list $bench $corner [dict get $point n1] [dict get $point p1] \
                    [format %.6f $vout] [format %.6f $v_cin] \
                    {*}[lmap value [concat {*}$jacobian] {format %.1f $value}]]
            }
        }
    }
} problem]} {
    puts stderr "sizing failed: $problem"
    exit 1
}

# written whole at the end, so a failed run leaves no output
file mkdir [file dirname $output]
set channel [open $output.part w]
puts $channel "# Written by sizer/make_sizing.tcl from [file tail $spec_path] and the tables in $tables_folder"
foreach key {kit finger_width_um gate_length_um} {
    puts $channel [list $key [dict get $spec $key]]
}
puts $channel [list n1_fingers [dict get $fingers n1]]
puts $channel [list p1_fingers [dict get $fingers p1]]
set inputs {}
foreach key {vin_peak_v fin_hz c_in_f drive_v trip_on_v trip_off_v delay_on_ns delay_off_ns control_ua driver_taper gate_edge_ns reverse_target_pct ron_limit_ohm} {
    dict set inputs $key [dict get $spec $key]
}
dict set inputs c_load_f [dict get $spec c_load_f load]
dict set inputs load_ohm [dict get $spec load_ohm]
puts $channel [list inputs $inputs]
puts $channel [list corners [dict get $spec corners]]
puts $channel [list choice [dict create least_pce_pct [dict get $choice score pce_pct] \
    corner [dict get $choice score corner] pairs [dict get $choice evaluations]]]
puts $channel "loads \{"
dict for {r_load evaluation} $loads {
    puts $channel "    $r_load \{"
    dict for {corner figures} $evaluation {
        set rounded {}
        dict for {key value} $figures {
            dict set rounded $key [format %.6g $value]
        }
        puts $channel "        [list $corner $rounded]"
    }
    puts $channel "    \}"
}
puts $channel "\}"
puts $channel "start_columns {bench corner n1_fingers p1_fingers vout_v v_cin_v cin_per_v_cin cin_per_vout cl_per_v_cin cl_per_vout}"
puts $channel "start \{"
foreach row $start {
    puts $channel "    [list $row]"
}
puts $channel "\}"
close $channel
file rename -force $output.part $output
puts "sizing written to $output in [expr {[clock seconds] - $started}] s"
