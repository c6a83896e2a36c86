# Hand estimate of the early-turn-off offset of CMP_N against the delay testbench

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] simulator.tcl]

namespace eval offsethand {
    variable supply 3.0
    variable input_drain 0.9
    variable tolerance 0.30
    variable netlist [file join [file dirname [file dirname [file normalize [info script]]]] netlist avd_cmp_n.spice]
    variable trip_names {n1_trip_on_v n1_trip_off_v}
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    variable header {* @TITLE@
.lib @LIBRARY@ tt
.temp 27
.option num_threads=1
}

    variable decks {
        unit {bias unit of CMP_N at VDDA = @SUPPLY@ V, SU low, read on a copy of XMBN
.include @NETLIST@
Vdda vdda 0 @SUPPLY@
Vsu su 0 0
Vsub sub 0 @SUPPLY@
Vctl0 ctl0 0 @SUPPLY@
Vctl1 ctl1 0 @SUPPLY@
Vgn gn 0 0
Vvd vd 0 1
Xcmp vd 0 vdda ctl0 ctl1 gn su sub out avd_cmp_n
Vgate gate 0 0
Vdrain drain 0 0
XMU drain gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=@UNIT_W@ L=@UNIT_L@

.control
op
let bias = v(xcmp.bias_n)
alter Vgate dc = $&bias
alter Vdrain dc = $&bias
op
let unit = -i(Vdrain)
echo "unit_a = $&unit"
.endc
.end
}
        input {XMIN of CMP_N at @CURRENT@ A, source at @SOURCE@ V, drain at @DRAIN@ V
Vsource source 0 @SOURCE@
Vgate gate 0 0
Vdrain supply 0 @DRAIN@
Vmeter supply drain 0
XM1 drain gate source 0 sky130_fd_pr__nfet_g5v0d10v5 W=@INPUT_W@ L=@INPUT_L@
.save all @m.xm1.msky130_fd_pr__nfet_g5v0d10v5[gm] @m.xm1.msky130_fd_pr__nfet_g5v0d10v5[gmbs]

.control
dc Vgate -1 3 1m
meas dc gate_at find v(gate) when i(Vmeter)=@CURRENT@
echo "gate_v = $&gate_at"
alter Vgate dc = $&gate_at
op
let drain_current = i(Vmeter)
let gm = @m.xm1.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gmbs = @m.xm1.msky130_fd_pr__nfet_g5v0d10v5[gmbs]
echo "drain_current_a = $&drain_current"
echo "gm_s = $&gm"
echo "gmbs_s = $&gmbs"
.endc
.end
}
        resistor {XROFF of CMP_N carrying @CURRENT@ A, low end at @LOW@ V
Ioff 0 top @CURRENT@
Vlow bottom 0 @LOW@
XROFF top bottom 0 @OFFSET_MODEL@ L=@OFFSET_L@

.control
op
let resistance = (v(top) - v(bottom)) / @CURRENT@
echo "resistance_ohm = $&resistance"
.endc
.end
}
    }
}

proc offsethand::fail {category message} {
    return -code error -errorcode [list OFFSETHAND $category] $message
}

proc offsethand::is_number {value} {
    variable number
    return [regexp $number $value]
}

# Only the echoed lines, with one space either side of the sign, are read.
# ngspice prints its own meas results padded, with two spaces after the sign,
# and the delay deck declines to echo a trip found past its ramp, so such a
# trip must count as missing.
proc offsethand::figures {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^(\w+) = (.*)$} $line -> name value]} {
            continue
        }
        if {[string index $value 0] eq " "} {
            continue
        }
        dict lappend found $name [string trim $value]
    }
    return $found
}

proc offsethand::figure {found name category source} {
    if {![dict exists $found $name]} {
        fail $category "$source has no line '$name = ...'"
    }
    set values [dict get $found $name]
    if {[llength $values] > 1} {
        fail $category "$source gives $name [llength $values] times ([join $values {, }])"
    }
    set value [lindex $values 0]
    if {![is_number $value]} {
        fail $category "$source gives $name as '$value', not a number"
    }
    return [expr {double($value)}]
}

