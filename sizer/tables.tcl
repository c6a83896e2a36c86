# gm/ID and Ron tables of the high-voltage devices, from ngspice DC sweeps

package require Tcl 8.6

source [file join [file dirname [info script]] spec.tcl]

namespace eval tables {
    variable devices {
        nfet_g5v0d10v5 {model sky130_fd_pr__nfet_g5v0d10v5 polarity n}
        pfet_g5v0d10v5 {model sky130_fd_pr__pfet_g5v0d10v5 polarity p}
    }
    variable processes {tt ss ff sf fs}
    variable temperatures {-40 27 100}

    variable lengths_um {0.5 1 2 4}
    variable vgs_step 0.05
    variable vgs_points 101
    variable sweeps {
        saturation {0.1 0.2 0.5 1.0 1.7 2.5 3.4 4.2 5.0}
        triode {0.01 0.025 0.05 0.1 0.2 0.3 0.4 0.5}
    }
    variable columns {l_um vgs_v vds_v id_per_w gm_id gds_id cgg_per_w}
    variable triode_columns {l_um vgs_v vds_v id_per_w gm_id gds_id cgg_per_w ron_w}
    variable keys {kit model device polarity process temp width_um lengths_um
        columns triode_columns saturation triode}

    # gate and drain step of the gm and gds differences, in volts
    variable delta_v 0.002

    # grid match, in volts and microns
    variable tolerance 1e-6

    variable run
    array set run {}
}

proc tables::fail {message} {
    return -code error -errorcode {TABLES} $message
}

proc tables::library {kit} {
    if {[catch {spec::library $kit} path]} {
        fail $path
    }
    return $path
}

proc tables::path {folder device process temp} {
    return [file join $folder ${device}_${process}_$temp.tbl]
}

proc tables::vds_values {} {
    variable sweeps
    return [lsort -real -unique [concat {*}[dict values $sweeps]]]
}

# Tcl takes "nan" for a double, but expr fails on it.
proc tables::is_finite {value} {
    if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite]} {
        return 0
    }
    return $finite
}

# deck

# Every length has a main instance, which gives Id and the gate capacitance, and four side
# instances with the gate or the drain moved by +/- delta_v. gm and gds are
# central differences of the side currents, so they are taken at the pins.
# BSIM4's own gm and gds are taken inside the kit's source and drain
# resistances (1.25 ohm each for the nfet and 4.2 ohm for the pfet at
# W = 50 um), which puts its gm/Id 1.2% (nfet) and 3.1% (pfet) above the pin
# value at |Vgs| = |Vds| = 3.4 V.
proc tables::sides {} {
    return {gate_up gate_down drain_up drain_down}
}

# Vectors written per Vds step, after the Vgs sweep column: the drain voltage,
# the five currents of every length, then the gate capacitances of every length.
proc tables::vectors {model} {
    variable lengths_um
    set vectors [list v(drain)]
    for {set index 1} {$index <= [llength $lengths_um]} {incr index} {
        lappend vectors i(Vmeter$index)
        foreach side [sides] {
            lappend vectors i(Vmeter_$side$index)
        }
    }
    for {set index 1} {$index <= [llength $lengths_um]} {incr index} {
        foreach capacitance [capacitances] {
            lappend vectors "@m.x$index.m$model\[$capacitance\]"
        }
    }
    return $vectors
}

# ngspice's BSIM4 cgg is the intrinsic part only. The overlap capacitances
# come on top, and at W = 50 um, L = 0.5 um they add about 0.64 fF/um, 40% of
# the gate charge from 0 to 3.4 V, so cgg_per_w is their sum.
proc tables::capacitances {} {
    return {cgg cgso cgdo cgbo}
}

