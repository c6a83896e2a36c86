# Counts file: the finger counts and width that the layout and netlists are built from

source [file join [file dirname [info script]] dictfile.tcl]

namespace eval counts {}

proc counts::read {path} {
    set body [dictfile::read $path]
    dictfile::require $path $body {finger_width_um n1_fingers p1_fingers}
    foreach key {n1_fingers p1_fingers} {
        set value [dict get $body $key]
        if {![string is integer -strict $value] || $value < 1} {
            error "$path: $key must be a whole number above 0, not '$value'"
        }
    }
    set width [dict get $body finger_width_um]
    if {![string is double -strict $width] || $width < 50} {
        error "$path: finger_width_um must be 50 or more, not '$width'"
    }
    return $body
}
