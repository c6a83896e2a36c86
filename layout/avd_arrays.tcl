# N1 and P1 pass-switch arrays, tiled from the counts file (procs, sourced by layout/make_arrays.tcl)

source mag/avd_finger.tcl
source sizer/counts.tcl

namespace eval arrays {
    # clearances around the fingers, in um
    variable gap 0.6
    variable ring 0.8
    variable connector 0.5
    # n-well ring of N1 and the well of P1
    variable well_gap 1.2
    variable well_ring 2.0
    variable well_over 0.6
}

proc arrays::rect {layer x0 y0 x1 y1} {
    finger::rect $layer $x0 $y0 $x1 $y1
}

# closed ring of one layer, inner edges x0 y0 x1 y1, given width
proc arrays::ring {layer x0 y0 x1 y1 width} {
    rect $layer [expr {$x0 - $width}] [expr {$y0 - $width}] [expr {$x1 + $width}] $y0
    rect $layer [expr {$x0 - $width}] $y1 [expr {$x1 + $width}] [expr {$y1 + $width}]
    rect $layer [expr {$x0 - $width}] $y0 $x0 $y1
    rect $layer $x1 $y0 [expr {$x1 + $width}] $y1
}

# contacted tap ring on metal 1, inner edges x0 y0 x1 y1
proc arrays::tap_ring {tap contact x0 y0 x1 y1 width} {
    ring $tap $x0 $y0 $x1 $y1 $width
    set inset 0.12
    ring $contact [expr {$x0 - $inset}] [expr {$y0 - $inset}] [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
        [expr {$width - 2 * $inset}]
    ring locali $x0 $y0 $x1 $y1 $width
    ring mcon [expr {$x0 - $inset}] [expr {$y0 - $inset}] [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
        [expr {$width - 2 * $inset}]
    ring metal1 $x0 $y0 $x1 $y1 $width
}

# vias as separate patches on a grid, so that the resistance extraction sees
# each patch as a node of its own instead of one node for the whole area
proc arrays::vias {layer x0 y0 x1 y1} {
    set size 0.6
    set pitch 1.2
    set columns [expr {max(1, int(($x1 - $x0 - $size) / $pitch) + 1)}]
    set rows [expr {max(1, int(($y1 - $y0 - $size) / $pitch) + 1)}]
    set width [expr {min($size, $x1 - $x0)}]
    set x_start [expr {($x0 + $x1 - ($columns - 1) * $pitch - $width) / 2.0}]
    set y_start [expr {($y0 + $y1 - ($rows - 1) * $pitch - $size) / 2.0}]
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$y_start + $row * $pitch}]
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$x_start + $column * $pitch}]
            rect $layer $x $y [expr {$x + $width}] [expr {$y + $size}]
        }
    }
}

proc arrays::label {name layer x0 y0 x1 y1 index} {
    finger::rect $layer $x0 $y0 $x1 $y1
    box [finger::um $x0] [finger::um $y0] [finger::um $x1] [finger::um $y1]
    magic::label $name c $layer
    select area label
    port make $index
    select clear
}

# inner edges and widths of the rings of an array, in um
proc arrays::frame {kind count width} {
    variable gap
    variable ring
    variable connector
    variable well_gap
    variable well_ring
    variable well_over
    set shape [dict get $finger::shape $kind]
    lassign $finger::bar near far
    set left [dict get $shape left]
    set right [expr {$left + $count * [dict get $shape pitch] + $connector}]

    set rx0 [expr {$left - $gap}]
    set rx1 [expr {$right + $gap}]
    set ry0 [expr {-$far - $gap}]
    set ry1 [expr {$width + $far + $gap}]
    dict set frame inner [list $rx0 $ry0 $rx1 $ry1 $ring]

    set ox0 [expr {$rx0 - $ring - $well_gap}]
    set ox1 [expr {$rx1 + $ring + $well_gap}]
    set oy0 [expr {$ry0 - $ring - $well_gap}]
    set oy1 [expr {$ry1 + $ring + $well_gap}]
    if {$kind eq "n"} {
        # n+ tap centred in the n-well ring
        dict set frame well [list $ox0 $oy0 $ox1 $oy1 $well_ring]
        set inset [expr {($well_ring - $ring) / 2.0}]
        dict set frame outer [list [expr {$ox0 - $inset}] [expr {$oy0 - $inset}] \
            [expr {$ox1 + $inset}] [expr {$oy1 + $inset}] $ring]
    } else {
        set reach [expr {$ring + $well_over}]
        dict set frame well [list [expr {$rx0 - $reach}] [expr {$ry0 - $reach}] \
            [expr {$rx1 + $reach}] [expr {$ry1 + $reach}] 0]
        dict set frame outer [list $ox0 $oy0 $ox1 $oy1 $ring]
    }
    return $frame
}