proc tables::deck {device process temp width library} {
    variable devices
    variable lengths_um
    variable vgs_step
    variable vgs_points
    variable delta_v

    set model [dict get $devices $device model]
    set sign [expr {[dict get $devices $device polarity] eq "n" ? 1 : -1}]
    set vgs_end [format %g [expr {$sign * $vgs_step * ($vgs_points - 1)}]]
    set step [format %g [expr {$sign * $vgs_step}]]
    set up [format %g [expr {$sign * $delta_v}]]
    set down [format %g [expr {-$sign * $delta_v}]]

    set lines {}
    lappend lines "* gm/ID and Ron sweep of $model, W = $width um, $process, $temp C"
    lappend lines ".lib $library $process"
    lappend lines ".temp $temp"
    lappend lines ".option num_threads=1"
    lappend lines ""
    lappend lines "Vgate gate 0 0"
    lappend lines "Vdrain drain 0 0"
    lappend lines "Vgate_up gate_up gate $up"
    lappend lines "Vgate_down gate_down gate $down"
    lappend lines "Vdrain_up drain_up drain $up"
    lappend lines "Vdrain_down drain_down drain $down"
    set index 0
    foreach length $lengths_um {
        incr index
        lappend lines ""
        lappend lines "Vmeter$index drain drain$index 0"
        lappend lines "X$index drain$index gate 0 0 $model W=$width L=$length"
        foreach {side gate drain} {gate_up gate_up drain gate_down gate_down drain
                drain_up gate drain_up drain_down gate drain_down} {
            lappend lines "Vmeter_$side$index $drain ${side}_drain$index 0"
            lappend lines "X$side$index ${side}_drain$index $gate 0 0 $model W=$width L=$length"
        }
    }
    set vectors [vectors $model]

    set drains {}
    foreach vds [vds_values] {
        lappend drains [format %g [expr {$sign * $vds}]]
    }

    lappend lines ""
    lappend lines ".control"
    lappend lines "save [join $vectors]"
    lappend lines "set wr_vecnames"
    lappend lines "set wr_singlescale"
    lappend lines "set appendwrite"
    lappend lines "foreach vds $drains"
    lappend lines "  alter Vdrain dc = \$vds"
    lappend lines "  dc Vgate 0 $vgs_end $step"
    lappend lines "  wrdata sweep.data [join $vectors]"
    lappend lines "end"
    lappend lines ".endc"
    lappend lines ".end"
    return [join $lines \n]\n
}

# runs, at most JOBS at a time

proc tables::run_decks {runs jobs {report {}}} {
    variable run
    array unset run
    set run(queue) $runs
    set run(running) 0
    set run(jobs) $jobs
    set run(report) $report
    set run(results) {}
    set run(stop) 0
    set run(done) 0

    launch
    if {$run(running) > 0} {
        vwait [namespace current]::run(done)
    }
    return $run(results)
}

proc tables::launch {} {
    variable run
    while {!$run(stop) && $run(running) < $run(jobs) && [llength $run(queue)] > 0} {
        set queue $run(queue)
        set run(queue) [lassign $queue entry]
        set name [dict get $entry name]
        set folder [dict get $entry folder]

        # The child inherits the working folder, so wrdata lands in the run folder.
        set here [pwd]
        set log [open [file join $folder ngspice.log] w]
        try {
            cd $folder
            set channel [open "|ngspice -b deck.sp </dev/null 2>@1" r]
        } on error message {
            close $log
            dict set run(results) $name [list status failed \
                message "ngspice could not be started on [file join $folder deck.sp]: $message"]
            set run(stop) 1
            continue
        } finally {
            cd $here
        }
        fconfigure $channel -blocking 0 -translation binary
        fconfigure $log -translation binary
        set run(start,$name) [clock milliseconds]
        incr run(running)
        fileevent $channel readable [list [namespace current]::collect $name $folder $channel $log]
    }
    if {$run(running) == 0} {
        set run(done) 1
    }
}

