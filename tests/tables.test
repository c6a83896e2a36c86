package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer tables.tcl]

proc case {name} {
    return [file join $::root tests cases $name]
}

proc run_folder {name} {
    set folder [file join $::root build tests tables_cases $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc table_names {folder} {
    lsort [lmap path [glob -nocomplain -directory $folder *.tbl] {file tail $path}]
}

proc within {value target limit} {
    if {abs($value / $target - 1.0) <= $limit} {
        return ok
    }
    return [format "%.6g against %.6g, %.2f%%" $value $target [expr {100.0 * ($value / $target - 1.0)}]]
}

# exit status and output of a tool
proc run_tool {script args} {
    set status 0
    if {[catch {exec tclsh [file join $::root sizer $script] {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        regsub {\nchild process exited abnormally$} $output "" output
    }
    return [list $status $output]
}

# Stands in for ngspice: a shell script run in the run folder.
proc fake_ngspice {name script} {
    set folder [run_folder $name]
    set path [file join $folder ngspice]
    set channel [open $path w]
    puts $channel "#!/bin/sh\n$script"
    close $channel
    file attributes $path -permissions 0755
    return $folder
}

proc with_path {folder body} {
    set saved $::env(PATH)
    set ::env(PATH) $folder:$saved
    unset -nocomplain ::auto_execs(ngspice)
    try {
        uplevel 1 $body
    } finally {
        set ::env(PATH) $saved
        unset -nocomplain ::auto_execs(ngspice)
    }
}

# tt, 27 C tables of both devices, made once for the whole file
set tt_folder [file join $root build tests tables]
proc tt_tables {} {
    global tt_folder tt_result
    if {![info exists tt_result]} {
        set tt_result [list [catch {
            tables::make $tt_folder -processes tt -temperatures 27 -jobs 2
        } message] $message]
    }
    lassign $tt_result code message
    if {$code} {
        error "tt tables could not be made: $message"
    }
    return [tables::load $tt_folder {nfet_g5v0d10v5 pfet_g5v0d10v5} {tt {process tt temp 27}}]
}

proc tt_table {device} {
    return [dict get [tt_tables] tt $device]
}

# Direct operating points of one W = 50 um, L = 0.5 um device at tt, 27 C,
# each Vgs and Vds pair an op run of its own.
set hand_points {
    {3.395 3.4} {3.405 3.4} {3.4 3.4} {3.4 0.05} {0.595 3.4} {0.605 3.4} {0.6 3.4}
}
proc hand_currents {} {
    global hand_points hand_result
    if {[info exists hand_result]} {
        return $hand_result
    }
    set library [tables::library sky130]
    set runs {}
    foreach device {nfet_g5v0d10v5 pfet_g5v0d10v5} {
        set model [dict get $tables::devices $device model]
        set sign [expr {[dict get $tables::devices $device polarity] eq "n" ? 1 : -1}]
        set folder [file normalize [run_folder hand_$device]]
        set lines [list "* Operating points of $model, W = 50 um, L = 0.5 um, tt, 27 C" \
            ".lib $library tt" ".temp 27" ".option num_threads=1" "" \
            "Vgate gate 0 0" "Vdrain drain 0 0" \
            "Xdevice drain gate 0 0 $model W=50 L=0.5" "" ".control" "set numdgt=12"]
        set index 0
        foreach point $hand_points {
            lassign $point vgs vds
            incr index
            lappend lines "alter Vgate dc = [expr {$sign * $vgs}]" \
                "alter Vdrain dc = [expr {$sign * $vds}]" "op" \
                "let point$index = i(Vdrain)" "print point$index"
        }
        lappend lines ".endc" ".end"
        set channel [open [file join $folder deck.sp] w]
        puts $channel [join $lines \n]
        close $channel
        lappend runs [dict create name $device folder $folder]
    }
    set results [tables::run_decks $runs 2]

    set hand_result {}
    foreach entry $runs {
        set device [dict get $entry name]
        set log [file join [dict get $entry folder] ngspice.log]
        if {[dict get $results $device status] ne "ok"} {
            error "hand deck of $device failed: [dict get $results $device message], see $log"
        }
        set channel [open $log r]
        set text [read $channel]
        close $channel
        set currents {}
        for {set index 1} {$index <= [llength $hand_points]} {incr index} {
            if {![regexp -line "^point$index = (\\S+)\\s*\$" $text -> value]} {
                error "no point$index in $log"
            }
            dict set currents [lindex $hand_points $index-1] [expr {abs($value)}]
        }
        dict set hand_result $device $currents
    }
    return $hand_result
}

proc hand_gm_id {device vgs vds} {
    set currents [dict get [hand_currents] $device]
    set up [dict get $currents [list [format %g [expr {$vgs + 0.005}]] $vds]]
    set down [dict get $currents [list [format %g [expr {$vgs - 0.005}]] $vds]]
    return [expr {($up - $down) / 0.01 / [dict get $currents [list $vgs $vds]]}]
}

proc hand_ron_w {device vgs vds} {
    return [expr {$vds / [dict get [hand_currents] $device [list $vgs $vds]] * 50.0}]
}

# against direct operating points
foreach device {nfet_g5v0d10v5 pfet_g5v0d10v5} {
    test hand-gm-id-$device "$device gm/Id at |Vgs| = |Vds| = 3.4 V, L = 0.5 um, tt, 27 C" -body {
        within [tables::lookup [tt_table $device] saturation gm_id 0.5 3.4 3.4] \
            [hand_gm_id $device 3.4 3.4] 0.01
    } -result ok

    test hand-ron-w-$device "$device Ron times W at |Vgs| = 3.4 V, |Vds| = 50 mV, L = 0.5 um, tt, 27 C" -body {
        within [tables::lookup [tt_table $device] triode ron_w 0.5 3.4 0.05] \
            [hand_ron_w $device 3.4 0.05] 0.01
    } -result ok

    test hand-weak-$device "$device gm/Id in weak inversion, |Vgs| = 0.6 V, |Vds| = 3.4 V" -body {
        within [tables::lookup [tt_table $device] saturation gm_id 0.5 0.6 3.4] \
            [hand_gm_id $device 0.6 3.4] 0.01
    } -result ok
}

# Strong inversion by hand from the kit's bin of W = 50 um, L = 0.5 um (toxe
# 11.6 nm, dlc 66 nm, cgso = cgdo 0.275 fF/um, cgsl = cgdl 0.045 fF/um): the
# channel under Cox (L - 2 dlc), both overlaps with their bias-dependent parts
# fully on, 1.74 fF/um. Without the overlaps the table would read 38% low.
test hand-cgg {cgg of a 50 um nfet finger at |Vgs| = 5 V, |Vds| = 50 mV within 5% of the hand value} -body {
    set cox [expr {3.9 * 8.854e-12 / 11.6e-9}]
    set channel [expr {$cox * (0.5e-6 - 2 * 6.5995e-8)}]
    set overlap [expr {2 * (2.75467857e-10 + 4.49025e-11)}]
    within [tables::lookup [tt_table nfet_g5v0d10v5] triode cgg_per_w 0.5 5 0.05] \
        [expr {($channel + $overlap) * 1e-6}] 0.05
} -result ok

# made tables
test make-files {both tt, 27 C tables and nothing else} -body {
    tt_tables
    table_names $tt_folder
} -result {nfet_g5v0d10v5_tt_27.tbl pfet_g5v0d10v5_tt_27.tbl}

test make-header {the first line names the generator and the keys follow the format} -body {
    set channel [open [tables::path $tt_folder pfet_g5v0d10v5 tt 27] r]
    set first [gets $channel]
    close $channel
    set table [tt_table pfet_g5v0d10v5]
    list [string match "# Written by sizer/tables.tcl *" $first] \
        [dict get $table polarity] [dict get $table lengths_um] \
        [llength [dict get $table saturation]] [llength [dict get $table triode]] \
        [dict get $table grid triode vds]
} -result {1 p {0.5 1 2 4} 3636 3232 {0.01 0.025 0.05 0.1 0.2 0.3 0.4 0.5}}

test make-rows-sorted {rows run by L, then Vds, then Vgs} -body {
    set rows [dict get [tt_table nfet_g5v0d10v5] saturation]
    list [lrange [lindex $rows 0] 0 2] [lrange [lindex $rows 1] 0 2] \
        [lrange [lindex $rows 101] 0 2] [lrange [lindex $rows 909] 0 2] [lrange [lindex $rows end] 0 2]
} -result {{0.5 0 0.1} {0.5 0.05 0.1} {0.5 0 0.2} {1 0 0.1} {4 5 5.0}}

# interpolation and integral on the small table
test lookup-between {a point between grid points in Vgs and Vds} -body {
    tables::lookup [tables::read [case tables_good.tbl]] saturation id_per_w 0.5 1.5 1.25
} -result 1.5625

test lookup-vgs-only {between Vgs points on a Vds point} -body {
    tables::lookup [tables::read [case tables_good.tbl]] triode ron_w 1 0.25 0.1
} -result 2025.0

test lookup-grid-point {a grid point gives its row value exactly} -body {
    set table [tables::read [case tables_good.tbl]]
    list [tables::lookup $table saturation id_per_w 1 2 2] [tables::lookup $table triode ron_w 0.5 0 0.05]
} -result {8 1000.0}

test lookup-real-grid-point {a grid point of a made table gives its row value exactly} -body {
    set table [tt_table nfet_g5v0d10v5]
    set row [lsearch -inline -index 1 [lsearch -all -inline -index 2 \
        [lsearch -all -inline -index 0 [dict get $table triode] 0.5] 0.05] 3.4]
    expr {[tables::lookup $table triode ron_w 0.5 3.4 0.05] eq [lindex $row 7]}
} -result 1

test lookup-real-between {halfway between two Vgs points of a made table} -body {
    set table [tt_table nfet_g5v0d10v5]
    set rows [lsearch -all -inline -index 2 [lsearch -all -inline -index 0 [dict get $table saturation] 0.5] 3.4]
    set low [lindex [lsearch -inline -index 1 $rows 3.4] 4]
    set high [lindex [lsearch -inline -index 1 $rows 3.45] 4]
    within [tables::lookup $table saturation gm_id 0.5 3.425 3.4] [expr {($low + $high) / 2.0}] 1e-12
} -result ok

test lookup-top-edge {the last grid point in both directions} -body {
    tables::lookup [tables::read [case tables_good.tbl]] saturation gm_id 1 2 2
} -result 12

test integrate-trapezoid {trapezoids on the table's own Vgs points} -body {
    set table [tables::read [case tables_good.tbl]]
    lmap limits {{0 2} {0.5 1.5} {1.5 0.5}} {
        format %.10g [tables::integrate $table triode id_per_w 1 {*}$limits 0.1]
    }
} -result {0.3 0.125 -0.125}

test integrate-gate-charge {gate charge per micron of a made table, 0 to 3.4 V at 50 mV} -body {
    set table [tt_table nfet_g5v0d10v5]
    set charge [tables::integrate $table triode cgg_per_w 0.5 0 3.4 0.05]
    set sum 0.0
    set rows [lsearch -all -inline -index 2 [lsearch -all -inline -index 0 [dict get $table triode] 0.5] 0.05]
    foreach low [lrange $rows 0 67] high [lrange $rows 1 68] {
        set sum [expr {$sum + 0.025 * ([lindex $low 6] + [lindex $high 6])}]
    }
    within $charge $sum 1e-9
} -result ok

# Gate charge of one finger by a transient: the gate ramps from the source to
# 3.4 V past it in 20 ns with the drain 50 mV off the source, and the charge is
# the integral of the gate source current. The engine takes the same charge
# from the triode table's cgg.
proc transient_gate_charge {device} {
    set model [dict get $tables::devices $device model]
    set sign [expr {[dict get $tables::devices $device polarity] eq "n" ? 1 : -1}]
    set folder [file normalize [run_folder gate_charge_$device]]
    set lines [list "* Gate charge of $model, W = 50 um, L = 0.5 um, tt, 27 C" \
        ".lib [tables::library sky130] tt" ".temp 27" ".option num_threads=1" "" \
        "Vgate gate 0 pwl(0 0 1n 0 21n [expr {$sign * 3.4}] 30n [expr {$sign * 3.4}])" \
        "Vdrain drain 0 [expr {$sign * 0.05}]" \
        "Xdevice drain gate 0 0 $model W=50 L=0.5" "" \
        ".tran 10p 30n 0 10p" ".control" "run" \
        "meas tran charge integ i(Vgate) from=0 to=30n" ".endc" ".end"]
    set channel [open [file join $folder deck.sp] w]
    puts $channel [join $lines \n]
    close $channel
    set results [tables::run_decks [list [dict create name $device folder $folder]] 1]
    if {[dict get $results $device status] ne "ok"} {
        error "gate charge deck of $device failed: [dict get $results $device message]"
    }
    set channel [open [file join $folder ngspice.log] r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^charge\s*=\s*(\S+)} $text -> value] || ![string is double -strict $value]} {
        error "no charge in the log of $device"
    }
    return [expr {abs($value)}]
}

foreach device {nfet_g5v0d10v5 pfet_g5v0d10v5} {
    test transient-gate-charge-$device "$device table gate charge of a 50 um finger, 0 to 3.4 V, against a transient within 5%" -body {
        set table [tt_table $device]
        within [expr {50.0 * [tables::integrate $table triode cgg_per_w 0.5 0 3.4 0.05]}] \
            [transient_gate_charge $device] 0.05
    } -result ok
}

# lookup failures
test lookup-other-length {an L the table does not hold} -body {
    tables::lookup [tables::read [case tables_good.tbl]] saturation id_per_w 0.7 1 1
} -returnCodes error -match glob -result {*tables_good.tbl: no L = 0.7 um in the table, only 0.5, 1}

test lookup-vgs-above {|Vgs| just past the top of the grid} -body {
    tables::lookup [tables::read [case tables_good.tbl]] saturation id_per_w 0.5 2.001 1
} -returnCodes error -result {|Vgs| 2.001 is outside the table's grid, 0 to 2}

test lookup-vgs-below {|Vgs| just under the bottom of the grid} -body {
    tables::lookup [tables::read [case tables_good.tbl]] saturation id_per_w 0.5 -0.001 1
} -returnCodes error -result {|Vgs| -0.001 is outside the table's grid, 0 to 2}

test lookup-vgs-inside {|Vgs| just inside the top of the grid} -body {
    format %.6g [tables::lookup [tables::read [case tables_good.tbl]] saturation gm_id 0.5 1.999 1]
} -result 6.999

test lookup-vds-outside {a triode |Vds| in the saturation sweep} -body {
    tables::lookup [tables::read [case tables_good.tbl]] saturation id_per_w 0.5 1 0.1
} -returnCodes error -result {|Vds| in the saturation sweep 0.1 is outside the table's grid, 1 to 2}

test lookup-column {ron_w is only in the triode sweep} -body {
    tables::lookup [tables::read [case tables_good.tbl]] saturation ron_w 0.5 1 1
} -returnCodes error -match glob -result {*: no column ron_w in the saturation sweep}

test lookup-not-number {a word for |Vgs|} -body {
    tables::lookup [tables::read [case tables_good.tbl]] saturation id_per_w 0.5 high 1
} -returnCodes error -match glob -result {*tables_good.tbl: |Vgs| must be a number, not 'high'}

test lookup-sweep {a sweep name other than saturation or triode} -body {
    tables::lookup [tables::read [case tables_good.tbl]] linear id_per_w 0.5 1 1
} -returnCodes error -result {sweep must be saturation or triode, not 'linear'}

# reading
test read-good {the small table reads whole} -body {
    set table [tables::read [case tables_good.tbl]]
    list [dict get $table device] [dict get $table grid saturation] [dict get $table grid triode]
} -result {nfet_g5v0d10v5 {vgs {0 1 2} vds {1 2}} {vgs {0 1 2} vds {0.05 0.1}}}

test read-missing {no file} -body {
    tables::read [case tables_absent.tbl]
} -returnCodes error -match glob -result {no table at *tables_absent.tbl}

test read-garbled {a table cut off in a sweep} -body {
    tables::read [case tables_garbled.tbl]
} -returnCodes error -match glob -result {*tables_garbled.tbl is not a table: *not a Tcl dict}

test read-no-key {a table without its triode sweep} -body {
    tables::read [case tables_no_triode.tbl]
} -returnCodes error -match glob -result {*tables_no_triode.tbl: no triode}

test read-short-row {a row without its last column} -body {
    tables::read [case tables_short_row.tbl]
} -returnCodes error -match glob -result {*tables_short_row.tbl: saturation row 5 has 6 columns, expected 7}

test read-no-column {a table whose columns lack gds_id} -body {
    tables::read [case tables_no_column.tbl]
} -returnCodes error -match glob -result {*tables_no_column.tbl: columns must be {l_um vgs_v vds_v id_per_w gm_id gds_id cgg_per_w}, not *}

test read-not-number {a word for a number} -body {
    tables::read [case tables_not_number.tbl]
} -returnCodes error -match glob -result {*tables_not_number.tbl: triode row 3: gm_id 'n/a' is not a number}

test read-gap {a grid point left out} -body {
    tables::read [case tables_gap.tbl]
} -returnCodes error -match glob -result {*tables_gap.tbl: saturation has 11 rows, but 2 lengths, 2 Vds and 3 Vgs values make 12}

# loading corners
test load-good {tables by corner and device} -body {
    set tables [tables::load $tt_folder {nfet_g5v0d10v5 pfet_g5v0d10v5} {tt {process tt temp 27}}]
    list [dict keys $tables] [dict keys [dict get $tables tt]] [dict get $tables tt pfet_g5v0d10v5 process]
} -result {tt {nfet_g5v0d10v5 pfet_g5v0d10v5} tt}

test load-missing {a corner without its table} -body {
    tt_tables
    tables::load $tt_folder {nfet_g5v0d10v5} {tt {process tt temp 27} ss_hot {process ss temp 100}}
} -returnCodes error -result "no table for nfet_g5v0d10v5 at ss, 100 C ([file join $tt_folder nfet_g5v0d10v5_ss_100.tbl])"

test load-wrong-device {a table filed under another device's name} -body {
    set folder [run_folder wrong_device]
    file copy [case tables_good.tbl] [tables::path $folder pfet_g5v0d10v5 tt 27]
    tables::load $folder {pfet_g5v0d10v5} {tt {process tt temp 27}}
} -returnCodes error -match glob -result {*pfet_g5v0d10v5_tt_27.tbl: device is nfet_g5v0d10v5, expected pfet_g5v0d10v5}

# failed decks
test make-unknown-process {a deck that fails in ngspice leaves no table, old or new} -body {
    set folder [run_folder unknown_process]
    file copy [case tables_good.tbl] [tables::path $folder nfet_g5v0d10v5 tt 27]
    set code [catch {
        tables::make $folder -devices nfet_g5v0d10v5 -processes {tt nocorner} -temperatures 27
    } message]
    list $code [string match "deck nfet_g5v0d10v5_nocorner_27 failed: ngspice exited with status 1, see */run/nfet_g5v0d10v5_nocorner_27/ngspice.log" $message] \
        [table_names $folder]
} -result {1 1 {}}

test make-error-in-log {an error line in a log of exit status 0} -body {
    set bin [fake_ngspice error_in_log "echo 'Error: no such vector i(vmeter1)'\nexit 0"]
    set folder [run_folder error_in_log_tables]
    with_path $bin {
        tables::make $folder -devices nfet_g5v0d10v5 -processes tt -temperatures 27
    }
} -returnCodes error -match glob -result {deck nfet_g5v0d10v5_tt_27 failed: ngspice reported 'Error: no such vector i(vmeter1)', see *ngspice.log}

test make-exit-status {ngspice exits with status 3} -body {
    set bin [fake_ngspice exit_status "exit 3"]
    set folder [run_folder exit_status_tables]
    with_path $bin {
        tables::make $folder -devices pfet_g5v0d10v5 -processes tt -temperatures 27
    }
} -returnCodes error -match glob -result {deck pfet_g5v0d10v5_tt_27 failed: ngspice exited with status 3, see *ngspice.log}

test make-no-data {ngspice exits cleanly without data} -body {
    set bin [fake_ngspice no_data "exit 0"]
    set folder [run_folder no_data_tables]
    file copy [case tables_good.tbl] [tables::path $folder nfet_g5v0d10v5 tt 27]
    set code [catch {
        with_path $bin {
            tables::make $folder -devices nfet_g5v0d10v5 -processes tt -temperatures {27 100}
        }
    } message]
    list $code [string match "deck nfet_g5v0d10v5_tt_27: no data file */sweep.data, see */ngspice.log" $message] \
        [table_names $folder]
} -result {1 1 {}}

test make-cut-data {one deck of two with its data cut short} -setup {
    tt_tables
    set cut [file join [run_folder cut_source] sweep.data]
    set channel [open [file join $tt_folder run nfet_g5v0d10v5_tt_27 sweep.data] r]
    set lines [split [read $channel] \n]
    close $channel
    set channel [open $cut w]
    puts -nonewline $channel [join [lrange $lines 0 999] \n]
    close $channel
} -body {
    set bin [fake_ngspice cut_data "cp '$cut' sweep.data"]
    set folder [run_folder cut_data_tables]
    set code [catch {
        with_path $bin {
            tables::make $folder -devices nfet_g5v0d10v5 -processes tt -temperatures 27
        }
    } message]
    list $code $message [table_names $folder]
} -match glob -result {1 {deck nfet_g5v0d10v5_tt_27: */sweep.data: no point at |Vgs| 4.05 V, |Vds| 1.7 V, see *} {}}

test make-jobs {never more than JOBS ngspice processes at once} -body {
    set trace [file join [run_folder jobs_trace] trace]
    set bin [fake_ngspice jobs "echo start >> '$trace'\nsleep 0.2\necho end >> '$trace'"]
    set folder [run_folder jobs_tables]
    set names {}
    with_path $bin {
        set runs {}
        foreach index {1 2 3 4 5} {
            set run [file join $folder run$index]
            file mkdir $run
            lappend runs [dict create name run$index folder $run]
        }
        tables::run_decks $runs 2 [list apply {{name status seconds} {lappend ::names $name}}]
    }
    set running 0
    set most 0
    set channel [open $trace r]
    foreach line [split [string trim [read $channel]] \n] {
        incr running [expr {$line eq "start" ? 1 : -1}]
        set most [expr {max($most, $running)}]
    }
    close $channel
    list $most [llength $names]
} -result {2 5}

test make-stop {no deck is started after one has failed} -body {
    set bin [fake_ngspice stop "exit 1"]
    set folder [run_folder stop_tables]
    set names {}
    with_path $bin {
        set runs {}
        foreach index {1 2 3 4 5} {
            set run [file join $folder run$index]
            file mkdir $run
            lappend runs [dict create name run$index folder $run]
        }
        set results [tables::run_decks $runs 2 [list apply {{name status seconds} {lappend ::names "$name $status"}}]]
    }
    list [lsort $names] [dict get $results run1 message]
} -result {{{run1 failed} {run2 failed}} {ngspice exited with status 1}}

# data of one run
proc broken_data {name edit} {
    tt_tables
    set channel [open [file join $::tt_folder run nfet_g5v0d10v5_tt_27 sweep.data] r]
    set lines [split [read $channel] \n]
    close $channel
    set lines [apply [list lines $edit] $lines]
    set path [file join [run_folder $name] sweep.data]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $path
}

test data-good {the data of the tt run parses whole} -body {
    set points [tables::parse_data [file join $tt_folder run nfet_g5v0d10v5_tt_27 sweep.data] \
        sky130_fd_pr__nfet_g5v0d10v5 n 50]
    list [llength [dict keys $points]] [dict size [dict get $points 0.05]]
} -result {14 101}

test data-missing-point {one Vgs point left out} -body {
    tables::parse_data [broken_data missing_point {lreplace $lines 40 40}] sky130_fd_pr__nfet_g5v0d10v5 n 50
} -returnCodes error -match glob -result {*sweep.data: no point at |Vgs| 1.95 V, |Vds| 0.01 V}

test data-not-finite {a nan in a current column} -body {
    tables::parse_data [broken_data not_finite {lset lines 12 [lreplace [lindex $lines 12] 3 3 nan]; set lines}] \
        sky130_fd_pr__nfet_g5v0d10v5 n 50
} -returnCodes error -match glob -result {*sweep.data line 13: 'nan' is not a finite number}

test data-wrong-sign {a drain current of the wrong sign} -body {
    tables::parse_data [broken_data wrong_sign {
        set fields [regexp -all -inline {\S+} [lindex $lines 12]]
        lset lines 12 [lreplace $fields 2 2 [expr {-[lindex $fields 2]}]]
        set lines
    }] sky130_fd_pr__nfet_g5v0d10v5 n 50
} -returnCodes error -match glob -result {*sweep.data line 13: drain current -* A of L = 0.5 um has the wrong sign}

test data-cgg {a cgg of zero} -body {
    tables::parse_data [broken_data zero_cgg {
        set fields [regexp -all -inline {\S+} [lindex $lines 12]]
        lset lines 12 [lreplace $fields 34 34 0]
        set lines
    }] sky130_fd_pr__nfet_g5v0d10v5 n 50
} -returnCodes error -match glob -result {*sweep.data line 13: cgg 0 F of L = 4 um is not positive}

test data-overlap {an overlap capacitance of zero} -body {
    tables::parse_data [broken_data zero_overlap {
        set fields [regexp -all -inline {\S+} [lindex $lines 12]]
        lset lines 12 [lreplace $fields 23 23 0]
        set lines
    }] sky130_fd_pr__nfet_g5v0d10v5 n 50
} -returnCodes error -match glob -result {*sweep.data line 13: overlap capacitances 0, * F of L = 0.5 um are not all positive}

test data-unparsed {a warning line among the data} -body {
    tables::parse_data [broken_data warning {linsert $lines 5 "Warning: singular matrix"}] \
        sky130_fd_pr__nfet_g5v0d10v5 n 50
} -returnCodes error -match glob -result {*sweep.data line 6: 3 columns, expected 38}

test data-twice {a point written twice} -body {
    tables::parse_data [broken_data twice {linsert $lines 5 [lindex $lines 4]}] \
        sky130_fd_pr__nfet_g5v0d10v5 n 50
} -returnCodes error -match glob -result {*sweep.data line 6: |Vgs| * at |Vds| 0.01 appears twice}

test data-header {a header of other vectors} -body {
    tables::parse_data [broken_data header {lset lines 0 [string map {i(Vmeter1) i(Vmeter9)} [lindex $lines 0]]; set lines}] \
        sky130_fd_pr__nfet_g5v0d10v5 n 50
} -returnCodes error -match glob -result {*sweep.data line 1: header '*', expected '*'}

# decks and arguments
test deck-pfet {the pfet deck sweeps negative voltages on one thread} -body {
    set text [tables::deck pfet_g5v0d10v5 ss 100 50 /kit/sky130.lib.spice]
    set lines [split $text \n]
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines 2] [lindex $lines 3] \
        [llength [lsearch -all -regexp $lines {^X\S* \S+ \S+ 0 0 sky130_fd_pr__pfet_g5v0d10v5 W=50 L=}]] \
        [lsearch -inline -regexp $lines {^  dc }] [lsearch -inline $lines {Vgate_up *}]
} -result {{* gm/ID and Ron sweep of sky130_fd_pr__pfet_g5v0d10v5, W = 50 um, ss, 100 C} {.lib /kit/sky130.lib.spice ss} {.temp 100} {.option num_threads=1} 20 {  dc Vgate 0 -5 -0.05} {Vgate_up gate_up gate -0.002}}

test library-nokit {an unknown kit} -body {
    tables::library nokit
} -returnCodes error -result {unknown kit 'nokit': the only known kit is sky130}

test make-bad-jobs {zero jobs} -body {
    set folder [file join [run_folder bad_jobs] tables]
    list [catch {tables::make $folder -jobs 0} message] $message [file exists $folder]
} -result {1 {jobs must be a whole number above 0, not '0'} 0}

# driver
test driver-nokit {a spec of kit nokit stops the driver with no output} -body {
    set folder [file join [run_folder driver_nokit] tables]
    lassign [run_tool make_tables.tcl [case tables_nokit.spec] $folder 1] code output
    list $code $output [file exists $folder]
} -result {1 {unknown kit 'nokit': the only known kit is sky130} 0}

test driver-no-kit {a spec without a kit} -body {
    set folder [file join [run_folder driver_no_kit] tables]
    lassign [run_tool make_tables.tcl [case tables_no_kit.spec] $folder 1] code output
    list $code [string match *tables_no_kit.spec:\ no\ kit $output] [file exists $folder]
} -result {1 1 0}

test driver-jobs {JOBS of zero} -body {
    set folder [file join [run_folder driver_jobs] tables]
    lassign [run_tool make_tables.tcl [case tables_sky130.spec] $folder 0] code output
    list $code $output [file exists $folder]
} -result {1 {JOBS must be a whole number above 0, not '0'} 0}

test driver-usage {no folder} -body {
    run_tool make_tables.tcl [case tables_nokit.spec]
} -result {2 {usage: tclsh sizer/make_tables.tcl SPEC FOLDER [JOBS]}}

cleanupTests
