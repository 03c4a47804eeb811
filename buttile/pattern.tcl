# Centroid pattern engine

namespace eval buttile::pattern {}

# Spread count marks over length slots, returned as a 0/1 list
proc buttile::pattern::spread {count length} {
    set marks {}
    for {set i 0} {$i < $length} {incr i} {
        if {$length == 0} break
        lappend marks [expr {($i + 1) * $count / $length > $i * $count / $length}]
    }
    return $marks
}

# Two-side cross-coupled rows, each row ABBA-like and its neighbour the complement
proc buttile::pattern::pair {proc units rows} {
    if {$rows % 2} {
        buttile::fail $proc "rows must be even for a cross-coupled pattern, got $rows"
    }
    if {$units % $rows} {
        buttile::fail $proc "$units units per side cannot form a centroid pattern in $rows rows (units per side must be a multiple of the rows)"
    }
    set half [expr {$units / $rows}]
    if {$half < 2} {
        buttile::fail $proc "$units units per side in $rows rows gives $half per row, and a centroid pattern needs at least 2 (ABBA)"
    }
    set columns [expr {2 * $half}]
    if {$columns > $buttile::maxcolumns} {
        buttile::fail $proc "rows of $columns units are longer than the $buttile::maxcolumns that the end taps serve (use more rows)"
    }

    # Build the first row from ABBA blocks
    set row {}
    set block {A B B A}
    for {set i 0} {$i < $columns} {incr i} {
        lappend row [lindex $block [expr {$i % 4}]]
    }
    set complement [lmap side $row {expr {$side eq "A" ? "B" : "A"}}]

    set pattern {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend pattern [expr {$r % 2 ? $complement : $row}]
    }
    return $pattern
}

# Mirror rows: every row a palindrome with the same count of each branch
proc buttile::pattern::mirror {proc input ratio rows} {
    if {$input % $rows} {
        buttile::fail $proc "$input input units cannot be shared evenly over $rows rows, so no centroid pattern exists"
    }
    set a [expr {$input / $rows}]
    set b [expr {$ratio * $input / $rows}]
    if {($a % 2) && ($b % 2)} {
        buttile::fail $proc "each row would hold $a input and $b output units, both odd, so no row can be mirror-symmetric (change the input units or rows)"
    }
    set columns [expr {$a + $b}]
    if {$columns > $buttile::maxcolumns} {
        buttile::fail $proc "rows of $columns units are longer than the $buttile::maxcolumns that the end taps serve (use more rows)"
    }

    # Build the left half and mirror it about the centre
    set width [expr {$columns / 2}]
    set left [lmap mark [spread [expr {$a / 2}] $width] {expr {$mark ? "A" : "B"}}]
    set row $left
    if {$columns % 2} {
        lappend row [expr {$a % 2 ? "A" : "B"}]
    }
    set row [concat $row [lreverse $left]]

    return [lrepeat $rows $row]
}

# String row: segment k takes positions k and 2N-1-k
proc buttile::pattern::halves {proc segments} {
    set left {}
    for {set k 0} {$k < $segments} {incr k} {
        lappend left $k
    }
    return [list [concat $left [lreverse $left]]]
}

# Point-symmetric array: each slot and its opposite hold the same capacitor
#   counts  capacitor name -> units; one odd count may take the centre slot
proc buttile::pattern::symmetric {proc counts rows columns} {
    set slots [expr {$rows * $columns}]
    set total 0
    set odd {}
    dict for {cap count} $counts {
        incr total $count
        if {$count % 2} {
            lappend odd $cap
        }
    }
    if {$total != $slots} {
        buttile::fail $proc "the capacitors hold $total units, and $rows rows of $columns fill $slots slots"
    }
    if {[llength $odd] > 1 || ([llength $odd] == 1 && $slots % 2 == 0)} {
        set why [expr {$slots % 2 ? "only one capacitor may take the centre slot" : "an even array has no centre slot"}]
        buttile::fail $proc "[join $odd {, }] with an odd count cannot be placed point-symmetrically ($why)"
    }

    # Deal the slot pairs out so that every capacitor is spread over the array
    set pairs [expr {$slots / 2}]
    set owed [dict map {cap count} $counts {expr {$count / 2}}]
    set dealt [dict map {cap count} $counts {expr {0}}]
    set order {}
    for {set i 0} {$i < $pairs} {incr i} {
        set best ""
        dict for {cap need} $owed {
            if {[dict get $dealt $cap] >= $need} continue
            set lag [expr {double($i + 1) * $need / $pairs - [dict get $dealt $cap]}]
            if {$best eq "" || $lag > $bestlag} {
                set best $cap
                set bestlag $lag
            }
        }
        lappend order $best
        dict incr dealt $best
    }

    set flat [lrepeat $slots ""]
    for {set i 0} {$i < $pairs} {incr i} {
        lset flat $i [lindex $order $i]
        lset flat [expr {$slots - 1 - $i}] [lindex $order $i]
    }
    if {$slots % 2} {
        lset flat $pairs [lindex $odd 0]
    }
    set pattern {}
    for {set r 0} {$r < $rows} {incr r} {
        lappend pattern [lrange $flat [expr {$r * $columns}] [expr {($r + 1) * $columns - 1}]]
    }
    return $pattern
}
