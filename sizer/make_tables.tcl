# Writes the gm/ID and Ron tables for a spec: tclsh sizer/make_tables.tcl SPEC FOLDER [JOBS]

set here [file dirname [info script]]
source [file join $here tables.tcl]

if {$argc < 2 || $argc > 3} {
    puts stderr "usage: tclsh sizer/make_tables.tcl SPEC FOLDER \[JOBS\]"
    exit 2
}
lassign $argv spec_path folder jobs

# spec and arguments, all checked before the folder is touched
if {[catch {
    set spec [spec::read $spec_path]
    set kit [dict get $spec kit]
    set width [dict get $spec finger_width_um]

    if {$jobs eq ""} {
        set jobs [string trim [exec nproc]]
    }
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "JOBS must be a whole number above 0, not '$jobs'"
    }
} problem]} {
    puts stderr $problem
    exit 1
}

proc report {name status seconds} {
    puts [format "%-24s %-6s %6.1f s" $name $status $seconds]
    flush stdout
}

set start [clock milliseconds]
if {[catch {tables::make $folder -kit $kit -width $width -jobs $jobs -report report} written]} {
    puts stderr $written
    exit 1
}
set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
puts [format "%d tables in %s, %d decks at a time, %.1f s" [llength $written] $folder $jobs $seconds]
