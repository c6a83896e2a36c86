package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer counts.tcl]
source [file join $root sizer writers.tcl]

set folder [file join $root build tests guard_ring]
file delete -force $folder
file mkdir $folder

proc case {name} {
    return [file join $::root tests cases $name]
}

# counts of three fingers a switch, written by the sizing tool's own writer
set counts [file join $folder avd.counts]
set channel [open $counts w]
puts $channel [writers::counts_text [counts::read [case guard_ring.counts]] guard_ring.counts]
close $channel

# builds the layouts of one case once, and returns their GDS files
proc layouts {name} {
    set output [file join $::folder $name]
    if {![file exists [file join $output avd_p1.gds]]} {
        set magic [list magic -dnull -noconsole \
            -rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]]
        set ::env(GUARD_COUNTS) $::counts
        set ::env(GUARD_CASE) $name
        set ::env(GUARD_OUT) $output
        try {
            exec {*}$magic [case guard_ring_cases.tcl] < /dev/null > [file join $::folder $name.log] 2>@1
        } finally {
            unset ::env(GUARD_COUNTS) ::env(GUARD_CASE) ::env(GUARD_OUT)
        }
    }
    return [list [file join $output avd_n1.gds] [file join $output avd_p1.gds]]
}

# exit status and output of the check
proc check {counts_path args} {
    set status 0
    if {[catch {exec $::env(PYTHON_EXE) [file join $::root checks guard_ring.py] $counts_path {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    return [list $status $output]
}

proc check_case {name} {
    return [check $::counts {*}[layouts $name]]
}

# lines of the output that match a pattern
proc matching {output pattern} {
    return [lsearch -all -inline -glob [split $output \n] $pattern]
}

# arrays as tiled
test guard-1 {both arrays as tiled pass, with every finger and ring} -body {
    lassign [check_case tiled] status output
    list $status [matching $output {*fingers found*}] [llength [matching $output {*closed, on*}]] \
        [lindex [split $output \n] end]
} -result {0 {{N1: 3 of 3 fingers found in avd_n1} {P1: 3 of 3 fingers found in avd_p1}} 5 {guard rings: PASS}}
test guard-2 {a closed p+ ring on VSS outside the n-well ring does not stand in for the inner one} -body {
    lassign [check_case n1_extra_ring] status output
    list $status [matching $output {N1 p+ ring*}]
} -result {0 {{N1 p+ ring: ptap closed, on VSS}}}

# a gap of one grid step in each ring
test guard-3 {a gap in the side of the p+ ring of N1, beside the first finger's own tap, fails} -body {
    lassign [check_case n1_ring_gap_side] status output
    list $status [matching $output {N1 p+ ring*}]
} -result {1 {{N1 p+ ring: open near (-3.440, 25.002) um in ptap}}}
test guard-4 {a gap in the top of the p+ ring of N1 fails} -body {
    lassign [check_case n1_ring_gap_top] status output
    list $status [llength [matching $output {N1 p+ ring: open near * in ptap}]]
} -result {1 1}
test guard-5 {a gap in the n-well ring of N1 fails in the well and in its tap} -body {
    lassign [check_case n1_well_gap] status output
    list $status [matching $output {N1 n-well ring*}]
} -result {1 {{N1 n-well ring: open near (4.332, 55.399) um in nwell} {N1 n-well ring: open near (4.332, 54.799) um in ntap}}}
test guard-6 {a gap in the n+ ring of P1 fails} -body {
    lassign [check_case p1_ring_gap] status output
    list $status [llength [matching $output {P1 n+ ring: open near * in ntap}]]
} -result {1 1}
test guard-7 {a gap in the outer p+ ring of P1 fails} -body {
    lassign [check_case p1_outer_gap] status output
    list $status [llength [matching $output {P1 p+ ring: open near * in ptap}]]
} -result {1 1}
test guard-8 {the p+ ring of N1 is still judged open when a closed ring lies outside it} -body {
    lassign [check_case n1_extra_ring_gap] status output
    list $status [llength [matching $output {N1 p+ ring: open near * in ptap}]]
} -result {1 1}

# nets and fingers
test guard-9 {the outer ring of P1 labelled VNW fails} -body {
    lassign [check_case p1_wrong_net] status output
    list $status [matching $output {P1 p+ ring*}]
} -result {1 {{P1 p+ ring: ptap on VNW, not VSS}}}
test guard-10 {the outer ring of P1 without its label fails} -body {
    lassign [check_case p1_unlabelled] status output
    list $status [matching $output {P1 p+ ring*}]
} -result {1 {{P1 p+ ring: ptap on an unlabelled net, not VSS}}}
test guard-11 {N1 with one finger missing fails} -body {
    lassign [check_case n1_missing_finger] status output
    list $status [matching $output {N1: *fingers*}]
} -result {1 {{N1: 2 of 3 fingers found in avd_n1}}}

# layouts that are missing, unreadable or short of a switch
test guard-12 {a missing layout file fails} -body {
    lassign [layouts tiled] n1
    check $::counts $n1 [file join $::folder nothing.gds]
} -result [list 1 "guard rings: no layout file [file join $::folder nothing.gds]\nguard rings: FAIL"]
test guard-13 {an unreadable layout file fails} -body {
    set path [file join $::folder unreadable.gds]
    set channel [open $path w]
    puts $channel "not a layout"
    close $channel
    lassign [check $::counts [lindex [layouts tiled] 0] $path] status output
    list $status [llength [matching $output "guard rings: $path cannot be read*"]]
} -result {1 1}
test guard-14 {a switch that no layout holds fails} -body {
    lassign [check $::counts [lindex [layouts tiled] 0]] status output
    list $status [lrange [split $output \n] end-1 end]
} -result {1 {{guard rings: no layout holds cell avd_p1} {guard rings: FAIL}}}
test guard-15 {a cell in two layouts fails} -body {
    lassign [layouts tiled] n1 p1
    lassign [check $::counts $n1 $p1 [lindex [layouts n1_ring_gap_top] 0]] status output
    list $status [llength [matching $output {guard rings: cell avd_n1 is in more than one layout*}]]
} -result {1 1}
test guard-16 {no layout at all is a usage error} -body {
    check $::counts
} -match glob -result {2 {usage:*}}

# counts
test guard-17 {counts without a switch table fail} -body {
    lassign [check [case counts_good.counts] {*}[layouts tiled]] status output
    list $status [llength [matching $output {guard rings: *no switches}]]
} -result {1 1}
test guard-18 {a missing counts file fails} -body {
    lassign [check [case nothing.counts] {*}[layouts tiled]] status output
    list $status [llength [matching $output {guard rings: *no such file*}]]
} -result {1 1}
test guard-19 {a garbled counts file fails} -body {
    lassign [check [case guard_garbled.counts] {*}[layouts tiled]] status output
    list $status [llength [matching $output {guard rings: *not a Tcl dict}]]
} -result {1 1}
test guard-20 {a ring on an unknown layer fails} -body {
    counts::expected [case guard_bad_layer.counts]
} -returnCodes error -match glob -result {*names layer 'pwell'*}
test guard-21 {a switch table that disagrees with the finger count fails} -body {
    counts::expected [case guard_wrong_count.counts]
} -returnCodes error -match glob -result {*switch N1 has 4 fingers*}
test guard-22 {a switch without rings fails} -body {
    counts::expected [case guard_no_ring.counts]
} -returnCodes error -match glob -result {*switch N1 has no ring}
test guard-23 {the written counts carry both switches with their rings} -body {
    set table [counts::expected $::counts]
    list [dict keys $table] [dict get $table N1 fingers] \
        [lmap ring [dict get $table P1 rings] {dict get $ring net}]
} -result {{N1 P1} 3 {VNW VSS}}

cleanupTests
