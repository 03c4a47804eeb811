# Tapped resistor string

namespace eval buttile::string {
    variable track 0.5
    variable pitch 0.8
    variable margin 0.3
    variable space 1.0
}

# Build a string of segments, each two half units at positions k and 2N-1-k, in one row
proc buttile::string {args} {
    set option [buttile::options string {name "" leaf "" segments 32 tile ptap_ring body gnd outdir ""} $args]
    dict with option {}

    buttile::cellname string $name
    buttile::positive string segments $segments
    if {$segments < 2} {
        buttile::fail string "a string needs at least 2 segments, got $segments"
    }
    set unit [buttile::leaf::read string $leaf]
    if {[dict get $unit role] ne "resistor"} {
        buttile::fail string "leaf cell '$leaf' is a [dict get $unit role], not a resistor unit"
    }
    set tile [buttile::leaf::read string $tile]
    if {[dict get $tile role] ne "ring"} {
        buttile::fail string "leaf cell '$tile' is a [dict get $tile role], not a ring tile"
    }
    if {[dict exists $tile well] && [dict get $tile well] ne "none"} {
        buttile::fail string "ring tile '[dict get $tile name]' sits in a well, and the resistors need a substrate tap"
    }
    set ports {}
    for {set k 0} {$k <= $segments} {incr k} {
        lappend ports t$k
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $body] || $body in $ports
            || ([regexp {^mid(0|[1-9][0-9]*)$} $body -> k] && $k < $segments)} {
        buttile::fail string "body net '$body' must be a plain name other than a tap or a segment's middle (mid0 to mid[expr {$segments - 1}])"
    }
    lappend ports $body
    set outdir [buttile::outdir string $outdir]
    set row [lindex [buttile::pattern::halves string $segments] 0]

    # Give each half unit its nets, the first of a segment from its lower tap
    set halves {}
    set seen {}
    foreach k $row {
        if {$k in $seen} {
            lappend halves [list t[expr {$k + 1}] mid$k]
        } else {
            lappend halves [list t$k mid$k]
            lappend seen $k
        }
    }
    set slots [concat [list [list $body $body]] $halves [list [list $body $body]]]
    return [buttile::string::build $name $unit $tile $slots $body $ports $outdir]
}

