# Leaf cell reader

namespace eval buttile::leaf {
    variable cache [dict create]
}

# Read the properties and pin labels of a leaf .mag
proc buttile::leaf::read {proc name} {
    variable cache
    if {[dict exists $cache $name]} {
        return [dict get $cache $name]
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        buttile::fail $proc "unknown leaf cell '$name'"
    }
    set path [file join $buttile::leafdir $name.mag]
    if {![file readable $path]} {
        set known [lmap f [lsort [glob -nocomplain -directory $buttile::leafdir *.mag]] {file rootname [file tail $f]}]
        buttile::fail $proc "unknown leaf cell '$name' (leaf/ holds: [join $known {, }])"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel

    if {![regexp {^magic\n} $text] || ![regexp {\n<< end >>\s*$} $text]} {
        buttile::fail $proc "leaf cell '$name' is not a complete .mag file"
    }

    set info [dict create name $name pins {}]
    foreach line [split $text \n] {
        if {[regexp {^string buttile_(\w+) (.*)$} $line -> key value]} {
            dict set info $key $value
        }
    }
    foreach label [labels $text] {
        lassign $label layer x1 y1 x2 y2 pin
        dict set info pins $pin [dict create layer $layer x1 $x1 y1 $y1 x2 $x2 y2 $y2]
    }

    # Check the leaf's own data
    foreach key {role size} {
        if {![dict exists $info $key]} {
            buttile::fail $proc "leaf cell '$name' has no buttile_$key property"
        }
    }
    set size [dict get $info size]
    if {[llength $size] != 2 || ![string is double -strict [lindex $size 0]] \
            || ![string is double -strict [lindex $size 1]] \
            || [lindex $size 0] <= 0 || [lindex $size 1] <= 0} {
        buttile::fail $proc "leaf cell '$name' has a bad size '$size'"
    }
    dict set info width [lindex $size 0]
    dict set info height [lindex $size 1]
    switch -- [dict get $info role] {
        unit {
            set need {device w l dummy tap well}
            set pins {S G D}
        }
        dummy { set need {device w l}; set pins {T} }
        tap - ring { set need {}; set pins {T} }
        resistor { set need {device w l}; set pins {R0 R1} }
        capacitor { set need {device w l dummy}; set pins {T B} }
        capdummy { set need {device w l}; set pins {B} }
        default { buttile::fail $proc "leaf cell '$name' has an unknown role '[dict get $info role]'" }
    }
    foreach key $need {
        if {![dict exists $info $key]} {
            buttile::fail $proc "leaf cell '$name' has no buttile_$key property"
        }
    }
    foreach key {w l} {
        if {[dict exists $info $key]} {
            set value [dict get $info $key]
            if {![string is double -strict $value] || $value <= 0} {
                buttile::fail $proc "leaf cell '$name' has a bad size $key='$value'"
            }
        }
    }
    foreach pin $pins {
        if {![dict exists $info pins $pin]} {
            buttile::fail $proc "leaf cell '$name' has no $pin label"
        }
        set layer metal1
        if {[dict get $info role] in {capacitor capdummy}} {
            set layer [dict get {T metal4 B metal3} $pin]
        }
        if {[dict get $info pins $pin layer] ne $layer} {
            buttile::fail $proc "leaf cell '$name' pin $pin is not on $layer"
        }
    }
    dict set cache $name $info
    return $info
}

# Read the labels of .mag text: a list of {LAYER X1 Y1 X2 Y2 NAME PORT} in um, PORT empty for a plain label
proc buttile::leaf::labels {text} {
    set scale 0.01
    if {[regexp {\nmagscale (\d+) (\d+)\n} $text -> numerator denominator]} {
        set scale [expr {0.01 * $numerator / $denominator}]
    }
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^[fr]label (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> layer x1 y1 x2 y2 name]} {
            lappend result [list $layer {*}[lmap v [list $x1 $y1 $x2 $y2] {expr {$v * $scale}}] $name ""]
        } elseif {[regexp {^port (\d+) } $line -> index] && [llength $result]} {
            lset result end end $index
        }
    }
    return $result
}

# Read a unit leaf with its dummy and tap
proc buttile::leaf::family {proc name} {
    set unit [read $proc $name]
    if {[dict get $unit role] ne "unit"} {
        buttile::fail $proc "leaf cell '$name' is a [dict get $unit role], not a transistor unit"
    }
    set dummy [read $proc [dict get $unit dummy]]
    set tap [read $proc [dict get $unit tap]]
    if {[dict get $dummy height] != [dict get $unit height] || [dict get $tap height] != [dict get $unit height]
            || [dict get $dummy width] != [dict get $unit width]} {
        buttile::fail $proc "leaf cells of '$name' differ in size"
    }
    return [dict create unit $unit dummy $dummy tap $tap]
}
