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
    nfet_ab [list box {80 0 880 600} pins {SA {86 132} GA {217 263} DA {348 394} SB {566 612} GB {697 743} DB {828 874}}] \
    test_resistor [list box {0 0 140 1264} pins {R0 {locali 35 -60 105 40} R1 {locali 35 1224 105 1324}}] \
    test_mim [list box {0 0 640 640} pins {BOT {metal3 100 -60 180 40} TOP {metal4 400 -60 480 40}}] \
    test_ring [list box {0 0 200 200} pins {}] \
    ring_cut_tile [list box {0 0 200 200} pins {}] \
    quad [list box {80 -60 1840 600} pins {}] \
    step_one_x [list box {80 -60 1842 600} pins {}] \
    ring_quad [list box {-200 -400 2200 1000} pins {}] \
    ring_step [list box {-200 -400 2200 1000} pins {}] \
    ring_bare_tile [list box {0 0 200 200} pins {}] \
    twin_holder [list box {80 -60 1840 600} pins {}] \
    lost [list box {0 0 200 200} pins {}] \
    empty [list box {0 0 200 200} pins {}] \
    garbled [list box {0 0 200 200} pins {}] \
    nest_self [list box {0 0 200 200} pins {}]]

# Nets of each side
set nets {
    A {S s G ga D da}
    B {S s G gb D db}
    C {S s G gc D dc}
    D {S s G gd D dd}
    offA {S da G s D da}
    offB {S db G s D db}
    AB {SA s GA ga DA da SB s GB gb DB db}
    capA {BOT bot TOP ca}
    capB {BOT bot TOP cb}
    capD {BOT bot TOP bot}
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

# Write one layout from {KEY X Y ?flip x|y|r90? ?id NAME? ?cell CELL? ?path FOLDER?} units
#   KEY names the nets of a side in $nets, gives the nets of each pin itself, or is - for a use
#   without pins (an nfet_dummy unless the cell is given). A unit flipped in x or y is moved back
#   so that its box covers the same area as an unflipped one, and r90 turns it about its origin.
#   A path is written on the use line, and -folder puts the layout in a subfolder.
proc layout {name units args} {
    global folder stamp cells nets
    set options [dict merge {-cell nfet_unit -magscale {1 2} -well {} -blank {} -translation lf -damage none -ports {}
        -folder {}} $args]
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
        set extra [dict merge [list flip none id u_$index cell "" path ""] [lassign $unit key x y]]
        set cell [dict get $extra cell]
        if {$cell eq ""} {
            set cell [expr {$key eq "-" ? "nfet_dummy" : [dict get $options -cell]}]
        }
        set box [scale [dict get $cells $cell box] $factor]
        lassign $box x1 y1 x2 y2
        switch -- [dict get $extra flip] {
            none { set transform [list 1 0 $x 0 1 $y] }
            x { set transform [list -1 0 [expr {$x + $x1 + $x2}] 0 1 $y] }
            y { set transform [list 1 0 $x 0 -1 [expr {$y + $y1 + $y2}]] }
            r90 { set transform [list 0 -1 $x 1 0 $y] }
        }
        lappend placed [dict create key $key cell $cell id [dict get $extra id] transform $transform box $box \
            path [dict get $extra path]]
        incr index
    }

    # Give every pin a labelled stub, of metal1 below the unit unless the pin names its own
    set paint [dict create]
    set labels {}
    foreach unit $placed {
        dict with unit {}
        if {$key eq "-"} continue
        set pins [expr {[dict exists $nets $key] ? [dict get $nets $key] : $key}]
        dict for {pin span} [dict get $cells $cell pins] {
            if {[llength $span] == 2} {
                set layer metal1
                lassign [scale [list {*}$span -60 40 -20] $factor] left right bottom top middle
                set stub [list $left $bottom $right $top]
                set mark [list $left $bottom $right $middle]
            } else {
                set layer [lindex $span 0]
                set stub [scale [lrange $span 1 end] $factor]
                set mark $stub
            }
            set rect "rect [join [transformed $transform $stub]]"
            if {[dict exists $paint $layer] && $rect in [dict get $paint $layer]} continue
            dict lappend paint $layer $rect
            set net [dict get $pins $pin]
            lappend labels "rlabel $layer [join [transformed $transform $mark]] 0 $net"
            set port [lsearch -exact [dict get $options -ports] $net]
            if {$port >= 0} {
                lappend labels "port [expr {$port + 1}] nsew"
            }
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
    if {[dict size $paint]} {
        dict for {layer rects} $paint {
            lappend lines "<< $layer >>" {*}$rects
        }
        lappend lines "<< labels >>" {*}$labels
    }

    # Place the units
    foreach unit $placed {
        dict with unit {}
        lappend lines [string trim "use $cell $id $path"] "timestamp $stamp" "transform [join $transform]" "box [join $box]"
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
        skew {
            set at [lsearch -exact $lines "transform 1 0 480 0 1 0"]
            set lines [lreplace $lines $at $at "transform 1 1 480 0 1 0"]
        }
    }
    set channel [open [file join $folder {*}[dict get $options -folder] $name.mag] w]
    fconfigure $channel -translation [dict get $options -translation]
    if {[llength $lines]} {
        puts $channel [join $lines \n]
    }
    close $channel
    puts "wrote [file join {*}[dict get $options -folder] $name.mag]"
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

# Square tiles around a field of columns by rows tiles from x y, counted anticlockwise from the
# bottom left, leaving out the tiles in -drop, moving those in -move by {DX DY}, drawing those in
# -tile from another cell and adding -add {I J}
proc ring {name x y columns rows args} {
    set options [dict merge {-drop {} -move {} -tile {} -add {}} $args]
    set spots {}
    for {set i 0} {$i < $columns} {incr i} {
        lappend spots [list $i 0]
    }
    for {set j 1} {$j < $rows} {incr j} {
        lappend spots [list [expr {$columns - 1}] $j]
    }
    for {set i [expr {$columns - 2}]} {$i >= 0} {incr i -1} {
        lappend spots [list $i [expr {$rows - 1}]]
    }
    for {set j [expr {$rows - 2}]} {$j >= 1} {incr j -1} {
        lappend spots [list 0 $j]
    }
    lappend spots {*}[dict get $options -add]
    set tiles {}
    set index 0
    foreach spot $spots {
        lassign $spot i j
        lassign {0 0} dx dy
        if {[dict exists $options -move $index]} {
            lassign [dict get $options -move $index] dx dy
        }
        set cell test_ring
        if {[dict exists $options -tile $index]} {
            set cell [dict get $options -tile $index]
        }
        if {$index ni [dict get $options -drop]} {
            lappend tiles [list - [expr {$x + 200 * $i + $dx}] [expr {$y + 200 * $j + $dy}] cell $cell id ${name}_$index]
        }
        incr index
    }
    return $tiles
}

# Closed, open and doubled rings of 1 um tiles
layout ring_closed [ring ring 0 0 4 3]
layout ring_gap [ring ring 0 0 4 3 -move {1 {1 0}}]
layout ring_edge [ring ring 0 0 4 3 -move {1 {0 -199}}]
layout ring_corner [ring ring 0 0 4 3 -move {1 {0 -200}}]
layout ring_u [ring ring 0 0 4 3 -drop {6 7}]
layout ring_eight [ring ring 0 0 5 3 -add {{2 1}}]
layout ring_two [concat [ring left 0 0 4 3] [ring right 1000 0 4 3]]
layout ring_closed_open [concat [ring left 0 0 4 3] [ring right 1000 0 4 3 -drop {6 7}]]
layout ring_open_closed [concat [ring left 0 0 4 3 -drop {6 7}] [ring right 1000 0 4 3]]

# Write a ring tile with one diffusion rectangle cut short
set channel [open [file join $folder leaf test_ring.mag]]
set text [read $channel]
close $channel
set channel [open [file join $folder ring_cut_tile.mag] w]
puts -nonewline $channel [string map {"rect 0 117 200 200" "rect 0 117 200"} $text]
close $channel
puts "wrote ring_cut_tile.mag"
layout ring_cut [ring ring 0 0 4 3 -tile {5 ring_cut_tile}]

# Write a ring tile without diffusion
set channel [open [file join $folder ring_bare_tile.mag] w]
puts -nonewline $channel [regsub {<< psubdiff >>.*?(<< locali >>)} $text {\1}]
close $channel
puts "wrote ring_bare_tile.mag"
layout ring_bare [ring ring 0 0 4 3 -tile {5 ring_bare_tile}]

# Resistor units in a row at a 0.7 um pitch from {R0 R1} nets, with a dummy at each end
proc row {pairs {left {gnd gnd}}} {
    set units [list [list [list R0 [lindex $left 0] R1 [lindex $left 1]] -140 0 id dummy_left]]
    set index 0
    foreach pair $pairs {
        lassign $pair first second
        lappend units [list [list R0 $first R1 $second] [expr {140 * $index}] 0 id u_$index]
        incr index
    }
    lappend units [list {R0 gnd R1 gnd} [expr {140 * $index}] 0 id dummy_right]
}

# Nets of a string of segments, each of the half units at k and 2N-1-k joined through mK
proc halves {count} {
    set pairs {}
    for {set position 0} {$position < 2 * $count} {incr position} {
        if {$position < $count} {
            lappend pairs [list t$position m$position]
        } else {
            set segment [expr {2 * $count - 1 - $position}]
            lappend pairs [list t[expr {$segment + 1}] m$segment]
        }
    }
    return $pairs
}

# Swap the nets of two positions
proc swapped {pairs a b} {
    set first [lindex $pairs $a]
    lset pairs $a [lindex $pairs $b]
    lset pairs $b $first
    return $pairs
}

# Tapped resistor strings of four segments
set taps {t0 t1 t2 t3 t4}
layout string_four [row [halves 4]] -cell test_resistor -ports $taps
layout string_swap_left [row [swapped [halves 4] 0 1]] -cell test_resistor -ports $taps
layout string_swap_right [row [swapped [halves 4] 6 7]] -cell test_resistor -ports $taps
layout string_single [row {{t0 t1} {t1 t2} {t2 t3} {t3 t4}}] -cell test_resistor -ports $taps
layout string_port_mid [row [halves 4]] -cell test_resistor -ports [list {*}$taps m0]
layout string_third [row [halves 4] {m0 gnd}] -cell test_resistor -ports $taps

# MIM capacitors on one bottom plate at a 3.2 um pitch
layout mim_quad {{capD -640 0} {capA 0 0} {capB 640 0} {capB 1280 0} {capA 1920 0} {capD 2560 0}} -cell test_mim
layout mim_step {{capD -640 0} {capA 0 0} {capB 640 0} {capB 1280 0} {capA 1922 0} {capD 2560 0}} -cell test_mim
layout mim_step_b {{capD -640 0} {capA 0 0} {capB 638 0} {capB 1280 0} {capA 1920 0} {capD 2560 0}} -cell test_mim
layout mim_half {{capD -640 0} {capA 0 0} {capB 640 0} {capB 1280 0} {capA 1921 0} {capD 2560 0}} -cell test_mim

# Rings around built cells, one and two levels down
layout ring_quad [list {- 0 0 cell quad id pair} {*}[ring ring -200 -400 12 7]]
layout ring_step [list {- 0 0 cell step_one_x id pair} {*}[ring ring -200 -400 12 7]]
layout ring_quad_gap [list {- 0 0 cell quad id pair} {*}[ring ring -200 -400 12 7 -move {3 {1 0}}]]
layout ring_turned [list {- 1000 0 cell step_one_x id pair flip r90} {*}[ring ring 0 -200 7 12]]
layout ring_ring_quad [list {- 1000 200 cell ring_quad id inner flip r90} {*}[ring ring -400 -400 11 16]]
layout ring_ring_step [list {- 1000 200 cell ring_step id inner flip r90} {*}[ring ring -400 -400 11 16]]

# Subcells that are missing, empty, garbled or the cell itself
layout nest_missing {{- 0 0 cell lost id pair}}
layout nest_empty {{- 0 0 cell empty id pair}}
layout nest_garbled {{- 0 0 cell garbled id pair}}
layout nest_self {{- 0 0 cell nest_self id pair}}

# A transform that skews, and one cell name read from two files
layout skew {{A 0 0} {B 480 0} {B 960 0} {A 1440 0}} -damage skew
file mkdir [file join $folder twin]
layout quad {{A 0 0} {B 480 0} {B 960 0} {A 1440 0}} -folder twin
layout twin_holder {{- 0 0 cell quad id inner}} -folder twin
layout twice {{- 0 0 cell quad id first} {- 0 1000 cell twin_holder id second path twin}}