proc tables::collect {name folder channel log} {
    variable run
    puts -nonewline $log [::read $channel]
    if {![eof $channel]} {
        return
    }

    # A blocking close waits for ngspice and raises its exit status.
    fileevent $channel readable {}
    fconfigure $channel -blocking 1
    set status ok
    set message ""
    if {[catch {close $channel} problem options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set message "ngspice exited with status [lindex $code 2]"
        } else {
            set message "ngspice failed: $problem"
        }
        set status failed
    }
    close $log
    set seconds [expr {([clock milliseconds] - $run(start,$name)) / 1000.0}]

    # ngspice exits with 0 after an error inside .control, so the log is read too.
    if {$status eq "ok"} {
        set error_line [log_error [file join $folder ngspice.log]]
        if {$error_line ne ""} {
            set status failed
            set message "ngspice reported '$error_line'"
        }
    }
    if {$status ne "ok"} {
        set run(stop) 1
    }

    # The queue moves on even if the report fails, so vwait cannot hang.
    dict set run(results) $name [list status $status message $message seconds $seconds]
    try {
        if {$run(report) ne ""} {
            {*}$run(report) $name $status $seconds
        }
    } finally {
        incr run(running) -1
        launch
    }
}

proc tables::log_error {path} {
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    foreach line [split $text "\r\n"] {
        if {[regexp -nocase {\merror\s*[:,]} $line]} {
            return [string trim $line]
        }
    }
    return ""
}

# data of one run, checked whole

proc tables::parse_data {path model polarity width} {
    variable lengths_um
    variable delta_v
    variable vgs_step
    variable vgs_points
    variable tolerance

    if {![file exists $path]} {
        fail "no data file $path"
    }
    set sign [expr {$polarity eq "n" ? 1 : -1}]
    set count [llength $lengths_um]
    set header [string tolower [list v-sweep {*}[vectors $model]]]
    set expected [llength $header]
    set drains [vds_values]

    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set points [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[lindex $fields 0] eq "v-sweep"} {
            if {[string tolower $fields] ne $header} {
                fail "$path line $number: header '[join $fields]', expected '[join $header]'"
            }
            continue
        }
        if {[llength $fields] != $expected} {
            fail "$path line $number: [llength $fields] columns, expected $expected"
        }
        foreach field $fields {
            if {![is_finite $field]} {
                fail "$path line $number: '$field' is not a finite number"
            }
        }

        # grid point
        set vgs [expr {$sign * [lindex $fields 0]}]
        set vds [expr {$sign * [lindex $fields 1]}]
        set step [expr {round($vgs / $vgs_step)}]
        if {$step < 0 || $step >= $vgs_points || abs($vgs - $step * $vgs_step) > $tolerance} {
            fail "$path line $number: |Vgs| [lindex $fields 0] is not on the sweep grid"
        }
        set drain -1
        foreach value $drains {
            if {abs($vds - $value) <= $tolerance} {
                set drain $value
                break
            }
        }
        if {$drain < 0} {
            fail "$path line $number: |Vds| [lindex $fields 1] is not one of the swept values"
        }
        if {[dict exists $points $drain $step]} {
            fail "$path line $number: |Vgs| [lindex $fields 0] at |Vds| $drain appears twice"
        }

        # one set of values per length
        set values {}
        set currents_per_length [expr {1 + [llength [sides]]}]
        for {set index 0} {$index < $count} {incr index} {
            set length [lindex $lengths_um $index]
            set base [expr {2 + $index * $currents_per_length}]
            set currents {}
            foreach field [lrange $fields $base [expr {$base + $currents_per_length - 1}]] {
                set current [expr {$sign * $field}]
                if {$current <= 0} {
                    fail "$path line $number: drain current $field A of L = $length um has the wrong sign"
                }
                lappend currents $current
            }
            lassign $currents current gate_up gate_down drain_up drain_down
            set gm [expr {($gate_up - $gate_down) / (2.0 * $delta_v)}]
            set gds [expr {($drain_up - $drain_down) / (2.0 * $delta_v)}]
            set first [expr {2 + $count * $currents_per_length + $index * [llength [capacitances]]}]
            lassign [lrange $fields $first [expr {$first + [llength [capacitances]] - 1}]] cgg cgso cgdo cgbo
            if {$cgg <= 0} {
                fail "$path line $number: cgg $cgg F of L = $length um is not positive"
            }
            if {$cgso <= 0 || $cgdo <= 0 || $cgbo < 0} {
                fail "$path line $number: overlap capacitances $cgso, $cgdo, $cgbo F of L = $length um are not all positive"
            }
            set cgg [expr {$cgg + $cgso + $cgdo + $cgbo}]
            set ron [expr {$drain / $current * $width}]
            if {!($ron > 0) || ![is_finite $ron]} {
                fail "$path line $number: ron_w of L = $length um is not a positive number"
            }
            lappend values [list \
                [expr {$current / $width}] \
                [expr {$gm / $current}] \
                [expr {$gds / $current}] \
                [expr {$cgg / $width}] \
                $ron]
        }
        dict set points $drain $step $values
    }

    # every point present
    foreach drain $drains {
        for {set step 0} {$step < $vgs_points} {incr step} {
            if {![dict exists $points $drain $step]} {
                fail "$path: no point at |Vgs| [format %g [expr {$step * $vgs_step}]] V, |Vds| $drain V"
            }
        }
    }
    return $points
}

