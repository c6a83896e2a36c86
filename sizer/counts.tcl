# Counts file: the finger counts and width that the layout and netlists are built from

source [file join [file dirname [info script]] dictfile.tcl]

namespace eval counts {
    # switches and their guard rings, innermost ring first; a ring's layers
    # are ptap, ntap or nwell, each of which must close on its own
    variable switches {
        N1 {cell avd_n1 kind n drain VD source VSS gate GN
            rings {{name "p+ ring" layers ptap net VSS} {name "n-well ring" layers {nwell ntap} net VDDA}}}
        P1 {cell avd_p1 kind p drain VD source VOUT gate GP
            rings {{name "n+ ring" layers ntap net VNW} {name "p+ ring" layers ptap net VSS}}}
    }
    variable ring_layers {ptap ntap nwell}
}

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

# the switch table for the counts, with each switch's fingers filled in
proc counts::switches {body} {
    variable switches
    set table {}
    dict for {name switch} $switches {
        dict set switch fingers [dict get $body [string tolower $name]_fingers]
        dict set switch finger_width_um [dict get $body finger_width_um]
        dict set table $name $switch
    }
    return $table
}

# the switch table of a written counts file, as the guard ring check reads it
proc counts::expected {path} {
    variable ring_layers
    set body [read $path]
    if {![dict exists $body switches]} {
        error "$path: no switches"
    }
    set table [dict get $body switches]
    if {[catch {dict size $table}] || [dict size $table] == 0} {
        error "$path: switches must be a dict of one or more switches"
    }
    dict for {name switch} $table {
        if {[catch {dict size $switch}]} {
            error "$path: switch $name is not a dict"
        }
        dictfile::require "$path: switch $name" $switch {cell kind fingers drain source gate rings}
        if {[dict get $switch kind] ni {n p}} {
            error "$path: switch $name must be of kind n or p, not '[dict get $switch kind]'"
        }
        set key [string tolower $name]_fingers
        if {![dict exists $body $key] || [dict get $switch fingers] != [dict get $body $key]} {
            error "$path: switch $name has [dict get $switch fingers] fingers, but $key does not say so"
        }
        if {[llength [dict get $switch rings]] == 0} {
            error "$path: switch $name has no ring"
        }
        foreach ring [dict get $switch rings] {
            if {[catch {dict size $ring}]} {
                error "$path: a ring of $name is not a dict"
            }
            dictfile::require "$path: a ring of $name" $ring {name layers net}
            if {[llength [dict get $ring layers]] == 0} {
                error "$path: the [dict get $ring name] of $name has no layer"
            }
            foreach layer [dict get $ring layers] {
                if {$layer ni $ring_layers} {
                    error "$path: the [dict get $ring name] of $name names layer '$layer', not one of $ring_layers"
                }
            }
        }
    }
    return $table
}
