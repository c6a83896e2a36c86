# Hand check of the extracted Ron of N1 and P1 against the kit's Ron per micron

package require Tcl 8.6
package require json
source [file join [file dirname [file normalize [info script]]] simulator.tcl]

namespace eval ronhand {
    variable finger_width_um 50
    variable finger_length_um 0.5
    variable gate_drive 3.4
    variable drain_drop 0.05
    variable tolerance 0.15
    variable worst_corner ss_hot

    variable devices {
        n {model sky130_fd_pr__nfet_g5v0d10v5 source 0 gate @DRIVE@ drain @DROP@}
        p {model sky130_fd_pr__pfet_g5v0d10v5 source @DRIVE@ gate 0 drain @HIGH_DRAIN@}
    }

    variable deck_template {* Ron per micron of one @MODEL@ finger at @PROCESS@ and @TEMPERATURE@ C
.lib @LIBRARY@ @PROCESS@
.temp @TEMPERATURE@
.option num_threads=1

Vsource source 0 @SOURCE@
Vgate gate 0 @GATE@
Vdrain drain 0 @DRAIN@
Xdevice drain gate source source @MODEL@ W=@WIDTH@ L=@LENGTH@

.control
op
let drain_current = i(Vdrain)
echo "drain_current_a = $&drain_current"
.endc
.end
}
}

proc ronhand::fail {category message} {
    return -code error -errorcode [list RONHAND $category] $message
}

proc ronhand::is_positive {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    return [expr {$value > 0 && $value < Inf}]
}

proc ronhand::ron_per_micron {kind process temperature folder} {
    variable finger_width_um
    variable finger_length_um
    variable gate_drive
    variable drain_drop
    variable devices
    variable deck_template

    # arguments
    if {![dict exists $devices $kind]} {
        fail MEASURE "device kind must be n or p, not '$kind'"
    }
    if {![regexp {^[a-z_]+$} $process]} {
        fail MEASURE "process corner must be a section name such as ss, not '$process'"
    }
    if {![string is double -strict $temperature]} {
        fail MEASURE "temperature must be a number in C, not '$temperature'"
    }

    # kit and simulator
    set library [simulator::library ronhand::fail]

    # deck
    file mkdir $folder
    set name ron_${kind}_${process}_$temperature
    set deck [file normalize [file join $folder $name.sp]]
    set log [file normalize [file join $folder $name.log]]
    set device [dict get $devices $kind]
    set values [string map [list \
        @DRIVE@ $gate_drive \
        @DROP@ $drain_drop \
        @HIGH_DRAIN@ [expr {$gate_drive - $drain_drop}]] $device]
    set text [string map [list \
        @MODEL@ [dict get $values model] \
        @PROCESS@ $process \
        @TEMPERATURE@ $temperature \
        @LIBRARY@ $library \
        @SOURCE@ [dict get $values source] \
        @GATE@ [dict get $values gate] \
        @DRAIN@ [dict get $values drain] \
        @WIDTH@ $finger_width_um \
        @LENGTH@ $finger_length_um] $deck_template]
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel

    # run
    set output [simulator::run $deck $log ronhand::fail]

    # drain current
    if {![regexp -line {^drain_current_a = (\S+)\s*$} $output -> current]} {
        fail MEASURE "no drain current in $log"
    }
    if {![string is double -strict $current] || ![is_positive [expr {abs($current)}]]} {
        fail MEASURE "drain current '$current' in $log is not a usable number"
    }

    return [expr {$drain_drop / abs($current) * $finger_width_um}]
}

proc ronhand::read_report {path} {
    if {![file exists $path]} {
        fail REPORT "no sign-off report at $path"
    }
    set channel [open $path r]
    set text [string trim [read $channel]]
    close $channel

    # Check the braces at both ends first, because the tcllib parser
    # ignores any text after the first value.
    if {[string index $text 0] ne "\{" || [string index $text end] ne "\}"} {
        fail REPORT "$path is not JSON: it must hold one object in braces"
    }
    if {[catch {json::json2dict $text} report]} {
        fail REPORT "$path is not JSON: $report"
    }

    # spec items
    if {[catch {dict get $report checks spec items} items]} {
        fail REPORT "$path has no checks.spec.items"
    }
    set found [dict create]
    foreach item $items {
        if {[catch {dict get $item name} name] || [catch {dict get $item text} text]} {
            continue
        }
        dict set found $name $text
    }

    set result [dict create]
    foreach switch {ron_n1 ron_p1} {
        if {[catch {dict get $report figures spec.$switch} value]} {
            fail REPORT "$path has no figure spec.$switch"
        }
        if {![is_positive $value]} {
            fail REPORT "$path gives spec.$switch as '$value', not a positive number"
        }
        if {![dict exists $found $switch]} {
            fail REPORT "$path has no spec item $switch"
        }
        set text [dict get $found $switch]
        if {![regexp {\mat ([A-Za-z0-9_]+);} $text -> corner]} {
            fail REPORT "$path: no worst corner in the text of $switch ('$text')"
        }
        dict set result $switch [dict create value $value corner $corner]
    }
    return $result
}

proc ronhand::compare {counts per_micron extracted} {
    variable tolerance
    variable worst_corner

    set lines {}
    set failed {}
    set problems {}
    foreach {switch kind key} {N1 n n1 P1 p p1} {
        set fingers [dict get $counts ${key}_fingers]
        set width [expr {$fingers * [dict get $counts finger_width_um]}]
        set expected [expr {[dict get $per_micron $kind] / double($width)}]
        set value [dict get $extracted ron_$key value]
        set corner [dict get $extracted ron_$key corner]
        set ratio [expr {$value / $expected}]

        lappend lines [format "%s %.4f ohm extracted at %s, %.4f ohm by hand (%d x %g um), ratio %.4f" \
            $switch $value $corner $expected $fingers [dict get $counts finger_width_um] $ratio]

        set bad 0
        if {abs($ratio - 1.0) > $tolerance} {
            lappend problems [format "%s: ratio %.4f is outside %g to %g" \
                $switch $ratio [expr {1.0 - $tolerance}] [expr {1.0 + $tolerance}]]
            set bad 1
        }
        if {$corner ne $worst_corner} {
            lappend problems "$switch: worst corner is $corner, expected $worst_corner"
            set bad 1
        }
        if {$bad} {
            lappend failed $switch
        }
    }

    if {[llength $failed] > 0} {
        set message "Ron hand check failed for [join $failed { and }]\n[join $problems \n]\n[join $lines \n]"
        return -code error -errorcode [list RONHAND OUTSIDE $failed] $message
    }
    return $lines
}
