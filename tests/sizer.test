package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer spec.tcl]
source [file join $root sizer counts.tcl]
source [file join $root sizer writers.tcl]

proc case {name} {
    return [file join $::root tests cases $name]
}

proc run_tool {script args} {
    catch {exec tclsh [file join $::root sizer $script] {*}$args 2>@1} output options
    return [list [dict get $options -code] $output]
}

# counts file
test counts-1 {a good counts file reads whole} -body {
    dict get [counts::read [case counts_good.counts]] p1_fingers
} -result 38
test counts-2 {a missing key fails} -body {
    counts::read [case counts_no_p1.counts]
} -returnCodes error -match glob -result {*no p1_fingers}
test counts-3 {a garbled file fails} -body {
    counts::read [case counts_garbled.counts]
} -returnCodes error -match glob -result {*not a Tcl dict}
test counts-4 {a finger just under 50 um fails} -body {
    counts::read [case counts_narrow.counts]
} -returnCodes error -match glob -result {*50 or more*}
test counts-5 {zero fingers fail} -body {
    counts::read [case counts_zero.counts]
} -returnCodes error -match glob -result {*n1_fingers must be a whole number*}
test counts-6 {a fraction of a finger fails} -body {
    counts::read [case counts_fraction.counts]
} -returnCodes error -match glob -result {*n1_fingers must be a whole number*}
test counts-7 {a missing file fails} -body {
    counts::read [case nothing.counts]
} -returnCodes error -match glob -result {*no such file*}

# spec against the copied limits
test spec-1 {the spec's input peak and frequency equal every corner of the limits} -body {
    set spec [spec::read [file join $::root spec avd.spec]]
    set differ {}
    foreach corner [spec::limits_corners [file join $::root signoff avd.limits.toml]] {
        lassign $corner name vdd fin
        if {$vdd != [dict get $spec vin_peak_v] || $fin != [dict get $spec fin_hz]} {
            lappend differ $name
        }
    }
    set differ
} -result {}
test spec-2 {a corner whose vdd differs is found} -body {
    set spec [spec::read [file join $::root spec avd.spec]]
    set differ {}
    foreach corner [spec::limits_corners [case limits_tt_vdd.toml]] {
        lassign $corner name vdd
        if {$vdd != [dict get $spec vin_peak_v]} {
            lappend differ $name
        }
    }
    set differ
} -result tt
test spec-3 {a spec without the input frequency fails} -body {
    spec::read [case spec_no_fin.spec]
} -returnCodes error -match glob -result {*no fin_hz}
test spec-4 {a limits file without corners fails} -body {
    spec::limits_corners [case counts_good.counts]
} -returnCodes error -match glob -result {*no corner}

# counts step of make
test make-counts-1 {the counts follow the hand-set file} -setup {
    set output [file join $::root build tests counts ok.counts]
} -body {
    lassign [run_tool make_counts.tcl [case spec_good.spec] $output] code
    list $code [dict get [counts::read $output] n1_fingers]
} -result {0 22}
test make-counts-2 {a counts file of another finger width than the spec fails} -body {
    lassign [run_tool make_counts.tcl [case spec_wide.spec] [file join $::root build tests counts wide.counts]] code output
    list $code [string match *60* $output]
} -result {1 1}

# array netlists
test writers-1 {one kit device per finger, in the port order of the layout} -body {
    set text [writers::array_subckt n avd_n1 [counts::read [case counts_good.counts]]]
    set lines [split $text \n]
    list [lindex $lines 0] [llength [lsearch -all $lines XM*]] [lindex $lines 1] [lindex $lines end]
} -result {{.subckt avd_n1 VD VSS GN VDDA} 22 {XM1 VD GN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=50 L=0.5} {.ends avd_n1}}
test writers-2 {P1 sits in its own well} -body {
    set text [writers::array_subckt p avd_p1 [counts::read [case counts_good.counts]]]
    set lines [split $text \n]
    list [lindex $lines 0] [llength [lsearch -all $lines XM*]] [lindex $lines 1]
} -result {{.subckt avd_p1 VD VOUT GP VNW VSS} 38 {XM1 VD GP VOUT VNW sky130_fd_pr__pfet_g5v0d10v5 W=50 L=0.5}}
test writers-3 {no multiplier on any instance} -body {
    regexp -nocase {\mm\s*=} [writers::array_subckt p avd_p1 [counts::read [case counts_good.counts]]]
} -result 0
test writers-4 {the writer fails on a garbled counts file} -body {
    lindex [run_tool write_arrays.tcl [case counts_garbled.counts] [file join $::root build tests netlist]] 0
} -result 1

cleanupTests
