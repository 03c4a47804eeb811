# Grid placement and channel routing

namespace eval buttile::grid {
    variable pitch 0.6
    variable track 0.36
    variable margin 0.2
    variable via 0.26
    variable pad 0.36
    variable strapgap 0.6
    variable strappitch 0.8
}

# Format a coordinate on the 5 nm grid
proc buttile::grid::um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc buttile::grid::rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Path of target relative to folder, both absolute
proc buttile::grid::relative {folder target} {
    set from [file split [file normalize $folder]]
    set to [file split [file normalize $target]]
    set common 0
    while {$common < [llength $from] && $common < [llength $to]
            && [lindex $from $common] eq [lindex $to $common]} {
        incr common
    }
    set parts [lrepeat [expr {[llength $from] - $common}] ..]
    return [file join {*}$parts {*}[lrange $to $common end]]
}

# Place via1 centred on a point
proc buttile::grid::via {x y} {
    variable via
    set h [expr {$via / 2.0}]
    rect m1 [expr {$x - $h - 0.05}] [expr {$y - $h}] [expr {$x + $h + 0.05}] [expr {$y + $h}]
    rect m2 [expr {$x - $h}] [expr {$y - $h - 0.05}] [expr {$x + $h}] [expr {$y + $h + 0.05}]
    rect via1 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Start a new cell beside its file, so the leaf path it records is relative
#   returns the folder to go back to
proc buttile::grid::start {name outdir} {
    set magdir [file join $outdir mag]
    file mkdir $magdir [file join $outdir netlist]
    set here [pwd]
    cd $magdir
    addpath [relative $magdir $buttile::leafdir]
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        cellname delete $name
    }
    cellname create $name
    load $name
    box values 0 0 0 0
    return $here
}

# Label a port over a box, on one layer
proc buttile::grid::pin {net layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $net FreeSans 0.3 0 0 0 center $layer
    port make $index
}

