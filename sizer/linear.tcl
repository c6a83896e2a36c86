# Small dense linear systems, for the Newton rounds of the steady-state solvers

namespace eval linear {}

# Solves A x = b by elimination with partial pivoting; an empty result means
# that A is singular.
proc linear::solve {matrix vector} {
    set size [llength $vector]
    set scale 0.0
    foreach row $matrix {
        foreach value $row {
            set scale [expr {max($scale, abs($value))}]
        }
    }
    if {$scale == 0} {
        return {}
    }
    # in doubles, so that a matrix of whole numbers is not divided as integers
    set rows {}
    foreach row $matrix value $vector {
        lappend rows [lmap entry [concat $row $value] {expr {double($entry)}}]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $rows $row $column]) > abs([lindex $rows $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $rows $pivot $column]) <= 1e-12 * $scale} {
            return {}
        }
        set swap [lindex $rows $pivot]
        lset rows $pivot [lindex $rows $column]
        lset rows $column $swap
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $rows $row $column] / [lindex $rows $column $column]}]
            for {set index $column} {$index <= $size} {incr index} {
                lset rows $row $index [expr {[lindex $rows $row $index] - $factor * [lindex $rows $column $index]}]
            }
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $rows $row $size]
        for {set index [expr {$row + 1}]} {$index < $size} {incr index} {
            set sum [expr {$sum - [lindex $rows $row $index] * [lindex $result $index]}]
        }
        lset result $row [expr {$sum / [lindex $rows $row $row]}]
    }
    return $result
}