proc tables::rows {points sweep} {
    variable sweeps
    variable lengths_um
    variable vgs_step
    variable vgs_points

    set rows {}
    set index 0
    foreach length $lengths_um {
        foreach drain [lsort -real [dict get $sweeps $sweep]] {
            set key [lsearch -inline -real [dict keys $points] $drain]
            for {set step 0} {$step < $vgs_points} {incr step} {
                lassign [lindex [dict get $points $key $step] $index] id gm gds cgg ron
                set row [list $length [format %g [expr {$step * $vgs_step}]] $drain \
                    [format %.7g $id] [format %.7g $gm] [format %.7g $gds] [format %.7g $cgg]]
                if {$sweep eq "triode"} {
                    lappend row [format %.7g $ron]
                }
                lappend rows $row
            }
        }
        incr index
    }
    return $rows
}

proc tables::write {path header body} {
    set channel [open $path w]
    puts $channel $header
    foreach key {kit model device polarity process temp width_um lengths_um columns triode_columns} {
        puts $channel [list $key [dict get $body $key]]
    }
    foreach sweep {saturation triode} {
        puts $channel "$sweep \{"
        foreach row [dict get $body $sweep] {
            puts $channel "    [list $row]"
        }
        puts $channel "\}"
    }
    close $channel
}

proc tables::remove_tables {folder} {
    foreach path [glob -nocomplain -directory $folder -type f *.tbl] {
        file delete $path
    }
}

