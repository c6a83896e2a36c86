# Writes the counts of the arrays for a spec: tclsh sizer/make_counts.tcl SPEC COUNTS
# Until the engine exists, the counts come from the hand-set file that the spec names.

set here [file dirname [info script]]
source [file join $here spec.tcl]
source [file join $here counts.tcl]

if {$argc != 2} {
    puts stderr "usage: tclsh sizer/make_counts.tcl SPEC COUNTS"
    exit 2
}
lassign $argv spec_path output

if {[catch {
    set spec [spec::read $spec_path]
    set source_path [file join [file dirname $spec_path] [dict get $spec counts]]
    set counts [counts::read $source_path]
    set spec_width [dict get $spec finger_width_um]
    if {[dict get $counts finger_width_um] != $spec_width} {
        error "$source_path: finger width [dict get $counts finger_width_um] um, but the spec sets $spec_width um"
    }
} problem]} {
    puts stderr $problem
    exit 1
}

file mkdir [file dirname $output]
set channel [open $output w]
puts $channel "# Written by sizer/make_counts.tcl from [file tail $spec_path] and [file tail $source_path]"
dict for {key value} $counts {
    puts $channel [list $key $value]
}
puts $channel "switches \{"
dict for {name switch} [counts::switches $counts] {
    puts $channel "    [list $name $switch]"
}
puts $channel "\}"
close $channel