# Draw the row, both channels and the ring, and write the netlist
#   slots  list of {R0-net R1-net}, the end dummies included
proc buttile::string::build {name unit tile slots body ports outdir} {
    variable track
    variable pitch
    variable margin
    variable space
    set via $buttile::grid::via
    set half [expr {$via / 2.0}]
    set width [dict get $unit width]
    set height [dict get $unit height]

    # Order each channel's tracks by reach, the shortest next to the row
    foreach {channel pin} {below R0 above R1} {
        set spans [dict create]
        set i 0
        foreach slot $slots {
            set net [lindex $slot [expr {$pin eq "R0" ? 0 : 1}]]
            set box [dict get $unit pins $pin]
            set x [expr {$i * $width + ([dict get $box x1] + [dict get $box x2]) / 2.0}]
            dict lappend spans $net $x
            incr i
        }
        set nets [lsort -command [list buttile::string::reach $spans $body] [dict keys $spans]]
        set tracks($channel) $nets
        set xs($channel) $spans
    }
    set below [llength $tracks(below)]
    set above [llength $tracks(above)]
    set rowbase [expr {$margin + $pitch * $below}]
    set top [expr {$rowbase + $height + $pitch * $above + $margin}]
    set right [expr {[llength $slots] * $width}]

    set here [buttile::grid::start $name $outdir]
    try {
        # Place the row
        set spice {}
        set i 0
        foreach slot $slots {
            set instance [expr {$i == 0 || $i == [llength $slots] - 1 ? "dummy_$i" : "u_$i"}]
            getcell [dict get $unit name] child 0 0 parent [buttile::grid::um [expr {$i * $width}]] [buttile::grid::um $rowbase]
            identify $instance
            lappend spice [list $instance [list {*}$slot $body] [dict get $unit device] [dict get $unit w] [dict get $unit l]]
            incr i
        }
        select clear
        set ring [buttile::ring::draw $tile 0 0 $right $top $space]
        lassign [dict get $ring inner] ix1 iy1 ix2 iy2
        set size [dict get $tile width]

        # Drop every pin to its track and run each track along its pins
        foreach channel {below above} pin {R0 R1} {
            set box [dict get $unit pins $pin]
            set k 0
            foreach net $tracks($channel) {
                if {$channel eq "below"} {
                    set y [expr {$rowbase - ($pitch - $track) - $track / 2.0 - $pitch * $k}]
                } else {
                    set y [expr {$rowbase + $height + ($pitch - $track) + $track / 2.0 + $pitch * $k}]
                }
                set centres [dict get $xs($channel) $net]
                foreach x $centres {
                    set x1 [expr {$x - ([dict get $box x2] - [dict get $box x1]) / 2.0}]
                    set x2 [expr {$x + ([dict get $box x2] - [dict get $box x1]) / 2.0}]
                    if {$channel eq "below"} {
                        buttile::grid::rect m1 $x1 [expr {$y - $half}] $x2 [expr {$rowbase + [dict get $box y1] + 0.01}]
                    } else {
                        buttile::grid::rect m1 $x1 [expr {$rowbase + [dict get $box y2] - 0.01}] $x2 [expr {$y + $half}]
                    }
                    buttile::grid::via $x $y
                    via2 $x $y
                }

                # Span the pins, at least 1 um for metal3's least area, and carry the body onto the ring
                set x1 [expr {[tcl::mathfunc::min {*}$centres] - $buttile::grid::pad / 2.0}]
                set x2 [expr {[tcl::mathfunc::max {*}$centres] + $buttile::grid::pad / 2.0}]
                if {$x2 - $x1 < 1.0} {
                    set x1 [expr {($x1 + $x2) / 2.0 - 0.5}]
                    set x2 [expr {$x1 + 1.0}]
                }
                if {$net eq $body} {
                    set x1 [expr {$ix1 - $size / 2.0}]
                    set x2 [expr {$ix2 + $size / 2.0}]
                    buttile::grid::via $x1 $y
                    buttile::grid::via $x2 $y
                    set x1 [expr {$x1 - $half}]
                    set x2 [expr {$x2 + $half}]
                }
                buttile::grid::rect m2 $x1 [expr {$y - $track / 2.0}] $x2 [expr {$y + $track / 2.0}]
                buttile::grid::rect m3 $x1 [expr {$y - $track / 2.0}] $x2 [expr {$y + $track / 2.0}]
                if {$channel eq "below"} {
                    dict set labels $net [list $x1 [expr {$y - $track / 2.0}] $x2 [expr {$y + $track / 2.0}]]
                }
                incr k
            }
        }

        # Label every tap and the body on their lower tracks
        set index 0
        foreach port $ports {
            buttile::grid::pin $port metal2 {*}[dict get $labels $port] [incr index]
        }

        select top cell
        save $name.mag
    } finally {
        cd $here
    }
    buttile::spice::write [file join $outdir netlist $name.spice] $name $ports $spice
    lassign [dict get $ring outer] ox1 oy1 ox2 oy2
    return [dict create layout [file join $outdir mag $name.mag] netlist [file join $outdir netlist $name.spice] \
        width [expr {$ox2 - $ox1}] height [expr {$oy2 - $oy1}] units [llength $spice]]
}

# Place via2 centred on a point, so that metal3 doubles each track
proc buttile::string::via2 {x y} {
    buttile::grid::rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    buttile::grid::rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Compare two nets by the span of their pins, the body last
proc buttile::string::reach {spans body a b} {
    if {$a eq $body || $b eq $body} {
        return [expr {($a eq $body) - ($b eq $body)}]
    }
    set da [expr {[tcl::mathfunc::max {*}[dict get $spans $a]] - [tcl::mathfunc::min {*}[dict get $spans $a]]}]
    set db [expr {[tcl::mathfunc::max {*}[dict get $spans $b]] - [tcl::mathfunc::min {*}[dict get $spans $b]]}]
    if {$da != $db} {
        return [expr {$da < $db ? -1 : 1}]
    }
    return [expr {[tcl::mathfunc::min {*}[dict get $spans $a]] < [tcl::mathfunc::min {*}[dict get $spans $b]] ? 1 : -1}]
}
