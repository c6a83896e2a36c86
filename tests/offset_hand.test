package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root sizer offset_hand.tcl]

# AVD_OFFSET_LOG points the check at another run, such as one of signoff sim
set trip_log [file join $root build signoff avd spec delay tt_vdda_3.0 run.log]
if {[info exists env(AVD_OFFSET_LOG)]} {
    set trip_log $env(AVD_OFFSET_LOG)
}

test offset-hand-tt {early-turn-off offset of CMP_N at tt and 3.0 V within 30% of the hand value} -setup {
    set folder [file join $root build tests offset_hand real]
    file delete -force $folder
    file mkdir $folder
} -body {
    set trips [offsethand::read_trips $trip_log]
    set measured [offsethand::measured_offset $trips]
    set hand [offsethand::hand_offset [dict get $trips n1_trip_off_v] $folder]

    puts [outputChannel] [format "trips from %s: on %.4f V, off %.4f V" \
        $trip_log [dict get $trips n1_trip_on_v] [dict get $trips n1_trip_off_v]]
    puts [outputChannel] [format "unit %.4g A, XROFF %.4g ohm, drop %.4f V, gm %.4g S, gmbs %.4g S at %.4g A" \
        [dict get $hand unit_a] [dict get $hand resistance_ohm] [dict get $hand drop_v] \
        [dict get $hand gm_s] [dict get $hand gmbs_s] [dict get $hand input_a]]
    set line [offsethand::compare $measured [dict get $hand offset_v] $offsethand::tolerance]
    puts [outputChannel] $line
    set line
} -match glob -result {measured * V, hand * V, ratio *}

cleanupTests
