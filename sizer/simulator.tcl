# One ngspice run of a hand check's deck, with the kit's combined library

package require Tcl 8.6

namespace eval simulator {}

# Errors go through the caller's own fail command, so that each check keeps
# its error codes.
proc simulator::library {fail} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        {*}$fail MEASURE "PDK_ROOT is not set, so the sky130 models cannot be found"
    }
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $library]} {
        {*}$fail MEASURE "no sky130 model library at $library (PDK_ROOT is $::env(PDK_ROOT))"
    }
    if {[auto_execok ngspice] eq ""} {
        {*}$fail MEASURE "ngspice is not on PATH"
    }
    return $library
}

proc simulator::run {deck log fail} {
    if {[catch {exec ngspice -b $deck >& $log} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            {*}$fail MEASURE "ngspice exited with status [lindex $code 2] on $deck, see $log"
        }
        {*}$fail MEASURE "ngspice could not be run on $deck: $message"
    }
    set channel [open $log r]
    set output [read $channel]
    close $channel
    return $output
}
