# Spec file of the sizing tool: a Tcl dict of design inputs and operating conditions

source [file join [file dirname [info script]] dictfile.tcl]

namespace eval spec {
    variable required {kit vin_peak_v fin_hz load_ohm c_in_f c_load_f finger_width_um
        gate_length_um drive_v corners trip_on_v trip_off_v delay_on_ns delay_off_ns
        control_ua driver_taper gate_edge_ns reverse_target_pct ron_limit_ohm fingers_max sweeps}
    variable positive {vin_peak_v fin_hz c_in_f finger_width_um gate_length_um drive_v
        control_ua gate_edge_ns reverse_target_pct}
    variable per_switch {trip_on_v trip_off_v delay_on_ns delay_off_ns ron_limit_ohm fingers_max}

    # kits the tool knows, each with its combined model library under PDK_ROOT
    variable kits {sky130 {sky130A libs.tech combined sky130.lib.spice}}
}

proc spec::number {path key value {minimum ""}} {
    if {![string is double -strict $value] || ($minimum ne "" && $value < $minimum)} {
        set bound [expr {$minimum eq "" ? "a number" : "a number of $minimum or more"}]
        error "$path: $key must be $bound, not '$value'"
    }
}

proc spec::read {path} {
    variable required
    variable positive
    variable per_switch
    set body [dictfile::read $path]
    dictfile::require $path $body $required

    foreach key $positive {
        set value [dict get $body $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "$path: $key must be a positive number, not '$value'"
        }
    }
    foreach key $per_switch {
        set value [dict get $body $key]
        if {[catch {dict size $value}]} {
            error "$path: $key must give n1 and p1, not '$value'"
        }
        foreach switch {n1 p1} {
            if {![dict exists $value $switch]} {
                error "$path: $key has no $switch"
            }
            number $path "$key $switch" [dict get $value $switch] 0
        }
    }
    foreach switch {n1 p1} {
        if {[dict get $body trip_off_v $switch] < [dict get $body trip_on_v $switch]} {
            error "$path: the turn-off trip point of $switch lies under its turn-on trip point"
        }
    }
    number $path driver_taper [dict get $body driver_taper] 1.5
    foreach key {load_ohm c_load_f} {
        if {[catch {dict size [dict get $body $key]}]} {
            error "$path: $key must be a dict, not '[dict get $body $key]'"
        }
    }
    foreach {key name} {load_ohm steady load_ohm stretch load_ohm light c_load_f load} {
        if {![dict exists $body $key $name]} {
            error "$path: $key has no $name"
        }
        number $path "$key $name" [dict get $body $key $name] 0
    }
    if {[catch {dict size [dict get $body corners]}] || [dict size [dict get $body corners]] == 0} {
        error "$path: corners must be a dict of one or more corners"
    }
    dict for {name corner} [dict get $body corners] {
        if {[catch {dict size $corner}] || ![dict exists $corner process] || ![dict exists $corner temp]} {
            error "$path: corner $name must give process and temp"
        }
        if {[dict get $corner process] ni {tt ss ff sf fs}} {
            error "$path: corner $name has process '[dict get $corner process]', not one of tt ss ff sf fs"
        }
        number $path "temp of corner $name" [dict get $corner temp]
    }
    foreach sweep {fine octave} {
        if {![dict exists $body sweeps $sweep] || [llength [dict get $body sweeps $sweep]] == 0} {
            error "$path: sweeps has no $sweep"
        }
        foreach factor [dict get $body sweeps $sweep] {
            if {![string is double -strict $factor] || $factor <= 0} {
                error "$path: sweeps $sweep holds '$factor', not a positive factor"
            }
        }
    }
    library [dict get $body kit]
    return $body
}

# model library of a kit under PDK_ROOT
proc spec::library {kit} {
    variable kits
    if {![dict exists $kits $kit]} {
        error "unknown kit '$kit': the only known kit is [join [dict keys $kits] {, }]"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, so the $kit models cannot be found"
    }
    set path [file join $::env(PDK_ROOT) {*}[dict get $kits $kit]]
    if {![file readable $path]} {
        error "no $kit model library at $path (PDK_ROOT is $::env(PDK_ROOT))"
    }
    if {[regexp {\s} $path]} {
        error "the $kit model library path '$path' holds a space, which the .lib line cannot take"
    }
    return $path
}

# vdd and fin of every corner of a limits file, as a list of {name vdd fin}
proc spec::limits_corners {path} {
    set corners {}
    foreach block [limits_blocks $path] {
        if {![regexp -line {^name\s*=\s*"([^"]+)"} $block -> name]
            || ![regexp -line {^vdd\s*=\s*([-0-9.eE+]+)\s*$} $block -> vdd]
            || ![regexp -line {^params\s*=\s*\{.*\mfin\s*=\s*([-0-9.eE+]+)} $block -> fin]} {
            error "$path: a corner without name, vdd or fin"
        }
        lappend corners [list $name $vdd $fin]
    }
    return $corners
}

# process and temperature of every corner of a limits file, as a dict
proc spec::limits_conditions {path} {
    set corners {}
    foreach block [limits_blocks $path] {
        if {![regexp -line {^name\s*=\s*"([^"]+)"} $block -> name]
            || ![regexp -line {^process\s*=\s*"([^"]+)"} $block -> process]
            || ![regexp -line {^temp\s*=\s*([-0-9.eE+]+)\s*$} $block -> temp]} {
            error "$path: a corner without name, process or temp"
        }
        dict set corners $name [dict create process $process temp $temp]
    }
    return $corners
}

proc spec::limits_blocks {path} {
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set blocks {}
    foreach block [lrange [split [string map {"\[\[corner\]\]" \x01} $text] \x01] 1 end] {
        regsub {\n\[.*} $block "" block
        lappend blocks $block
    }
    if {[llength $blocks] == 0} {
        error "$path: no corner"
    }
    return $blocks
}
