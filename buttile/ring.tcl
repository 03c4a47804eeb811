# Guard ring around a built cell

namespace eval buttile::ring {
    variable wellmargin 0.2
}

# Place a closed loop of ring tiles whose inside clears a box, in the open cell
#   returns {outer {X1 Y1 X2 Y2} inner {X1 Y1 X2 Y2} tiles COUNT}
proc buttile::ring::draw {tile x1 y1 x2 y2 space} {
    set size [dict get $tile width]
    if {[dict get $tile height] != $size} {
        error "buttile::ring: ring tile [dict get $tile name] is not square"
    }

    # Snap the space up to the 0.005 um grid, so that every tile lands on it
    set space [expr {ceil($space * 200 - 1e-6) / 200.0}]

    # Round the inside up to whole tiles around the box and its space
    set ix1 [expr {$x1 - $space}]
    set iy1 [expr {$y1 - $space}]
    set across [expr {int(ceil(($x2 + $space - $ix1) / $size - 1e-9))}]
    set up [expr {int(ceil(($y2 + $space - $iy1) / $size - 1e-9))}]
    set ix2 [expr {$ix1 + $across * $size}]
    set iy2 [expr {$iy1 + $up * $size}]

    # List the tile corners, bottom and top rows, then both sides
    set spots {}
    for {set i -1} {$i <= $across} {incr i} {
        set x [expr {$ix1 + $i * $size}]
        lappend spots [list $x [expr {$iy1 - $size}]] [list $x $iy2]
    }
    for {set j 0} {$j < $up} {incr j} {
        set y [expr {$iy1 + $j * $size}]
        lappend spots [list [expr {$ix1 - $size}] $y] [list $ix2 $y]
    }

    set index 0
    foreach spot $spots {
        lassign $spot x y
        getcell [dict get $tile name] child 0 0 parent [buttile::grid::um $x] [buttile::grid::um $y]
        identify ring_[incr index]
    }
    select clear

    set outer [list [expr {$ix1 - $size}] [expr {$iy1 - $size}] [expr {$ix2 + $size}] [expr {$iy2 + $size}]]
    return [dict create outer $outer inner [list $ix1 $iy1 $ix2 $iy2] tiles [llength $spots]]
}

# Cover an n-tap ring with well beyond both its edges, or over all it holds
#   A ring around a cell with a well of its own fills its inside, because two
#   wells that close would break the 1.27 um well spacing.
proc buttile::ring::well {tile ring fill} {
    variable wellmargin
    if {[dict get $tile well] eq "none"} return
    lassign [dict get $ring outer] ox1 oy1 ox2 oy2
    lassign [dict get $ring inner] ix1 iy1 ix2 iy2
    set m $wellmargin
    set layer [dict get $tile well]
    if {$fill} {
        buttile::grid::rect $layer [expr {$ox1 - $m}] [expr {$oy1 - $m}] [expr {$ox2 + $m}] [expr {$oy2 + $m}]
        return
    }
    buttile::grid::rect $layer [expr {$ox1 - $m}] [expr {$oy1 - $m}] [expr {$ox2 + $m}] [expr {$iy1 + $m}]
    buttile::grid::rect $layer [expr {$ox1 - $m}] [expr {$iy2 - $m}] [expr {$ox2 + $m}] [expr {$oy2 + $m}]
    buttile::grid::rect $layer [expr {$ox1 - $m}] [expr {$oy1 - $m}] [expr {$ix1 + $m}] [expr {$oy2 + $m}]
    buttile::grid::rect $layer [expr {$ix2 - $m}] [expr {$oy1 - $m}] [expr {$ox2 + $m}] [expr {$oy2 + $m}]
}