# one array of kind n or p; returns its ports in order
proc arrays::build {kind count width} {
    variable ring
    variable connector
    set shape [dict get $finger::shape $kind]
    dict with shape {}
    lassign $finger::bar near far
    set finger_cell avd_${kind}finger

    # fingers
    for {set index 0} {$index < $count} {incr index} {
        box 0 0 0 0
        getcell $finger_cell child 0 0 parent [finger::um [expr {$index * $pitch}]] 0um
    }
    set xl $left
    set xr [expr {$left + $count * $pitch}]

    # gate bars joined at the right end
    set xg [expr {$xr + $connector}]
    rect metal1 $xr [expr {-$far}] $xg [expr {$width + $far}]

    # straps: source on the lower half and drain on the upper half, each a band
    # of metal 3 and 4 across the fingers
    set middle [expr {$width / 2.0}]
    set bands [list [list 0.0 [expr {$middle - 0.3}] source] [list [expr {$middle + 0.3}] $width drain]]
    foreach band $bands {
        lassign $band y0 y1 net
        for {set index 0} {$index < $count} {incr index} {
            set x [expr {$index * $pitch}]
            lassign [dict get $shape wide_$net] x0 x1
            # metal 2 again here, so that each via 2 has its enclosure in this cell
            rect metal2 [expr {$x + $x0}] $y0 [expr {$x + $x1}] $y1
            vias via2 [expr {$x + $x0 + 0.09}] [expr {$y0 + 0.12}] [expr {$x + $x1 - 0.09}] [expr {$y1 - 0.12}]
        }
        rect metal3 $xl $y0 $xr $y1
        vias via3 [expr {$xl + 0.1}] [expr {$y0 + 0.1}] [expr {$xr - 0.1}] [expr {$y1 - 0.1}]
        rect metal4 $xl $y0 $xr $y1
    }

    # inner tap ring, joined to every finger's tap stripe, which steps clear of
    # the butted source of N1 where it leaves the finger
    set frame [frame $kind $count $width]
    lassign [dict get $frame inner] rx0 ry0 rx1 ry1
    if {$kind eq "n"} {
        lassign {mvpsd mvpsc mvnsd mvnsc} tap_layer tap_contact outer_layer outer_contact
    } else {
        lassign {mvnsd mvnsc mvpsd mvpsc} tap_layer tap_contact outer_layer outer_contact
    }
    tap_ring $tap_layer $tap_contact $rx0 $ry0 $rx1 $ry1 $ring
    lassign $tap t0 t1
    for {set index 0} {$index < $count} {incr index} {
        set x [expr {$index * $pitch}]
        foreach {y0 y1} [list $ry0 0.0 $width $ry1] {
            rect $tap_layer [expr {$x + $t0}] $y0 [expr {$x + $t1 - 0.13}] $y1
            rect locali [expr {$x + $t0 + 0.05}] $y0 [expr {$x + $t1 - 0.18}] $y1
        }
    }

    # outer ring: n-well on VDDA around N1, p+ on VSS around the well of P1
    lassign [dict get $frame well] wx0 wy0 wx1 wy1 well_width
    if {$kind eq "n"} {
        ring nwell $wx0 $wy0 $wx1 $wy1 $well_width
    } else {
        rect nwell $wx0 $wy0 $wx1 $wy1
    }
    lassign [dict get $frame outer] ox0 oy0 ox1 oy1
    tap_ring $outer_layer $outer_contact $ox0 $oy0 $ox1 $oy1 $ring

    # ports on metal, the straps' labels in the middle of their bands
    set centre [expr {($xl + $xr) / 2.0}]
    foreach band $bands port {VSS VD} {
        lassign $band y0 y1
        dict set place $port [list [expr {$centre - 2.0}] $y0 [expr {$centre + 2.0}] $y1]
    }
    label VD metal4 {*}[dict get $place VD] 1
    set inner_y [expr {$ry1 + $ring / 2.0}]
    set outer_y [expr {$oy1 + $ring / 2.0}]
    if {$kind eq "n"} {
        label VSS metal4 {*}[dict get $place VSS] 2
        label GN metal1 $xr [expr {$middle - 1.0}] $xg [expr {$middle + 1.0}] 3
        label VDDA metal1 0.0 [expr {$outer_y - 0.2}] 1.0 [expr {$outer_y + 0.2}] 4
        return {VD VSS GN VDDA}
    }
    label VOUT metal4 {*}[dict get $place VSS] 2
    label GP metal1 $xr [expr {$middle - 1.0}] $xg [expr {$middle + 1.0}] 3
    label VNW metal1 0.0 [expr {$inner_y - 0.2}] 1.0 [expr {$inner_y + 0.2}] 4
    label VSS metal1 0.0 [expr {$outer_y - 0.2}] 1.0 [expr {$outer_y + 0.2}] 5
    return {VD VOUT GP VNW VSS}
}