# Writes every table of the given devices, processes and temperatures, or none.
# Options: -kit -width -devices -processes -temperatures -jobs -report.
proc tables::make {folder args} {
    variable devices
    variable processes
    variable temperatures
    variable lengths_um
    variable columns
    variable triode_columns

    set options [dict create -kit sky130 -width 50 -devices [dict keys $devices] \
        -processes $processes -temperatures $temperatures -jobs 3 -report {}]
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            fail "unknown option $option, expected one of [join [dict keys $options] {, }]"
        }
        dict set options $option $value
    }
    dict with options {}

    # arguments
    set library [library ${-kit}]
    if {![string is double -strict ${-width}] || ${-width} <= 0} {
        fail "width must be a positive number in um, not '${-width}'"
    }
    if {![string is integer -strict ${-jobs}] || ${-jobs} < 1} {
        fail "jobs must be a whole number above 0, not '${-jobs}'"
    }
    foreach device ${-devices} {
        if {![dict exists $devices $device]} {
            fail "unknown device '$device', expected one of [join [dict keys $devices] {, }]"
        }
    }
    foreach process ${-processes} {
        if {![regexp {^[a-z_]+$} $process]} {
            fail "process must be a section name such as tt, not '$process'"
        }
    }
    foreach temp ${-temperatures} {
        if {![string is double -strict $temp]} {
            fail "temperature must be a number in C, not '$temp'"
        }
    }
    if {[auto_execok ngspice] eq ""} {
        fail "ngspice is not on PATH"
    }

    # Old tables go first, so that a failed or stopped run leaves none behind.
    file mkdir $folder
    remove_tables $folder
    file delete -force [file join $folder run]

    # decks
    set runs {}
    foreach device ${-devices} {
        foreach process ${-processes} {
            foreach temp ${-temperatures} {
                set name ${device}_${process}_$temp
                set run_folder [file normalize [file join $folder run $name]]
                file mkdir $run_folder
                set channel [open [file join $run_folder deck.sp] w]
                puts -nonewline $channel [deck $device $process $temp ${-width} $library]
                close $channel
                lappend runs [dict create name $name folder $run_folder \
                    device $device process $process temp $temp]
            }
        }
    }

    # runs
    set results [run_decks $runs ${-jobs} ${-report}]
    set problems {}
    set skipped 0
    foreach entry $runs {
        set name [dict get $entry name]
        set log [file join [dict get $entry folder] ngspice.log]
        if {![dict exists $results $name]} {
            incr skipped
        } elseif {[dict get $results $name status] ne "ok"} {
            lappend problems "deck $name failed: [dict get $results $name message], see $log"
        }
    }
    if {[llength $problems] > 0} {
        if {$skipped > 0} {
            lappend problems "$skipped more decks were not started after the failure"
        }
        remove_tables $folder
        fail [join $problems \n]
    }

    # Every run is checked before the first table is written.
    set tables {}
    foreach entry $runs {
        set name [dict get $entry name]
        set device [dict get $entry device]
        set data [file join [dict get $entry folder] sweep.data]
        set model [dict get $devices $device model]
        if {[catch {parse_data $data $model [dict get $devices $device polarity] ${-width}} points]} {
            remove_tables $folder
            fail "deck $name: $points, see [file join [dict get $entry folder] ngspice.log]"
        }
        set body [dict create \
            kit ${-kit} \
            model [dict get $devices $device model] \
            device $device \
            polarity [dict get $devices $device polarity] \
            process [dict get $entry process] \
            temp [dict get $entry temp] \
            width_um ${-width} \
            lengths_um $lengths_um \
            columns $columns \
            triode_columns $triode_columns \
            saturation [rows $points saturation] \
            triode [rows $points triode]]
        lappend tables $entry $body
    }

    # tables
    set written {}
    try {
        foreach {entry body} $tables {
            set path [path $folder [dict get $entry device] [dict get $entry process] [dict get $entry temp]]
            write $path "# Written by sizer/tables.tcl from the ngspice sweep in run/[dict get $entry name]" $body
            lappend written $path
        }
    } on error message {
        remove_tables $folder
        fail "writing the tables in $folder failed: $message"
    }
    return $written
}

# reading

proc tables::check_sweep {path body sweep names} {
    variable tolerance
    set rows [dict get $body $sweep]
    if {[catch {llength $rows}] || [llength $rows] == 0} {
        fail "$path: $sweep must be a list of rows"
    }
    set width [llength $names]
    set number 0
    foreach row $rows {
        incr number
        if {[catch {llength $row}]} {
            fail "$path: $sweep row $number is not a list"
        }
        if {[llength $row] != $width} {
            fail "$path: $sweep row $number has [llength $row] columns, expected $width"
        }
        foreach value $row name $names {
            if {![is_finite $value]} {
                fail "$path: $sweep row $number: $name '$value' is not a number"
            }
        }
    }

    # The rows must fill a grid of L, then Vds, then Vgs, in that order.
    set vgs_list {}
    foreach row $rows {
        set value [lindex $row 1]
        if {[llength $vgs_list] > 0 && $value <= [lindex $vgs_list end]} {
            break
        }
        lappend vgs_list $value
    }
    set vds_list {}
    for {set index 0} {$index < [llength $rows]} {incr index [llength $vgs_list]} {
        set row [lindex $rows $index]
        if {[lindex $row 0] != [lindex $rows 0 0]} {
            break
        }
        lappend vds_list [lindex $row 2]
    }
    set lengths [dict get $body lengths_um]
    set expected [expr {[llength $lengths] * [llength $vds_list] * [llength $vgs_list]}]
    if {[llength $rows] != $expected} {
        fail "$path: $sweep has [llength $rows] rows, but [llength $lengths] lengths, [llength $vds_list] Vds and [llength $vgs_list] Vgs values make $expected"
    }
    set index 0
    foreach length $lengths {
        foreach vds $vds_list {
            foreach vgs $vgs_list {
                lassign [lindex $rows $index] l_row vgs_row vds_row
                incr index
                if {abs($l_row - $length) > $tolerance || abs($vgs_row - $vgs) > $tolerance
                        || abs($vds_row - $vds) > $tolerance} {
                    fail "$path: $sweep row $index is at L $l_row, Vgs $vgs_row, Vds $vds_row, expected L $length, Vgs $vgs, Vds $vds"
                }
            }
        }
    }
    if {[lsort -real -unique $vds_list] ne $vds_list || [llength $vds_list] < 2 || [llength $vgs_list] < 2} {
        fail "$path: $sweep needs two or more Vds and Vgs values in rising order"
    }
    return [dict create vgs $vgs_list vds $vds_list]
}

