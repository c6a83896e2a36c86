# Layouts for the guard ring tests, one Magic run a case
# GUARD_COUNTS names the counts, GUARD_CASE the case and GUARD_OUT the folder of its GDS.

source layout/avd_arrays.tcl

# one grid step of Magic's sky130 grid
set step 0.005

# a cut of one grid step across one side of a ring
proc cut {frame_key kind count width side layers} {
    set frame [arrays::frame $kind $count $width]
    lassign [dict get $frame $frame_key] x0 y0 x1 y1 ring_width
    set x_middle [expr {($x0 + $x1) / 2.0}]
    set y_middle [expr {($y0 + $y1) / 2.0}]
    switch $side {
        left   {set box [list [expr {$x0 - $ring_width}] $y_middle $x0 [expr {$y_middle + $::step}]]}
        right  {set box [list $x1 $y_middle [expr {$x1 + $ring_width}] [expr {$y_middle + $::step}]]}
        bottom {set box [list $x_middle [expr {$y0 - $ring_width}] [expr {$x_middle + $::step}] $y0]}
        top    {set box [list $x_middle $y1 [expr {$x_middle + $::step}] [expr {$y1 + $ring_width}]]}
    }
    box {*}[lmap value $box {finger::um $value}]
    erase $layers
}

# the label of a ring on metal 1, moved to another net or taken away
proc relabel {frame_key kind count width name} {
    set frame [arrays::frame $kind $count $width]
    set y [expr {[lindex [dict get $frame $frame_key] 3] + $arrays::ring / 2.0}]
    box 0um [finger::um [expr {$y - 0.2}]] 1um [finger::um [expr {$y + 0.2}]]
    erase labels
    if {$name ne ""} {
        label $name c metal1
    }
}

# a closed p+ ring on VSS around the whole of N1, outside its n-well ring
proc extra_ring {count width} {
    set frame [arrays::frame n $count $width]
    lassign [dict get $frame well] x0 y0 x1 y1 well_width
    set margin [expr {$well_width + 1.0}]
    arrays::tap_ring mvpsd mvpsc [expr {$x0 - $margin}] [expr {$y0 - $margin}] \
        [expr {$x1 + $margin}] [expr {$y1 + $margin}] $arrays::ring
    set y [expr {$y1 + $margin + $arrays::ring / 2.0}]
    box 0um [finger::um [expr {$y - 0.2}]] 1um [finger::um [expr {$y + 0.2}]]
    label VSS c metal1
}

if {[catch {
    set counts [counts::read $env(GUARD_COUNTS)]
    set case $env(GUARD_CASE)
    set output $env(GUARD_OUT)
    set width [dict get $counts finger_width_um]
    file mkdir $output

    foreach kind {n p} {
        load avd_${kind}finger
        finger::draw $kind $width
    }
    set tap_n {mvpsd,mvpsc,locali,mcon,metal1}
    set tap_p {mvnsd,mvnsc,locali,mcon,metal1}
    foreach {kind cell} {n avd_n1 p avd_p1} {
        set count [dict get $counts ${kind}1_fingers]
        load $cell
        arrays::build $kind $count $width
        switch $case/$kind {
            n1_ring_gap_side/n  {cut inner n $count $width left $tap_n}
            n1_ring_gap_top/n   {cut inner n $count $width top $tap_n}
            n1_well_gap/n       {cut well n $count $width top "nwell,$tap_p"}
            p1_ring_gap/p       {cut inner p $count $width right $tap_p}
            p1_outer_gap/p      {cut outer p $count $width bottom $tap_n}
            p1_wrong_net/p      {relabel outer p $count $width VNW}
            p1_unlabelled/p     {relabel outer p $count $width ""}
            n1_extra_ring/n     {extra_ring $count $width}
            n1_extra_ring_gap/n {
                extra_ring $count $width
                cut inner n $count $width top $tap_n
            }
            n1_missing_finger/n {
                select cell avd_nfinger_0
                delete
                select clear
            }
        }
        gds write $output/$cell.gds
    }
} problem]} {
    puts stderr "guard_ring_cases.tcl: $problem"
    exit 1
}
quit -noprompt
