# Writers: netlists of the pass-switch arrays from the counts

namespace eval writers {
    variable devices {
        n {model sky130_fd_pr__nfet_g5v0d10v5 ports {VD VSS GN VDDA} drain VD gate GN source VSS body VSS}
        p {model sky130_fd_pr__pfet_g5v0d10v5 ports {VD VOUT GP VNW VSS} drain VD gate GP source VOUT body VNW}
    }
}

# one array of kind n or p as a subcircuit, each finger a kit device of its own
proc writers::array_subckt {kind cell counts} {
    set count [dict get $counts ${kind}1_fingers]
    set width [dict get $counts finger_width_um]
    variable devices
    set device [dict get $devices $kind]
    dict with device {}
    set lines [list ".subckt $cell [join $ports]"]
    for {set index 1} {$index <= $count} {incr index} {
        lappend lines "XM$index $drain $gate $source $body $model W=$width L=0.5"
    }
    lappend lines ".ends $cell"
    return [join $lines \n]
}
