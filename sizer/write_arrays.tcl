# Writes the netlists of the N1 and P1 arrays: tclsh sizer/write_arrays.tcl COUNTS FOLDER

set here [file dirname [info script]]
source [file join $here counts.tcl]
source [file join $here writers.tcl]

if {$argc != 2} {
    puts stderr "usage: tclsh sizer/write_arrays.tcl COUNTS FOLDER"
    exit 2
}
lassign $argv counts_path folder
if {[catch {counts::read $counts_path} counts]} {
    puts stderr $counts
    exit 1
}
file mkdir $folder
foreach {kind cell} {n avd_n1 p avd_p1} {
    set channel [open [file join $folder $cell.spice] w]
    puts $channel "* $cell, written by sizer/write_arrays.tcl from [file tail $counts_path]\n"
    puts $channel [writers::array_subckt $kind $cell $counts]
    close $channel
}