proc tables::read {path} {
    variable keys
    variable columns
    variable triode_columns

    if {![file exists $path]} {
        fail "no table at $path"
    }
    if {[catch {dictfile::read $path} body]} {
        fail "$path is not a table: $body"
    }
    foreach key $keys {
        if {![dict exists $body $key]} {
            fail "$path: no $key"
        }
    }
    if {[dict get $body columns] ne $columns} {
        fail "$path: columns must be {$columns}, not {[dict get $body columns]}"
    }
    if {[dict get $body triode_columns] ne $triode_columns} {
        fail "$path: triode_columns must be {$triode_columns}, not {[dict get $body triode_columns]}"
    }
    if {[dict get $body polarity] ni {n p}} {
        fail "$path: polarity must be n or p, not '[dict get $body polarity]'"
    }
    set lengths [dict get $body lengths_um]
    if {[catch {llength $lengths}] || [llength $lengths] == 0} {
        fail "$path: lengths_um must be a list of numbers"
    }
    foreach length $lengths {
        if {![is_finite $length] || $length <= 0} {
            fail "$path: length '$length' is not a positive number"
        }
    }
    if {[lsort -real -unique $lengths] ne $lengths} {
        fail "$path: lengths_um must rise, not {$lengths}"
    }

    # The table comes back with its path and the grid of each sweep, which
    # lookup and integrate need.
    dict set body grid saturation [check_sweep $path $body saturation $columns]
    dict set body grid triode [check_sweep $path $body triode $triode_columns]
    dict set body path $path
    return $body
}

proc tables::load {folder devices corners} {
    variable temperatures
    set result [dict create]
    dict for {corner conditions} $corners {
        if {![dict exists $conditions process] || ![dict exists $conditions temp]} {
            fail "corner $corner needs a process and a temp, not '$conditions'"
        }
        set process [dict get $conditions process]
        set temp [dict get $conditions temp]
        foreach device $devices {
            set path [path $folder $device $process $temp]
            if {![file exists $path]} {
                fail "no table for $device at $process, $temp C ($path)"
            }
            set table [read $path]
            foreach {key value} [list device $device process $process] {
                if {[dict get $table $key] ne $value} {
                    fail "$path: $key is [dict get $table $key], expected $value"
                }
            }
            if {[dict get $table temp] != $temp} {
                fail "$path: temp is [dict get $table temp], expected $temp"
            }
            dict set result $corner $device $table
        }
    }
    return $result
}

# lookup

