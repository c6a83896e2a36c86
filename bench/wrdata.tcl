# The waveform files that ngspice's wrdata writes with wr_singlescale and
# wr_vecnames, read for the load and start-up testbenches

package require Tcl 8.6

namespace eval wrdata {}

proc wrdata::is_number {value} {
    return [expr {[string is double -strict $value] && $value > -Inf && $value < Inf}]
}

proc wrdata::fail {prefix message} {
    return -code error -errorcode [list $prefix WAVEFORM] $message
}

# A dict of our names to lists of values, with the key time. columns maps
# each vector name of ngspice to our name, and every column must be there
# and no other; errors carry the error code {PREFIX WAVEFORM}.
proc wrdata::read {path columns prefix} {
    set fail [list wrdata::fail $prefix]
    if {![file readable $path]} {
        {*}$fail "no waveform file at $path"
    }
    set channel [open $path r]
    set lines [split [string trim [::read $channel]] \n]
    close $channel
    if {[llength $lines] < 3} {
        {*}$fail "$path holds [llength $lines] lines, too few for a waveform"
    }
    set names {}
    foreach word [string tolower [lindex $lines 0]] {
        if {![dict exists $columns $word]} {
            {*}$fail "$path has the column '$word', which the testbench does not write"
        }
        lappend names [dict get $columns $word]
    }
    foreach name [dict values $columns] {
        if {$name ni $names} {
            {*}$fail "$path has no column for $name"
        }
    }
    set data [dict create]
    foreach name $names {
        dict set data $name {}
    }
    set number 1
    set last -Inf
    set at [lsearch -exact $names time]
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != [llength $names]} {
            {*}$fail "$path line $number has [llength $line] values, not [llength $names]"
        }
        foreach name $names value $line {
            if {![is_number $value]} {
                {*}$fail "$path line $number holds '$value', not a number"
            }
            dict lappend data $name $value
        }
        set time [lindex $line $at]
        if {$time <= $last} {
            {*}$fail "$path line $number: time $time does not follow $last"
        }
        set last $time
    }
    return $data
}
