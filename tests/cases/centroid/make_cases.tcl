#!/usr/bin/env tclsh
# Centroid test layouts

set folder [file dirname [file normalize [info script]]]
set stamp 1798063529

# Drawn box and pin straps of each leaf cell in internal units
set straps {S {86 132} G {217 263} D {348 394}}
set cells [dict create \
    nfet_unit [list box {80 0 400 600} pins $straps] \
    nfet_dummy [list box {80 0 400 600} pins {}] \
    pfet_unit [list box {0 0 480 640} pins $straps] \
    nfet_offset [list box {80 0 600 600} pins $straps] \
    nfet_ab [list box {80 0 880 600} pins {SA {86 132} GA {217 263} DA {348 394} SB {566 612} GB {697 743} DB {828 874}}]]

# Nets of each side
set nets {
    A {S s G ga D da}
    B {S s G gb D db}
    C {S s G gc D dc}
    D {S s G gd D dd}
    offA {S da G s D da}
    offB {S db G s D db}
    AB {SA s GA ga DA da SB s GB gb DB db}
}

# Scale internal units to the units of the file, rounding to its grid
proc scale {values factor} {
    lmap value $values {expr {round($value * $factor)}}
}

# Move a rectangle through a transform {a b c d e f}
proc transformed {transform rect} {
    lassign $transform a b c d e f
    lassign $rect x1 y1 x2 y2
    set xa [expr {$a * $x1 + $b * $y1 + $c}]
    set ya [expr {$d * $x1 + $e * $y1 + $f}]
    set xb [expr {$a * $x2 + $b * $y2 + $c}]
    set yb [expr {$d * $x2 + $e * $y2 + $f}]
    list [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]
}

# Write one layout from {KEY X Y ?flip x|y? ?id NAME?} units
#   KEY names the nets of a side in $nets, or is - for an nfet_dummy.
#   A flipped unit is moved back so that its box covers the same area as an unflipped one.
proc layout {name units args} {
    global folder stamp cells nets
    set options [dict merge {-cell nfet_unit -magscale {1 2} -well {} -blank {} -translation lf -damage none} $args]
    set magscale [dict get $options -magscale]
    set lines [list magic "tech sky130A"]
    if {[llength $magscale]} {
        lappend lines "magscale $magscale"
    }
    lappend lines "timestamp $stamp"

    # Take the scale from the magscale line, which defaults to lambda (0.01 um)
    set factor 0.5
    if {[llength $magscale]} {
        lassign $magscale numerator denominator
        set factor [expr {$denominator / (2.0 * $numerator)}]
    }

    # Work out the transform of every unit
    set placed {}
    set index 0
    foreach unit $units {
        set extra [dict merge [list flip none id u_$index] [lassign $unit key x y]]
        set cell [expr {$key eq "-" ? "nfet_dummy" : [dict get $options -cell]}]
        set box [scale [dict get $cells $cell box] $factor]
        lassign $box x1 y1 x2 y2
        switch -- [dict get $extra flip] {
            none { set transform [list 1 0 $x 0 1 $y] }
            x { set transform [list -1 0 [expr {$x + $x1 + $x2}] 0 1 $y] }
            y { set transform [list 1 0 $x 0 -1 [expr {$y + $y1 + $y2}]] }
        }
        lappend placed [dict create key $key cell $cell id [dict get $extra id] transform $transform box $box]
        incr index
    }

    # Give every pin a labelled metal1 stub below the unit
    set rects {}
    set labels {}
    foreach unit $placed {
        dict with unit {}
        if {$key eq "-"} continue
        dict for {pin span} [dict get $cells $cell pins] {
            lassign [scale [list {*}$span -60 40 -20] $factor] left right bottom top middle
            set rect "rect [join [transformed $transform [list $left $bottom $right $top]]]"
            if {$rect in $rects} continue
            lappend rects $rect
            lappend labels "rlabel metal1 [join [transformed $transform [list $left $bottom $right $middle]]] 0 [dict get $nets $key $pin]"
        }
    }

    # Cover the row with one labelled n-well, so that every pfet gets the same bulk net
    set well [dict get $options -well]
    if {$well ne ""} {
        set extents [lmap unit $placed {transformed [dict get $unit transform] [dict get $unit box]}]
        set left [tcl::mathfunc::min {*}[lmap extent $extents {lindex $extent 0}]]
        set bottom [tcl::mathfunc::min {*}[lmap extent $extents {lindex $extent 1}]]
        set right [tcl::mathfunc::max {*}[lmap extent $extents {lindex $extent 2}]]
        set top [tcl::mathfunc::max {*}[lmap extent $extents {lindex $extent 3}]]
        lappend lines "<< nwell >>" "rect $left $bottom $right $top"
        set labels [linsert $labels 0 "rlabel nwell $left $bottom $right $top 0 $well"]
    }
    if {[llength $rects]} {
        lappend lines "<< metal1 >>" {*}$rects "<< labels >>" {*}$labels
    }

    # Place the units
    foreach unit $placed {
        dict with unit {}
        lappend lines "use $cell $id" "timestamp $stamp" "transform [join $transform]" "box [join $box]"
    }
    lappend lines "<< properties >>" "string generated_by tests/cases/centroid/make_cases.tcl" "<< end >>"

    # Add a trailing blank to the lines that match a pattern
    set blank [dict get $options -blank]
    if {$blank ne ""} {
        set lines [lmap line $lines {expr {[string match $blank $line] ? "$line " : $line}}]
    }

    # Damage a layout where a case needs a broken file
    switch -- [dict get $options -damage] {
        none {}
        truncate { set lines [lrange $lines 0 end-3] }
        transform {
            set at [lsearch -exact $lines "transform 1 0 960 0 1 0"]
            set lines [lreplace $lines $at $at "transform 1 0 960"]
        }
        empty { set lines {} }
    }
    set channel [open [file join $folder $name.mag] w]
    fconfigure $channel -translation [dict get $options -translation]
    if {[llength $lines]} {
        puts $channel [join $lines \n]
    }
    close $channel
    puts "wrote $name.mag"
}

