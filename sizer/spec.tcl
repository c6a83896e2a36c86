# Spec file of the sizing tool: a Tcl dict of design inputs and operating conditions

source [file join [file dirname [info script]] dictfile.tcl]

namespace eval spec {
    variable required {vin_peak_v fin_hz load_ohm c_in_f c_load_f finger_width_um
        gate_length_um drive_v delay_target_ns reverse_target_pct design_corner ron_limit_ohm counts}
}

proc spec::read {path} {
    variable required
    set body [dictfile::read $path]
    dictfile::require $path $body $required
    foreach key {vin_peak_v fin_hz c_in_f finger_width_um gate_length_um drive_v delay_target_ns} {
        set value [dict get $body $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "$path: $key must be a positive number, not '$value'"
        }
    }
    return $body
}

# vdd and fin of every corner of a limits file, as a list of {name vdd fin}
proc spec::limits_corners {path} {
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set corners {}
    set blocks [split [string map {"\[\[corner\]\]" \x01} $text] \x01]
    foreach block [lrange $blocks 1 end] {
        regsub {\n\[.*} $block "" block
        if {![regexp -line {^name\s*=\s*"([^"]+)"} $block -> name]
            || ![regexp -line {^vdd\s*=\s*([-0-9.eE+]+)\s*$} $block -> vdd]
            || ![regexp -line {^params\s*=\s*\{.*\mfin\s*=\s*([-0-9.eE+]+)} $block -> fin]} {
            error "$path: a corner without name, vdd or fin"
        }
        lappend corners [list $name $vdd $fin]
    }
    if {[llength $corners] == 0} {
        error "$path: no corner"
    }
    return $corners
}
