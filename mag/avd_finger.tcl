# Pass-switch fingers of the doubler, painted in Magic

# One finger is one thick-oxide device of L = 0.5 um with the gate drawn
# vertically, the source to its left and the drain to its right. A 50 um
# finger is too tall for the guard ring alone to meet the 15 um latch-up reach,
# so every finger carries a tap stripe of its own: the N finger's p+ tap is
# butted to its source, and the P finger's n+ tap stands apart because its
# well is switched.

namespace eval finger {
    variable length 0.5
    # gate bars, y beyond each end of the diffusion
    variable bar {0.3 0.8}
    # contacts: clearance to the gate, width of the contacted strip, diffusion beyond it
    variable contact_gap 0.3
    variable contact_width 0.68
    variable contact_over 0.21
    # tap stripe width, and its clearance to the source where it is not butted
    variable tap_width 0.7
    variable tap_gap {n 0.0 p 0.4}
    variable shape
}

# x edges of every stripe relative to the gate's left edge
proc finger::layout {} {
    variable length
    variable contact_gap
    variable contact_width
    variable contact_over
    variable tap_width
    variable tap_gap
    variable shape
    set reach [expr {$contact_gap + $contact_width + $contact_over}]
    set shape {}
    foreach kind {n p} {
        set source [list [expr {-$reach}] 0.0]
        set drain [list $length [expr {$length + $reach}]]
        set source_contact [list [expr {-$contact_gap - $contact_width}] [expr {-$contact_gap}]]
        set drain_contact [list [expr {$length + $contact_gap}] [expr {$length + $contact_gap + $contact_width}]]
        set tap_right [expr {-$reach - [dict get $tap_gap $kind]}]
        set tap [list [expr {$tap_right - $tap_width}] $tap_right]
        set left [expr {[lindex $tap 0] - 0.15}]
        set right [expr {[lindex $drain 1] + 0.35}]
        set strap_drain [list [expr {[lindex $drain_contact 0] - 0.05}] [lindex $drain 1]]
        if {$kind eq "n"} {
            set strap_tap {}
            set strap_source [list [expr {[lindex $tap 0] + 0.05}] [expr {[lindex $source_contact 1] + 0.05}]]
        } else {
            set strap_tap [list [expr {[lindex $tap 0] + 0.05}] [expr {[lindex $tap 1] - 0.05}]]
            set strap_source [list [lindex $source 0] [expr {[lindex $source_contact 1] + 0.05}]]
        }
        # metal 2 widens over the gate and towards the next finger
        set wide_source [list [lindex $strap_source 0] [expr {$length / 2.0 - 0.14}]]
        set wide_drain [list [expr {$length / 2.0 + 0.14}] [expr {$right - 0.1}]]
        dict set shape $kind [dict create pitch [expr {$right - $left}] left $left \
            wide_source $wide_source wide_drain $wide_drain \
            tap $tap source $source drain $drain \
            source_contact $source_contact drain_contact $drain_contact \
            strap_tap $strap_tap strap_source $strap_source strap_drain $strap_drain]
    }
}
finger::layout

proc finger::um {value} {
    return [format %.3fum $value]
}

proc finger::rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc finger::inset {layer x0 y0 x1 y1 dx dy} {
    rect $layer [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 - $dx}] [expr {$y1 - $dy}]
}

# local interconnect, metal 1 and metal 2 along a contacted stripe
proc finger::strap {x0 x1 wide width} {
    rect locali $x0 0.0 $x1 $width
    inset mcon $x0 0.0 $x1 $width 0.06 0.12
    rect metal1 $x0 0.0 $x1 $width
    inset via1 $x0 0.0 $x1 $width 0.06 0.12
    rect metal2 {*}[lindex $wide 0] 0.0 [lindex $wide 1] $width
}

proc finger::gates {kind width} {
    variable length
    variable bar
    variable shape
    lassign $bar near far
    set left [dict get $shape $kind left]
    set right [expr {$left + [dict get $shape $kind pitch]}]

    rect poly 0.0 -$far $length [expr {$width + $far}]
    foreach {y0 y1} [list [expr {$width + $near}] [expr {$width + $far}] -$far -$near] {
        rect locali 0.0 $y0 $length $y1
        inset pc 0.0 $y0 $length $y1 0.08 0.08
        inset mcon 0.0 $y0 $length $y1 0.08 0.08
        rect metal1 $left $y0 $right $y1
    }
}

# one finger of kind n or p, gate's lower left corner at the origin
proc finger::draw {kind width} {
    variable length
    variable shape
    dict with shape $kind {}
    if {$kind eq "n"} {
        lassign {mvnfet mvndiff mvndc mvpsd mvpsc} device diffusion contact tap_layer tap_contact
    } else {
        lassign {mvpfet mvpdiff mvpdc mvnsd mvnsc} device diffusion contact tap_layer tap_contact
    }

    rect $device 0.0 0.0 $length $width
    rect $diffusion {*}[lindex $source 0] 0.0 [lindex $source 1] $width
    rect $diffusion [lindex $drain 0] 0.0 [lindex $drain 1] $width
    rect $tap_layer [lindex $tap 0] 0.0 [lindex $tap 1] $width

    inset $tap_contact [lindex $tap 0] 0.0 [lindex $tap 1] $width 0.12 0.12
    rect $contact [lindex $source_contact 0] 0.12 [lindex $source_contact 1] [expr {$width - 0.12}]
    rect $contact [lindex $drain_contact 0] 0.12 [lindex $drain_contact 1] [expr {$width - 0.12}]

    if {$strap_tap ne ""} {
        lassign $strap_tap x0 x1
        rect locali $x0 0.0 $x1 $width
        inset mcon $x0 0.0 $x1 $width 0.06 0.12
        rect metal1 $x0 0.0 $x1 $width
    }
    strap {*}$strap_source $wide_source $width
    strap {*}$strap_drain $wide_drain $width
    gates $kind $width
}