layout quad {{A 0 0} {B 480 0} {B 960 0} {A 1440 0}}
layout step_one_x {{A 0 0} {B 480 0} {B 960 0} {A 1442 0}}
layout step_half_x {{A 0 0} {B 480 0} {B 960 0} {A 1441 0}}
layout step_one_y {{A 0 0} {B 480 0} {B 960 0} {A 1440 2}}
layout step_half_y {{A 0 0} {B 480 0} {B 960 0} {A 1440 1}}
layout a_left {{A 0 0} {A 480 0} {B 960 0} {B 1440 0}}
layout b_left {{B 0 0} {B 480 0} {A 960 0} {A 1440 0}}
layout single {{A 0 0}}
layout nounits {{- 0 0} {- 480 0}}
layout truncated {{A 0 0} {B 480 0} {B 960 0} {A 1440 0}} -damage truncate
layout garbled {{A 0 0} {B 480 0} {B 960 0} {A 1440 0}} -damage transform
layout empty {} -damage empty

# Flipped and mirrored units whose box centre is not the gate centre
layout pfet_flip {{A 0 0} {B 480 0 flip y} {B 960 0 flip y} {A 1440 0}} -cell pfet_unit -well w
layout off_mirror {{A 0 0} {B 800 0 flip x} {B 1600 0 flip x} {A 2400 0}} -cell nfet_offset
layout ab_one {{AB 0 0} {AB 960 0}} -cell nfet_ab

# Uses that share a spot or look alike by name
layout stacked {{A 0 0} {B 480 0} {B 480 0} {B 480 0} {B 480 0} {B 480 0} {A 1440 0} {B 1920 0}}
layout eq_alias {{B 0 0 id b} {A 480 0 id a} {B 960 0 id c} {A 1440 0 id a=}}

# Grids other than 0.005 um
layout lambda_step {{A 0 0} {B 240 0} {B 480 0} {A 721 0}} -magscale {}
layout quarter_step {{A 0 0} {B 960 0} {B 1920 0} {A 2883 0}} -magscale {1 4}

# Blanks and line endings
layout trailing_blank {{A 0 0} {B 480 0} {B 960 0} {A 1440 0}} -blank *
layout magscale_blank {{A 0 0} {B 480 0} {B 960 0} {A 1442 0}} -blank {magscale *}
layout crlf {{A 0 0} {B 480 0} {B 960 0} {A 1440 0}} -translation crlf

# Matched pairs next to devices that share their nets
layout two_pairs_shared {{A 0 0} {B 480 0} {B 960 0} {A 1440 0} {C 2400 0} {D 2880 0} {D 3360 0} {C 3840 0}}
layout off_ends {{offA -480 0} {A 0 0} {B 480 0} {B 960 0} {A 1440 0} {offB 1920 0}}