# Find what a built cell holds below it: {substrate 0|1 well 0|1}, from its .mag and every subcell's
proc buttile::ring::inside {path {seen {}}} {
    set result [dict create substrate 0 well 0]
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[regexp {\n<< (psubdiff|psubdiffcont) >>\n} $text]} {
        dict set result substrate 1
    }
    if {[regexp {\n<< nwell >>\n} $text]} {
        dict set result well 1
    }
    foreach {- cell} [regexp -all -inline -line {^use (\S+) } $text] {
        if {$cell in $seen} continue
        lappend seen $cell
        foreach folder [list [file dirname $path] $buttile::leafdir] {
            set child [file join $folder $cell.mag]
            if {[file readable $child]} {
                dict for {key value} [inside $child $seen] {
                    if {$value} { dict set result $key 1 }
                }
                break
            }
        }
    }
    return $result
}

# Read the port labels of a built cell: {NET {layer LAYER box {X1 Y1 X2 Y2}}}
proc buttile::ring::labels {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set result [dict create]
    foreach label [buttile::leaf::labels $text] {
        lassign $label layer x1 y1 x2 y2 net index
        if {$index ne ""} {
            dict set result $net [dict create layer $layer box [list $x1 $y1 $x2 $y2]]
        }
    }
    return $result
}

