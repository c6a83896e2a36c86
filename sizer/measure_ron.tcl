# Measures Ron of N1 and P1 on the schematic at every corner of a sizing file:
# tclsh sizer/measure_ron.tcl SIZING OUTPUT

package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
source [file join $here check_predictions.tcl]

namespace eval ronmeasure {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable config signoff/avd.toml
    variable bench ron
    variable figures {ron_n1_ohm ron_p1_ohm}
    variable switches {
        n1 {cell avd_n1 model sky130_fd_pr__nfet_g5v0d10v5}
        p1 {cell avd_p1 model sky130_fd_pr__pfet_g5v0d10v5}
    }
}

proc ronmeasure::fail {message} {
    return -code error -errorcode {RONMEASURE} $message
}

# The figures of the one result line for the corner, as a dict
proc ronmeasure::parse {corner output} {
    variable bench
    variable figures

    set payloads {}
    foreach line [split $output \n] {
        if {![regexp "^$bench (\\S+): (.*)\$" [string trimright $line] -> name payload]} {
            continue
        }
        if {$name ne $corner} {
            fail "signoff sim $bench at $corner printed a result for $name: '$line'"
        }
        lappend payloads $payload
    }
    if {[llength $payloads] == 0} {
        fail "signoff sim $bench at $corner printed no line '$bench $corner: ...'"
    }
    if {[llength $payloads] > 1} {
        fail "signoff sim $bench at $corner printed [llength $payloads] result lines, not one"
    }

    set printed [dict create]
    foreach item [split [lindex $payloads 0] ,] {
        if {![regexp {^\s*([A-Za-z0-9_]+)=(\S+)\s*$} $item -> name value]} {
            fail "signoff sim $bench at $corner: unparsed result '$bench $corner: [lindex $payloads 0]'"
        }
        dict set printed $name $value
    }

    set result [dict create]
    foreach name $figures {
        if {![dict exists $printed $name]} {
            fail "signoff sim $bench at $corner printed no $name"
        }
        set value [dict get $printed $name]
        if {![predictions::is_number $value] || $value <= 0} {
            fail "signoff sim $bench at $corner gives $name as '$value', not a positive number"
        }
        dict set result $name $value
    }
    return $result
}

# folder of the runs, from the closing line of signoff sim
proc ronmeasure::run_folder {corner output} {
    variable bench
    if {![regexp -line {runs in (\S+)\s*$} $output -> folder]} {
        fail "signoff sim $bench at $corner did not say where its runs are"
    }
    return $folder
}

# Fingers of one switch in the cells that were simulated, each checked for its size
proc ronmeasure::fingers {path cell model width length} {
    if {![file readable $path]} {
        fail "no simulated cells at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text " " text

    set inside 0
    set seen 0
    set count 0
    foreach line [split $text \n] {
        set words [split [string trim [string tolower $line]]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq [string tolower $cell]} {
            set inside 1
            set seen 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            set inside 0
            continue
        }
        if {[lsearch -exact $words [string tolower $model]] < 0} {
            continue
        }

        set parameters [dict create m 1]
        foreach word $words {
            if {[regexp {^([a-z]+)=(\S+)$} $word -> name value]} {
                dict set parameters $name $value
            }
        }
        foreach {name target} [list w $width l $length] {
            if {![dict exists $parameters $name]
                || ![predictions::is_number [dict get $parameters $name]]
                || abs([dict get $parameters $name] - $target) > 1e-6 * $target} {
                fail "$path: a $model of $cell is not $width x $length um: '[string trim $line]'"
            }
        }
        set multiplier [dict get $parameters m]
        if {![string is integer -strict $multiplier] || $multiplier < 1} {
            fail "$path: a $model of $cell has m=$multiplier"
        }
        incr count $multiplier
    }
    if {!$seen} {
        fail "$path holds no subcircuit $cell"
    }
    return $count
}

# Runs the bench at one corner and returns its figures.
proc ronmeasure::measure {corner sizing sizing_path} {
    variable config
    variable bench
    variable switches

    if {[auto_execok signoff] eq ""} {
        fail "signoff is not on PATH"
    }
    set command [list signoff sim $config $bench --schematic --corner $corner]
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            fail "[join $command] could not be run: $output"
        }
        regsub {\n?child process exited abnormally$} $output "" output
        set tail [lrange [split [string trimright $output] \n] end-9 end]
        fail "[join $command] exited with status [lindex $code 2]:\n[join $tail \n]"
    }

    set result [parse $corner $output]

    # Read the cells now, because the next run empties the folder.
    set cells [file join [run_folder $corner $output] $bench $corner cells.spice]
    dict for {key switch} $switches {
        set count [fingers $cells [dict get $switch cell] [dict get $switch model] \
            [dict get $sizing finger_width_um] [dict get $sizing gate_length_um]]
        set expected [dict get $sizing ${key}_fingers]
        if {$count != $expected} {
            fail "the netlist simulated at $corner has $count [string toupper $key] fingers,\
                $sizing_path sizes $expected (see $cells)"
        }
    }
    return $result
}

proc ronmeasure::main {arguments} {
    variable root
    variable bench
    variable figures

    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh sizer/measure_ron.tcl SIZING OUTPUT"
        return 2
    }
    lassign $arguments sizing_path output
    set output [file normalize $output]
    file delete -force $output

    if {[catch {
        set sizing [predictions::read_sizing $sizing_path]
        foreach key {n1_fingers p1_fingers} {
            set value [predictions::lookup $sizing_path $sizing $key]
            if {![string is integer -strict $value] || $value < 1} {
                predictions::fail FIGURE "$sizing_path: $key must be a whole number above 0, not '$value'"
            }
        }
        foreach key {finger_width_um gate_length_um} {
            set value [predictions::lookup $sizing_path $sizing $key]
            if {![predictions::is_number $value] || $value <= 0} {
                predictions::fail FIGURE "$sizing_path: $key must be a positive number, not '$value'"
            }
        }

        # One corner at a time, because every signoff sim run empties the same folder.
        cd $root
        set results [dict create]
        foreach corner [dict keys [dict get $sizing corners]] {
            set start [clock milliseconds]
            set measured [measure $corner $sizing $sizing_path]
            set line {}
            foreach name $figures {
                lappend line "$name=[dict get $measured $name]"
            }
            puts [format "%s %s: %s (%.1f s)" $bench $corner [join $line {, }] \
                [expr {([clock milliseconds] - $start) / 1000.0}]]
            dict set measured run "signoff sim $bench --schematic at $corner"
            dict set results $corner $measured
        }
    } message]} {
        puts stderr "measure_ron: $message"
        return 1
    }

    file mkdir [file dirname $output]
    set channel [open $output.new w]
    puts $channel "# Written by sizer/measure_ron.tcl from [file tail $sizing_path]"
    dict for {corner measured} $results {
        puts $channel [list $corner $measured]
    }
    close $channel
    file rename -force $output.new $output
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [ronmeasure::main $::argv]
}