# Sizes are read from the netlist, so that the hand value follows the design.
proc offsethand::sizes {path} {
    if {![file isfile $path]} {
        fail NETLIST "no netlist of CMP_N at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set wanted {XMBN {W L} XMIN {W L} XROFF {L} XMOFFN {m} XMREFP {m}}
    set result [dict create]
    foreach {device keys} $wanted {
        set lines [regexp -all -inline -line "^$device \\S.*$" $text]
        if {[llength $lines] != 1} {
            fail NETLIST "$path has [llength $lines] lines for $device, not one"
        }
        set line [lindex $lines 0]
        foreach key $keys {
            if {![regexp "\\m$key=(\\S+)" $line -> value]} {
                if {$key eq "m"} {
                    set value 1
                } else {
                    fail NETLIST "$device in $path has no $key="
                }
            }
            if {![is_number $value] || !($value > 0)} {
                fail NETLIST "$device in $path gives $key as '$value', not a positive number"
            }
            dict set result $device $key $value
        }
    }

    # the offset resistor's width is in its model name
    if {![regexp -line {^XROFF(?:\s+\S+){3}\s+(sky130_fd_pr__res_xhigh_po_\w+)\s} $text -> model]} {
        fail NETLIST "XROFF in $path is not an xhigh_po resistor of the kit"
    }
    dict set result XROFF model $model
    return $result
}

proc offsethand::library {} {
    return [simulator::library offsethand::fail]
}

proc offsethand::simulate {kind values folder} {
    variable header
    variable decks

    set library [library]

    # deck
    file mkdir $folder
    set deck [file normalize [file join $folder offset_$kind.sp]]
    set log [file normalize [file join $folder offset_$kind.log]]
    set body [string map $values [dict get $decks $kind]]
    set title [lindex [split $body \n] 0]
    set text [string map [list @TITLE@ $title @LIBRARY@ $library] $header]
    append text [join [lrange [split $body \n] 1 end] \n]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel

    # run
    set output [simulator::run $deck $log offsethand::fail]
    return [list [figures $output] $log]
}

proc offsethand::positive {value name log} {
    if {!($value > 0 && $value < Inf)} {
        fail MEASURE "$name $value in $log is not positive"
    }
    return $value
}

proc offsethand::bias_unit {sizes folder} {
    variable supply
    variable netlist

    set values [list @SUPPLY@ $supply @NETLIST@ [file normalize $netlist] \
        @UNIT_W@ [dict get $sizes XMBN W] @UNIT_L@ [dict get $sizes XMBN L]]
    lassign [simulate unit $values $folder] found log
    return [positive [figure $found unit_a MEASURE $log] "bias unit" $log]
}

proc offsethand::input_device {sizes current source folder} {
    variable input_drain

    set values [list @CURRENT@ $current @SOURCE@ $source @DRAIN@ $input_drain \
        @INPUT_W@ [dict get $sizes XMIN W] @INPUT_L@ [dict get $sizes XMIN L]]
    lassign [simulate input $values $folder] found log
    set result [dict create]
    foreach name {gate_v drain_current_a gm_s gmbs_s} {
        dict set result $name [figure $found $name MEASURE $log]
    }

    # The op after the sweep must land on the target current. A failed meas
    # leaves the gate where the sweep started, and gm would then belong to
    # another operating point.
    set landed [dict get $result drain_current_a]
    if {abs($landed / $current - 1.0) > 0.005} {
        fail MEASURE [format "XMIN drew %g A in %s instead of %g A" $landed $log $current]
    }
    positive [dict get $result gm_s] gm $log
    if {!([dict get $result gmbs_s] >= 0)} {
        fail MEASURE "gmbs [dict get $result gmbs_s] in $log is negative"
    }
    return $result
}

proc offsethand::resistance {sizes current low folder} {
    set values [list @CURRENT@ $current @LOW@ $low @OFFSET_L@ [dict get $sizes XROFF L] @OFFSET_MODEL@ [dict get $sizes XROFF model]]
    lassign [simulate resistor $values $folder] found log
    return [positive [figure $found resistance_ohm MEASURE $log] "resistance of XROFF" $log]
}

# The gate of XMIN is measured first, so that XROFF sits at the level of shift.
proc offsethand::hand_offset {trip_off folder} {
    variable netlist

    if {![is_number $trip_off]} {
        fail VALUE "turn-off trip '$trip_off' is not a number"
    }
    set sizes [sizes $netlist]
    set unit [bias_unit $sizes $folder]
    set input_current [expr {[dict get $sizes XMREFP m] * $unit}]
    set off_current [expr {[dict get $sizes XMOFFN m] * $unit}]
    set input [input_device $sizes $input_current $trip_off $folder]
    set resistance [resistance $sizes $off_current [dict get $input gate_v] $folder]

    set gm [dict get $input gm_s]
    set gmbs [dict get $input gmbs_s]
    set drop [expr {$off_current * $resistance}]
    return [dict create \
        unit_a $unit \
        off_a $off_current \
        input_a $input_current \
        gate_v [dict get $input gate_v] \
        gm_s $gm \
        gmbs_s $gmbs \
        resistance_ohm $resistance \
        drop_v $drop \
        offset_v [expr {$drop * $gm / ($gm + $gmbs)}]]
}

proc offsethand::read_trips {path} {
    variable trip_names

    if {![file isfile $path]} {
        fail LOG "no delay testbench log at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        fail LOG "$path is empty"
    }

    set found [figures $text]
    set result [dict create]
    foreach name $trip_names {
        dict set result $name [figure $found $name LOG $path]
    }
    return $result
}

# positive when the turn-off trip lies below the turn-on trip
proc offsethand::measured_offset {trips} {
    return [expr {[dict get $trips n1_trip_on_v] - [dict get $trips n1_trip_off_v]}]
}

proc offsethand::compare {measured hand tolerance} {
    foreach {name value} [list measured $measured hand $hand tolerance $tolerance] {
        if {![is_number $value]} {
            fail VALUE "$name offset '$value' is not a number"
        }
    }
    if {!($tolerance > 0 && $tolerance < 1)} {
        fail VALUE "tolerance $tolerance must lie between 0 and 1"
    }
    if {!($hand > 0)} {
        fail VALUE [format "hand offset %.4f V is not positive (measured %.4f V), so the hand calculation is broken" \
            $hand $measured]
    }

    set ratio [expr {double($measured) / $hand}]
    set line [format "measured %.4f V, hand %.4f V, ratio %.4f" $measured $hand $ratio]
    if {!($measured > 0)} {
        fail OUTSIDE "offset has the wrong sense, the turn-off trip lies above the turn-on trip: $line"
    }
    if {abs($ratio - 1.0) > $tolerance} {
        fail OUTSIDE [format "ratio %.4f is outside %g to %g: %s" \
            $ratio [expr {1.0 - $tolerance}] [expr {1.0 + $tolerance}] $line]
    }
    return $line
}
