# Writes the netlists, counts, start points and report of a sizing:
# tclsh sizer/write_outputs.tcl SIZING SIZER_FOLDER NETLIST_FOLDER

set here [file dirname [info script]]
source [file join $here counts.tcl]
source [file join $here writers.tcl]

if {$argc != 3} {
    puts stderr "usage: tclsh sizer/write_outputs.tcl SIZING SIZER_FOLDER NETLIST_FOLDER"
    exit 2
}
lassign $argv sizing_path sizer_folder netlist_folder

if {[catch {
    set sizing [writers::read_sizing $sizing_path]
    set source [file tail $sizing_path]
    set texts [dict create \
        [file join $sizer_folder avd.counts] [writers::counts_text $sizing $source] \
        [file join $sizer_folder avd.start] [writers::start_text $sizing $source] \
        [file join $sizer_folder avd_report.md] [writers::report $sizing $source]]
    foreach {kind cell} {n avd_n1 p avd_p1} {
        dict set texts [file join $netlist_folder $cell.spice] \
            "* $cell, written by sizer/write_outputs.tcl from $source\n\n[writers::array_subckt $kind $cell $sizing]"
    }
} problem]} {
    puts stderr "writers failed: $problem"
    exit 1
}

file mkdir $sizer_folder $netlist_folder
dict for {path text} $texts {
    set channel [open $path w]
    puts $channel $text
    close $channel
}
