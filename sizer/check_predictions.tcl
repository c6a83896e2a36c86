# Checks the sizing tool's predictions against their ngspice measurements:
# tclsh sizer/check_predictions.tcl SIZING RON_SCHEMATIC REPORT_JSON POWER_PATH OUTPUT_MD

package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
source [file join $here dictfile.tcl]
source [file join $here ron_hand.tcl]
source [file join $here spec.tcl]

namespace eval predictions {
    variable load 500
    variable power_corners {tt ss_hot}
    variable balance_limit_pct 1

    variable ron_figures {ron_n1_ohm ron_p1_ohm}

    # kind of limit, limit and unit of each figure
    variable ron_limit {relative 0.15 ohm}
    variable power_figures {
        dv_n1_v        {relative 0.10 V}
        dv_p1_v        {relative 0.10 V}
        vout_v         {absolute 0.1 V}
        n1_reverse_pct {absolute 1.5 pt}
        p1_reverse_pct {absolute 1.5 pt}
    }
}

proc predictions::fail {category message} {
    return -code error -errorcode [list PREDICTIONS $category] $message
}

# A finite decimal number; NaN, Inf and hex are refused.
proc predictions::is_number {value} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        return 0
    }
    return [expr {$value > -Inf && $value < Inf}]
}

# dict file with the file named in every error
proc predictions::read_file {path what} {
    if {![file exists $path]} {
        fail FILE "no $what at $path"
    }
    if {[catch {dictfile::read $path} body]} {
        fail FILE $body
    }
    return $body
}

# the value under a path of keys, or an error naming the file and the keys
proc predictions::lookup {path body keys} {
    set value $body
    set walked {}
    foreach key $keys {
        if {[catch {dict size $value}]} {
            fail FIGURE "$path: [join $walked { }] is not a dict"
        }
        if {![dict exists $value $key]} {
            fail FIGURE "$path has no [join [concat $walked $key] { }]"
        }
        set value [dict get $value $key]
        lappend walked $key
    }
    return $value
}

proc predictions::read_sizing {path} {
    set body [read_file $path "sizing file"]
    set named [lookup $path $body kit]
    if {![dict exists $spec::kits $named]} {
        fail KIT "$path: kit '$named' is not known; only [join [dict keys $spec::kits] {, }] is"
    }
    set corners [lookup $path $body corners]
    if {[catch {dict size $corners} count] || $count == 0} {
        fail FILE "$path: corners must be a dict of one or more corners"
    }
    return $body
}

# A measured or predicted figure as a number, or an error naming file, corner and figure
proc predictions::figure {path body corner name {prefix {}}} {
    set where [expr {$prefix eq "" ? "" : " under $prefix"}]
    set figures [lookup $path $body $prefix]
    if {[catch {dict size $figures}]} {
        fail FIGURE "$path: $prefix is not a dict"
    }
    if {![dict exists $figures $corner]} {
        fail FIGURE "$path has no corner $corner$where"
    }
    set figures [dict get $figures $corner]
    if {[catch {dict size $figures}]} {
        fail FIGURE "$path: corner $corner$where is not a dict"
    }
    if {![dict exists $figures $name]} {
        fail FIGURE "$path has no $name at $corner$where"
    }
    set value [dict get $figures $name]
    if {![is_number $value]} {
        fail FIGURE "$path gives $name at $corner$where as '$value', not a number"
    }
    return $value
}

proc predictions::prediction {sizing_path sizing corner name relative} {
    variable load
    set value [figure $sizing_path $sizing $corner $name [list loads $load]]
    if {$relative && $value <= 0} {
        fail FIGURE "$sizing_path gives $name at $corner under loads $load as '$value', not a positive number"
    }
    return $value
}

