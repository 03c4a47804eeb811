# MIM capacitor array

namespace eval buttile::mimarray {
    variable track 1.6
    variable pitch 3.2
    variable margin 0.4
    variable via 1.18
    variable strapgap 2.0
}

# Build one or more capacitors from MIM units on a point-symmetric grid
#   caps  capacitor name -> units, in port order
proc buttile::mimarray {args} {
    set option [buttile::options mimarray {name "" leaf "" caps "" rows "" columns "" dummies 1 bottom bot outdir ""} $args]
    dict with option {}

    buttile::cellname mimarray $name
    buttile::positive mimarray rows $rows
    buttile::positive mimarray columns $columns
    if {$dummies ni {0 1}} {
        buttile::fail mimarray "dummies must be 0 or 1, got '$dummies'"
    }
    if {[llength $caps] % 2 || ![llength $caps]} {
        buttile::fail mimarray "caps must list capacitor names with their unit counts, got '$caps'"
    }
    set ports {}
    foreach {cap count} $caps {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $cap] || $cap in $ports || $cap eq $bottom} {
            buttile::fail mimarray "capacitor name '$cap' must be a plain name, used once and other than the bottom plate"
        }
        buttile::positive mimarray "the unit count of $cap" $count
        lappend ports $cap
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $bottom]} {
        buttile::fail mimarray "bottom net '$bottom' must start with a letter and hold only letters, digits and _"
    }
    set unit [buttile::leaf::read mimarray $leaf]
    if {[dict get $unit role] ne "capacitor"} {
        buttile::fail mimarray "leaf cell '$leaf' is a [dict get $unit role], not a capacitor unit"
    }
    set dummy [buttile::leaf::read mimarray [dict get $unit dummy]]
    if {[dict get $dummy width] != [dict get $unit width] || [dict get $dummy height] != [dict get $unit height]} {
        buttile::fail mimarray "leaf cells of '$leaf' differ in size"
    }
    set outdir [buttile::outdir mimarray $outdir]
    lappend ports $bottom
    set pattern [buttile::pattern::symmetric mimarray [dict create {*}$caps] $rows $columns]

    # Frame the pattern with a ring of dummies
    if {$dummies} {
        set edge [lrepeat [expr {$columns + 2}] ""]
        set framed [list $edge]
        foreach row $pattern {
            lappend framed [concat [list ""] $row [list ""]]
        }
        lappend framed $edge
        set pattern $framed
    }
    return [buttile::mimarray::build $name $unit $dummy $pattern [lrange $ports 0 end-1] $bottom $outdir]
}

# Place the units and wire the top plates; a lone capacitor with no dummies gets one metal4 sheet
proc buttile::mimarray::build {name unit dummy pattern caps bottom outdir} {
    variable track
    variable pitch
    variable margin
    variable via
    variable strapgap
    set width [dict get $unit width]
    set height [dict get $unit height]
    set sheet [expr {[llength $caps] == 1 && "" ni [concat {*}$pattern]}]
    set channel [expr {$sheet ? 0.0 : $margin + $pitch * [llength $caps]}]
    set columns [llength [lindex $pattern 0]]
    set right [expr {$columns * $width}]
    set top [expr {[llength $pattern] * ($height + $channel)}]
    set pin [dict get $unit pins T]

    set here [buttile::grid::start $name $outdir]
    try {
        # Place units and dummies from the bottom row up
        set spice {}
        set stubs {}
        set r 0
        foreach row [lreverse $pattern] {
            set base [expr {$r * ($height + $channel) + $channel}]
            set c 0
            foreach cap $row {
                set x [expr {$c * $width}]
                if {$cap eq ""} {
                    set instance dummy_${r}_$c
                    getcell [dict get $dummy name] child 0 0 parent [buttile::grid::um $x] [buttile::grid::um $base]
                    lappend spice [list $instance [list $bottom $bottom] [dict get $dummy device] [dict get $dummy w] [dict get $dummy l]]
                } else {
                    set instance u_${r}_$c
                    getcell [dict get $unit name] child 0 0 parent [buttile::grid::um $x] [buttile::grid::um $base]
                    lappend spice [list $instance [list $cap $bottom] [dict get $unit device] [dict get $unit w] [dict get $unit l]]
                    lappend stubs [list $cap [expr {$x + [dict get $pin x1]}] [expr {$x + [dict get $pin x2]}] $base $r]
                }
                identify $instance
                incr c
            }
            incr r
        }
        select clear

        # Join the bottom plates over the channels
        buttile::grid::rect m3 0 0 $right $top
        set index 0
        if {$sheet} {
            buttile::grid::rect m4 0 0 $right $top
            buttile::grid::pin [lindex $caps 0] metal4 0 0 $right $top [incr index]
            buttile::grid::pin $bottom metal3 0 0 $right $top [incr index]
        } else {
            # Drop each top plate to its capacitor's metal5 track in the channel below
            #   The track order turns by one place from row to row, so that every capacitor
            #   gets the same stub lengths and track positions over the array.
            set half [expr {$track / 2.0}]
            set count [llength $caps]
            foreach stub $stubs {
                lassign $stub cap x1 x2 base r
                set k [expr {([lsearch -exact $caps $cap] + $r) % $count}]
                set y [expr {$base - $margin - $pitch * $k - $half}]
                set x [expr {($x1 + $x2) / 2.0}]
                buttile::grid::rect m4 $x1 [expr {$y - $half}] $x2 [expr {$base + 0.01}]
                via4 $x $y
            }

            # Run the tracks out to one metal4 strap for each capacitor
            set i 0
            foreach cap $caps {
                set x [expr {$right + $strapgap + $pitch * $i + $half}]
                set low ""
                for {set r 0} {$r < [llength $pattern]} {incr r} {
                    set k [expr {($i + $r) % $count}]
                    set y [expr {$r * ($height + $channel) + $channel - $margin - $pitch * $k - $half}]
                    buttile::grid::rect m5 0 [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
                    via4 $x $y
                    if {$low eq ""} { set low [expr {$y - $half}] }
                    set high [expr {$y + $half}]
                }
                buttile::grid::pin $cap metal4 [expr {$x - $half}] $low [expr {$x + $half}] $high [incr index]
                incr i
            }
            buttile::grid::pin $bottom metal3 [expr {$right - $width}] 0 $right $channel [incr index]
            set right [expr {$right + $strapgap + $pitch * [llength $caps]}]
        }

        select top cell
        save $name.mag
    } finally {
        cd $here
    }
    buttile::spice::write [file join $outdir netlist $name.spice] $name [concat $caps [list $bottom]] $spice
    return [dict create layout [file join $outdir mag $name.mag] netlist [file join $outdir netlist $name.spice] \
        width $right height $top units [llength $spice]]
}

# Place via4 centred on a point with its metal5 pad
#   Magic draws via4 with its metal4 enclosure included, so the contact is 1.18 um for a 0.8 um cut.
proc buttile::mimarray::via4 {x y} {
    variable via
    variable track
    set h [expr {$via / 2.0}]
    set m5 [expr {$track / 2.0}]
    buttile::grid::rect m5 [expr {$x - $m5}] [expr {$y - $m5}] [expr {$x + $m5}] [expr {$y + $m5}]
    buttile::grid::rect via4 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}