# Build a ring cell: a use of an already built cell inside one closed ring of tap tiles
proc buttile::ring {args} {
    set option [buttile::options ring {name "" cell "" tile ptap_ring net "" space 1.0 outdir ""} $args]
    dict with option {}

    buttile::cellname ring $name
    buttile::cellname ring $cell
    if {$name eq $cell} {
        buttile::fail ring "the ring cell needs a name of its own, not '$cell'"
    }
    set tile [buttile::leaf::read ring $tile]
    if {[dict get $tile role] ne "ring"} {
        buttile::fail ring "leaf cell '[dict get $tile name]' is a [dict get $tile role], not a ring tile"
    }
    if {![dict exists $tile well]} {
        dict set tile well none
    }
    if {![::string is double -strict $space] || $space < 0.5} {
        buttile::fail ring "space must be a number of at least 0.5 um, got '$space'"
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $net]} {
        buttile::fail ring "net name '$net' must start with a letter and hold only letters, digits and _"
    }
    set outdir [buttile::outdir ring $outdir]
    set layout [file join $outdir mag $cell.mag]
    set netlist [file join $outdir netlist $cell.spice]
    foreach path [list $layout $netlist] {
        if {![file readable $path]} {
            buttile::fail ring "cell '$cell' is not built ($path is missing)"
        }
    }

    # Take the inner ports from its netlist and their labels from its layout
    set channel [open $netlist]
    set inner [read $channel]
    close $channel
    if {![regexp -line "^\\.subckt $cell (.*)\$" $inner -> innerports]} {
        buttile::fail ring "$netlist holds no subcircuit $cell"
    }
    set innerports [regexp -all -inline {\S+} $innerports]
    set labels [ring::labels $layout]
    foreach port $innerports {
        if {![dict exists $labels $port]} {
            buttile::fail ring "port $port of $cell has no label in $layout"
        }
    }
    set ports $innerports
    if {$net ni $ports} {
        lappend ports $net
    }

    # Refuse a ring that would tie a new net to the cell's substrate or well, or join a port it cannot reach
    set inside [ring::inside $layout]
    if {$net in $innerports} {
        set layer [dict get $labels $net layer]
        if {$layer ni {metal1 metal2}} {
            buttile::fail ring "port $net of $cell is labelled on $layer, and the ring joins a port on metal1 or metal2 only"
        }
    } else {
        if {[dict get $tile well] eq "none" && [dict get $inside substrate]} {
            buttile::fail ring "$cell taps the substrate itself, so a substrate ring on the new net $net would short it to the substrate net of $cell (give -net that port)"
        }
        if {[dict get $tile well] ne "none" && [dict get $inside well]} {
            buttile::fail ring "$cell holds a well, which the ring's well must join, so the ring cannot carry the new net $net (give -net the port of that well)"
        }
    }

    set here [buttile::grid::start $name $outdir]
    try {
        getcell $cell child 0 0 parent 0 0
        identify inner
        select cell inner
        lassign [lmap v [box values] {expr {$v * 0.005}}] x1 y1 x2 y2
        select clear
        set ring [ring::draw $tile $x1 $y1 $x2 $y2 $space]
        ring::well $tile $ring [dict get $inside well]

        # Bring the inner ports up to this cell's labels
        set index 0
        foreach port $innerports {
            set label [dict get $labels $port]
            buttile::grid::pin $port [dict get $label layer] {*}[dict get $label box] [incr index]
        }

        # Join the ring to the inner port of its net, straight to the nearest side that crosses no other port
        lassign [dict get $ring inner] ix1 iy1 ix2 iy2
        if {$net in $innerports} {
            set label [dict get $labels $net]
            set layer [dict get $label layer]
            lassign [dict get $label box] lx1 ly1 lx2 ly2
            set cx [expr {($lx1 + $lx2) / 2.0}]
            set cy [expr {($ly1 + $ly2) / 2.0}]
            set w [expr {max(0.15, min(0.5, $lx2 - $lx1, $ly2 - $ly1) / 2.0)}]
            set mid [expr {[dict get $tile width] / 2.0}]
            set sides [lsort -real -index 0 [list \
                [list [expr {$ix2 - $lx2}] $lx1 [expr {$cy - $w}] [expr {$ix2 + $mid + $w}] [expr {$cy + $w}] [expr {$ix2 + $mid}] $cy] \
                [list [expr {$lx1 - $ix1}] [expr {$ix1 - $mid - $w}] [expr {$cy - $w}] $lx2 [expr {$cy + $w}] [expr {$ix1 - $mid}] $cy] \
                [list [expr {$iy2 - $ly2}] [expr {$cx - $w}] $ly1 [expr {$cx + $w}] [expr {$iy2 + $mid + $w}] $cx [expr {$iy2 + $mid}]] \
                [list [expr {$ly1 - $iy1}] [expr {$cx - $w}] [expr {$iy1 - $mid - $w}] [expr {$cx + $w}] $ly2 $cx [expr {$iy1 - $mid}]]]]
            set bar {}
            foreach side $sides {
                lassign $side - bx1 by1 bx2 by2
                set clear 1
                dict for {other box} $labels {
                    if {$other eq $net || [dict get $box layer] ne $layer} continue
                    lassign [dict get $box box] ox1 oy1 ox2 oy2
                    if {$ox1 < $bx2 && $bx1 < $ox2 && $oy1 < $by2 && $by1 < $oy2} {
                        set clear 0
                    }
                }
                if {$clear} {
                    set bar $side
                    break
                }
            }
            if {$bar eq {}} {
                buttile::fail ring "every straight path from port $net of $cell to the ring crosses another port"
            }
            lassign $bar - bx1 by1 bx2 by2 vx vy
            buttile::grid::rect $layer $bx1 $by1 $bx2 $by2
            if {$layer eq "metal2"} {
                buttile::grid::via $vx $vy
            }
        } else {
            # Label the ring itself where its net is new
            set size [dict get $tile width]
            buttile::grid::pin $net metal1 [expr {$ix2 + 0.1}] $iy1 [expr {$ix2 + $size - 0.1}] [expr {$iy1 + $size}] [incr index]
        }

        select top cell
        save $name.mag
    } finally {
        cd $here
    }

    # Write the inner subcircuit, then the ring cell around it
    set path [file join $outdir netlist $name.spice]
    set channel [open $path w]
    puts $channel "* $name"
    puts $channel "* generated by buttile from the placement of build/mag/$name.mag; do not edit"
    puts -nonewline $channel [regsub {^\*[^\n]*\n\*[^\n]*\n} $inner {}]
    puts $channel ".subckt $name [join $ports]"
    puts $channel "xinner [join $innerports] $cell"
    puts $channel ".ends $name"
    close $channel
    lassign [dict get $ring outer] ox1 oy1 ox2 oy2
    return [dict create layout [file join $outdir mag $name.mag] netlist $path \
        width [expr {$ox2 - $ox1}] height [expr {$oy2 - $oy1}] tiles [dict get $ring tiles]]
}