# One comparison: a row dict with the status and, for a failure, the reason
proc predictions::compare {figure corner predicted measured limit run} {
    lassign $limit kind bound unit
    set row [dict create figure $figure corner $corner run $run \
        predicted [format %.5g $predicted] measured [format %.5g $measured]]

    if {$kind eq "relative"} {
        set offset [expr {$measured / double($predicted) - 1.0}]
        set agreement [format "%+.2f%%" [expr {100.0 * $offset}]]
        set limit_text [format "%g%%" [expr {100.0 * $bound}]]
    } else {
        set offset [expr {$measured - double($predicted)}]
        set agreement [format "%+.4f %s" $offset $unit]
        set limit_text "$bound $unit"
    }
    dict set row agreement $agreement
    dict set row limit $limit_text
    dict set row measured_run 1

    # The slack of one part in 1e9 lets a value exactly on the limit pass despite rounding.
    if {abs($offset) <= $bound * (1.0 + 1e-9)} {
        dict set row status pass
        dict set row reason ""
    } else {
        set side [expr {$offset > 0 ? "above" : "below"}]
        if {$kind eq "relative"} {
            set distance [format "%.2f%%" [expr {100.0 * abs($offset)}]]
        } else {
            set distance [format "%.4f %s" [expr {abs($offset)}] $unit]
        }
        dict set row status fail
        dict set row reason "measured $distance $side the prediction, limit $limit_text"
    }
    return $row
}

proc predictions::failed_row {figure corner reason {run -}} {
    return [dict create figure $figure corner $corner run $run predicted - measured - \
        agreement - limit - status fail reason $reason measured_run 0]
}

# name of a row as a listed miss names it: ron_n1_ohm_extracted_ss_hot
proc predictions::case {row} {
    return [string map {", " _} [dict get $row figure]]_[dict get $row corner]
}

# cases listed as misses of the sizing tool (miss:sizer:CASE) in a pending file
proc predictions::listed_misses {path} {
    set cases {}
    set channel [open $path r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^miss:sizer:(\S+)\s} $line -> case]} {
            lappend cases $case
        }
    }
    close $channel
    return $cases
}

# A comparison that ran and failed, and whose case is listed, is a listed miss
# and fails nothing; a listed case that now passes fails, so that its row goes.
# A row that could not be measured always fails.
proc predictions::apply_misses {rows cases} {
    set result {}
    foreach row $rows {
        set listed [expr {[case $row] in $cases}]
        if {$listed && [dict get $row status] eq "fail" && [dict get $row measured_run]} {
            dict set row status miss
        } elseif {$listed && [dict get $row status] eq "pass"} {
            dict set row status fail
            dict set row reason "listed as miss:sizer:[case $row], but it passes now; remove that row"
        }
        lappend result $row
    }
    return $result
}

# Ron of N1 and P1 on the schematic, every corner of the sizing file
proc predictions::ron_schematic_rows {sizing_path sizing ron_path} {
    variable ron_figures
    variable ron_limit

    set rows {}
    set problem ""
    if {[catch {read_file $ron_path "Ron measurement"} measured]} {
        set problem $measured
    }
    foreach corner [dict keys [dict get $sizing corners]] {
        set run -
        if {$problem eq "" && [dict exists $measured $corner run]} {
            set run [dict get $measured $corner run]
        }
        foreach name $ron_figures {
            set figure "$name, schematic"
            if {$problem ne ""} {
                lappend rows [failed_row $figure $corner $problem]
                continue
            }
            if {[catch {
                set predicted [prediction $sizing_path $sizing $corner $name 1]
                set value [figure $ron_path $measured $corner $name]
            } message]} {
                lappend rows [failed_row $figure $corner $message $run]
                continue
            }
            lappend rows [compare $figure $corner $predicted $value $ron_limit $run]
        }
    }
    return $rows
}

# Ron of the extracted arrays at the worst corner that sign-off names
proc predictions::ron_extracted_rows {sizing_path sizing report_path} {
    variable ron_limit

    if {[catch {ronhand::read_report $report_path} report]} {
        set rows {}
        foreach name {ron_n1_ohm ron_p1_ohm} {
            lappend rows [failed_row "$name, extracted" - $report]
        }
        return $rows
    }

    set rows {}
    foreach {item name} {ron_n1 ron_n1_ohm ron_p1 ron_p1_ohm} {
        set corner [dict get $report $item corner]
        set value [dict get $report $item value]
        set run "signoff run, extracted, spec.$item in [file tail $report_path]"
        if {[catch {prediction $sizing_path $sizing $corner $name 1} predicted]} {
            lappend rows [failed_row "$name, extracted" $corner $predicted $run]
            continue
        }
        lappend rows [compare "$name, extracted" $corner $predicted $value $ron_limit $run]
    }
    return $rows
}

