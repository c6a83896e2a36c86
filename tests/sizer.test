package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer spec.tcl]
source [file join $root sizer counts.tcl]
source [file join $root sizer writers.tcl]
source [file join $root sizer dictfile.tcl]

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

# array netlists
test writers-1 {one kit device with the finger count as m, in the port order of the layout} -body {
    split [writers::array_subckt n avd_n1 [counts::read [case counts_good.counts]]] \n
} -result {{.subckt avd_n1 VD VSS GN VDDA} {XM1 VD GN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=50 L=0.5 m=22} {.ends avd_n1}}
test writers-2 {P1 sits in its own well} -body {
    lindex [split [writers::array_subckt p avd_p1 [counts::read [case counts_good.counts]]] \n] 1
} -result {XM1 VD GP VOUT VNW sky130_fd_pr__pfet_g5v0d10v5 W=50 L=0.5 m=38}
test writers-3 {the multiplier sits on the kit device alone} -body {
    set text [writers::array_subckt p avd_p1 [counts::read [case counts_good.counts]]]
    list [regexp -all -nocase {\mm\s*=} $text] [regexp -all -line {^X.* sky130_fd_pr__pfet_g5v0d10v5 .*m=38$} $text]
} -result {1 1}
# writers from a sizing
proc write_outputs {sizing name} {
    set folder [file join $::root build tests writers $name]
    file delete -force $folder
    set status [catch {exec tclsh [file join $::root sizer write_outputs.tcl] $sizing \
        [file join $folder sizer] [file join $folder netlist] 2>@1} message]
    regsub {\n?child process exited abnormally$} $message "" message
    return [list $status [llength [glob -nocomplain -directory $folder * */*]] $message]
}
proc folder_file {name args} {
    return [file join $::root build tests writers $name {*}$args]
}

test writers-4 {a sizing writes counts, start points, report and both netlists} -body {
    lassign [write_outputs [case sizing_small.sizing] small] status count
    set counts [counts::expected [folder_file small sizer avd.counts]]
    set netlist [split [read [set channel [open [folder_file small netlist avd_p1.spice]]]][close $channel] \n]
    list $status $count [dict get $counts N1 fingers] [dict get $counts P1 fingers] \
        [lindex $netlist 3]
} -result {0 7 42 45 {XM1 VD GP VOUT VNW sky130_fd_pr__pfet_g5v0d10v5 W=50 L=0.5 m=45}}
test writers-5 {the start points keep every row of the sizing} -body {
    lrange [dict get [dictfile::read [folder_file small sizer avd.start]] rows] 0 end
} -result {{load_500 tt 42 45 3.590607 1.858229} {load_160 tt 42 45 3.276576 1.757423}}
test writers-6 {the report marks inputs and names the run behind each checked figure} -body {
    set report [read [set channel [open [folder_file small sizer avd_report.md]]]][close $channel]
    list [regexp {\| control_ua \| uA \| 250 \| input, not a prediction \|} $report] \
        [regexp {\| ron_n1_ohm \| ohm \| 1\.024 \| ron testbench on the netlist} $report] \
        [regexp {\| dv_p1_v \| V \| 0\.265 \| power-path testbench at tt and ss_hot \|} $report] \
        [regexp {## Predictions at 160 ohm} $report]
} -result {1 1 1 1}
test writers-7 {a gate longer than the drawn finger writes nothing} -body {
    write_outputs [case sizing_long_gate.sizing] long
} -match glob -result {1 0 {writers failed: *gate length 1.0 um, but the finger cell is drawn at 0.5 um}}
test writers-8 {a sizing without predictions writes nothing} -body {
    write_outputs [case sizing_no_loads.sizing] no_loads
} -match glob -result {1 0 {writers failed: *no loads}}
test writers-9 {a garbled sizing writes nothing} -body {
    write_outputs [case counts_garbled.counts] garbled
} -match glob -result {1 0 {writers failed: *not a Tcl dict}}
cleanupTests