# Lay out rows of units between dummies and taps, route every pin to its port
#   family   unit, dummy and tap leaf data
#   rows     list of rows, each a list of device keys
#   devices  device key -> {D net G net S net}
#   body     net of the taps, dummies and bulk
#   ports    port order of the cell
proc buttile::grid::build {name family rows devices body ports outdir} {
    variable pitch
    variable track
    variable margin
    variable pad
    variable strapgap
    variable strappitch
    variable via
    set half [expr {$via / 2.0}]

    set unit [dict get $family unit]
    set dummy [dict get $family dummy]
    set tap [dict get $family tap]
    set unitwidth [dict get $unit width]
    set tapwidth [dict get $tap width]
    set height [dict get $unit height]

    # Frame the array with dummy rows and columns
    set columns [llength [lindex $rows 0]]
    set grid [list [lrepeat $columns dummy]]
    foreach row $rows {
        lappend grid $row
    }
    lappend grid [lrepeat $columns dummy]

    # List slots and their pins, row by row
    set slots {}
    set rownets {}
    foreach row $grid {
        set x 0.0
        set line [list [list tap $x]]
        set x [expr {$x + $tapwidth}]
        foreach key [concat dummy $row dummy] {
            lappend line [list $key $x]
            set x [expr {$x + $unitwidth}]
        }
        lappend line [list tap $x]
        set width [expr {$x + $tapwidth}]
        set nets {}
        foreach slot $line {
            lassign $slot key
            if {$key in {tap dummy}} {
                lappend nets $body
            } else {
                foreach pin {D G S} { lappend nets [dict get $devices $key $pin] }
            }
        }
        lappend slots $line
        set used {}
        foreach port $ports {
            if {$port in $nets} { lappend used $port }
        }
        lappend rownets $used
    }

    # Stack channels and rows from the bottom
    set y 0.0
    set rowbase {}
    set channelbase {}
    foreach nets $rownets {
        lappend channelbase $y
        set y [expr {$y + $margin + $pitch * [llength $nets]}]
        lappend rowbase $y
        set y [expr {$y + $height}]
    }
    set top $y

    set here [start $name $outdir]
    try {
        # Place leaf instances
        set spice {}
        set stubs {}
        set r 0
        foreach line $slots base $rowbase {
            set c 0
            foreach slot $line {
                lassign $slot key x
                switch -- $key {
                    tap { set leaf $tap }
                    dummy { set leaf $dummy }
                    default { set leaf $unit }
                }
                set instance [format %s_%d_%d [expr {$key in {tap dummy} ? $key : "u"}] $r $c]
                getcell [dict get $leaf name] child 0 0 parent [um $x] [um $base]
                identify $instance
                if {$key eq "tap"} {
                    lappend stubs [list $body $x $leaf T $r]
                } elseif {$key eq "dummy"} {
                    lappend stubs [list $body $x $leaf T $r]
                    lappend spice [list $instance [lrepeat 4 $body] [dict get $dummy device] [dict get $dummy w] [dict get $dummy l]]
                } else {
                    foreach pin {D G S} {
                        lappend stubs [list [dict get $devices $key $pin] $x $leaf $pin $r]
                    }
                    lappend spice [list $instance [list {*}[lmap pin {D G S} {dict get $devices $key $pin}] $body] \
                        [dict get $unit device] [dict get $unit w] [dict get $unit l] $key]
                }
                incr c
            }
            incr r
        }
        select clear

        # Draw a well over every row of a well device
        if {[dict get $unit well] ne "none"} {
            rect [dict get $unit well] 0 0 $width $top
        }

        # Drop every pin stub to its net's track
        set reach [dict create]
        foreach stub $stubs {
            lassign $stub net x leaf pin r
            set box [dict get $leaf pins $pin]
            set center [expr {$x + ([dict get $box x1] + [dict get $box x2]) / 2.0}]
            set k [lsearch -exact [lindex $rownets $r] $net]
            set ytrack [expr {[lindex $channelbase $r] + $margin + $pitch * $k + $track / 2.0}]
            set base [lindex $rowbase $r]
            rect m1 [expr {$x + [dict get $box x1]}] [expr {$ytrack - $half}] [expr {$x + [dict get $box x2]}] [expr {$base + [dict get $box y1] + 0.01}]
            via $center $ytrack
            set end [list $r $k]
            if {![dict exists $reach $net $end] || [dict get $reach $net $end] > $center} {
                dict set reach $net $end $center
            }
        }

        # Run tracks out to one strap for each net
        set strapx [expr {$width + $strapgap}]
        set index 0
        foreach port $ports {
            if {![dict exists $reach $port]} {
                error "buttile::grid: port $port of $name has no pin"
            }
            set x [expr {$strapx + $strappitch * $index + $pad / 2.0}]
            set low {}
            set high {}
            dict for {end start} [dict get $reach $port] {
                lassign $end r k
                set ytrack [expr {[lindex $channelbase $r] + $margin + $pitch * $k + $track / 2.0}]
                rect m2 [expr {$start - $pad / 2.0}] [expr {$ytrack - $track / 2.0}] [expr {$x + $pad / 2.0}] [expr {$ytrack + $track / 2.0}]
                via $x $ytrack
                if {$low eq "" || $ytrack < $low} { set low $ytrack }
                if {$high eq "" || $ytrack > $high} { set high $ytrack }
            }
            pin $port metal1 [expr {$x - $pad / 2.0}] [expr {$low - $half}] [expr {$x + $pad / 2.0}] [expr {$high + $half}] [incr index]
        }

        # Save layout and netlist from the same placement
        select top cell
        save $name.mag
    } finally {
        cd $here
    }
    buttile::spice::write [file join $outdir netlist $name.spice] $name $ports $spice
    return [dict create layout [file join $outdir mag $name.mag] netlist [file join $outdir netlist $name.spice] \
        width [expr {$strapx + $strappitch * [llength $ports]}] height $top units [llength $spice]]
}