# Position of a value on a rising grid: the lower index and the fraction to
# the next point, with a value on a point giving that point and 0.
proc tables::locate {grid value what} {
    variable tolerance
    set last [expr {[llength $grid] - 1}]
    if {$value < [lindex $grid 0] - $tolerance || $value > [lindex $grid end] + $tolerance} {
        fail "$what $value is outside the table's grid, [lindex $grid 0] to [lindex $grid end]"
    }
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $grid $middle] <= $value} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set lower [lindex $grid $low]
    set upper [lindex $grid $high]
    if {abs($value - $lower) <= $tolerance} {
        return [list $low 0.0]
    }
    if {abs($value - $upper) <= $tolerance} {
        return [list $high 0.0]
    }
    return [list $low [expr {($value - $lower) / double($upper - $lower)}]]
}

proc tables::lookup {table sweep column l vgs vds} {
    variable tolerance
    if {$sweep ni {saturation triode}} {
        fail "sweep must be saturation or triode, not '$sweep'"
    }
    if {![dict exists $table grid $sweep]} {
        fail "not a table from tables::read"
    }
    foreach {name value} [list L $l |Vgs| $vgs |Vds| $vds] {
        if {![is_finite $value]} {
            fail "[dict get $table path]: $name must be a number, not '$value'"
        }
    }
    set names [dict get $table [expr {$sweep eq "triode" ? "triode_columns" : "columns"}]]
    set column_index [lsearch -exact $names $column]
    if {$column_index < 0} {
        fail "[dict get $table path]: no column $column in the $sweep sweep"
    }
    set lengths [dict get $table lengths_um]
    set length_index -1
    set index 0
    foreach length $lengths {
        if {abs($length - $l) <= $tolerance} {
            set length_index $index
            break
        }
        incr index
    }
    if {$length_index < 0} {
        fail "[dict get $table path]: no L = $l um in the table, only [join $lengths {, }]"
    }

    set vgs_grid [dict get $table grid $sweep vgs]
    set vds_grid [dict get $table grid $sweep vds]
    lassign [locate $vgs_grid $vgs "|Vgs|"] vgs_index t
    lassign [locate $vds_grid $vds "|Vds| in the $sweep sweep"] vds_index u

    set rows [dict get $table $sweep]
    set per_vds [llength $vgs_grid]
    set base [expr {$length_index * [llength $vds_grid] * $per_vds}]
    set corners {}
    foreach d {0 1} {
        foreach g {0 1} {
            set vds_at [expr {min($vds_index + $d, [llength $vds_grid] - 1)}]
            set vgs_at [expr {min($vgs_index + $g, $per_vds - 1)}]
            lappend corners [lindex $rows [expr {$base + $vds_at * $per_vds + $vgs_at}] $column_index]
        }
    }
    lassign $corners a b c d

    # Zero fractions are skipped, so a grid point gives its row value exactly.
    set low [expr {$t == 0.0 ? $a : $a + $t * ($b - $a)}]
    if {$u == 0.0} {
        return $low
    }
    set high [expr {$t == 0.0 ? $c : $c + $t * ($d - $c)}]
    return [expr {$low + $u * ($high - $low)}]
}

# Trapezoid integral over |Vgs| at one |Vds|, on the table's own Vgs points
# between the two ends.
proc tables::integrate {table sweep column l vgs_from vgs_to vds} {
    variable tolerance
    set sign 1.0
    if {$vgs_to < $vgs_from} {
        lassign [list $vgs_to $vgs_from] vgs_from vgs_to
        set sign -1.0
    }
    set points [list $vgs_from]
    if {[dict exists $table grid $sweep]} {
        foreach vgs [dict get $table grid $sweep vgs] {
            if {$vgs > $vgs_from + $tolerance && $vgs < $vgs_to - $tolerance} {
                lappend points $vgs
            }
        }
    }
    lappend points $vgs_to

    set sum 0.0
    set previous_vgs {}
    foreach vgs $points {
        set value [lookup $table $sweep $column $l $vgs $vds]
        if {$previous_vgs ne ""} {
            set sum [expr {$sum + 0.5 * ($value + $previous_value) * ($vgs - $previous_vgs)}]
        }
        set previous_vgs $vgs
        set previous_value $value
    }
    return [expr {$sign * $sum}]
}