# Power path at tt and ss_hot, each run valid only with its charge balance in hand
proc predictions::power_path_rows {sizing_path sizing power_path} {
    variable power_corners
    variable power_figures
    variable balance_limit_pct

    set rows {}
    set problem ""
    if {[catch {read_file $power_path "power-path measurement"} measured]} {
        set problem $measured
    }
    foreach corner $power_corners {
        set void $problem
        set run -
        if {$void eq ""} {
            if {[dict exists $measured $corner run]} {
                set run [dict get $measured $corner run]
            }
            if {[catch {figure $power_path $measured $corner balance_pct} balance]} {
                set void $balance
            } elseif {abs($balance) > $balance_limit_pct} {
                set void "void run: $power_path gives balance_pct $balance at $corner, above $balance_limit_pct"
            }
        }

        dict for {name limit} $power_figures {
            if {[catch {
                set predicted [prediction $sizing_path $sizing $corner $name \
                    [expr {[lindex $limit 0] eq "relative"}]]
                set value [figure $power_path $measured $corner $name]
            } message]} {
                if {$void ne ""} {
                    set message $void
                }
                lappend rows [failed_row $name $corner $message $run]
                continue
            }
            set row [compare $name $corner $predicted $value $limit $run]
            if {$void ne ""} {
                dict set row status fail
                dict set row reason $void
            }
            lappend rows $row
        }
    }
    return $rows
}

# Every comparison; an unusable sizing file stops the check with an error.
proc predictions::check {sizing_path ron_path report_path power_path} {
    variable load
    set sizing [read_sizing $sizing_path]
    lookup $sizing_path $sizing [list loads $load]
    return [concat \
        [ron_schematic_rows $sizing_path $sizing $ron_path] \
        [ron_extracted_rows $sizing_path $sizing $report_path] \
        [power_path_rows $sizing_path $sizing $power_path]]
}

proc predictions::failures {rows} {
    set result {}
    foreach row $rows {
        if {[dict get $row status] eq "fail"} {
            lappend result "[dict get $row figure] at [dict get $row corner]: [dict get $row reason]"
        }
    }
    return $result
}

proc predictions::table {rows} {
    set lines [list \
        "| Figure | Corner | Predicted | Measured | Agreement | Limit | Result | Run |" \
        "|---|---|---|---|---|---|---|---|"]
    foreach row $rows {
        set result [dict get $row status]
        if {$result eq "fail"} {
            set result "FAIL: [dict get $row reason]"
        } elseif {$result eq "miss"} {
            set result "listed miss ([case $row]): [dict get $row reason]"
        }
        set cells {}
        foreach key {figure corner predicted measured agreement limit} {
            lappend cells [dict get $row $key]
        }
        lappend cells $result [dict get $row run]
        set text {}
        foreach cell $cells {
            lappend text [string map {| /} $cell]
        }
        lappend lines "| [join $text { | }] |"
    }
    return $lines
}

proc predictions::write_report {path rows inputs} {
    variable load
    set passed [llength [lsearch -all [lmap row $rows {dict get $row status}] pass]]
    file mkdir [file dirname $path]
    set channel [open $path.new w]
    puts $channel "# Sizing predictions against their measurements\n"
    puts $channel "Predictions from [lindex $inputs 0] at $load ohm, measured in\
        [join [lrange $inputs 1 end] {, }].\
        $passed of [llength $rows] comparisons pass.\n"
    puts $channel [join [table $rows] \n]
    close $channel
    file rename -force $path.new $path
}

proc predictions::main {arguments} {
    set misses {}
    if {[lindex $arguments 0] eq "-misses"} {
        set misses_path [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] != 5} {
        puts stderr "usage: tclsh sizer/check_predictions.tcl ?-misses PENDING? SIZING RON_SCHEMATIC REPORT_JSON POWER_PATH OUTPUT_MD"
        return 2
    }
    lassign $arguments sizing_path ron_path report_path power_path output
    file delete -force $output

    if {[info exists misses_path] && [catch {listed_misses $misses_path} misses]} {
        puts stderr "predictions: $misses"
        return 1
    }
    if {[catch {check $sizing_path $ron_path $report_path $power_path} rows]} {
        puts stderr "predictions: $rows"
        return 1
    }
    set rows [apply_misses $rows $misses]
    write_report $output $rows [lrange $arguments 0 3]

    puts [join [table $rows] \n]
    set failed [llength [failures $rows]]
    set missed [llength [lsearch -all [lmap row $rows {dict get $row status}] miss]]
    set passed [expr {[llength $rows] - $failed - $missed}]
    puts "predictions: $passed of [llength $rows] comparisons pass, $missed listed misses, $failed fail, see $output"
    return [expr {$failed > 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [predictions::main $::argv]
}
