#!/usr/bin/env tclsh
# Centroid check of built layouts

namespace eval centroid {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable leafdirs {}
    variable workdir build/centroid

    # Positions are kept in whole units of 0.00025 um, which every centre on the
    # 0.005 um grid of sky130A falls on, so that no comparison depends on rounding.
    variable fine 0.00025
    variable tolerance 0.005
}

proc centroid::fail {message} {
    return -code error -errorcode {CENTROID} $message
}

# Turn a length in um into fine units, refusing one off the fine grid
proc centroid::fine {value what} {
    variable fine
    set units [expr {$value / $fine}]
    if {abs($units - round($units)) > 1e-6} {
        fail "$what ($value um) is off the $fine um grid"
    }
    return [expr {round($units)}]
}

# Read a .mag: {path PATH numerator N denominator D uses {ID {cell CELL transform {A B C D E F}}}
#   hints {CELL FOLDER} role ROLE diffusion {{X1 Y1 X2 Y2}...}}, in the units of the file
proc centroid::layout {path} {
    if {![file exists $path]} {
        fail "no layout at $path"
    }
    if {[file size $path] == 0} {
        fail "$path is empty"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    # Drop line-end blanks and carriage returns, which Magic reads past
    regsub -all {[ \t\r]+(\n|$)} $text {\1} text
    if {![regexp {^magic\n} $text] || ![regexp {\n<< end >>\n*$} $text]} {
        fail "$path is not a complete .mag file"
    }

    # Scale file units to lambda
    set numerator 1
    set denominator 1
    if {[regexp {\nmagscale ([^\n]*)\n} $text -> scale]} {
        if {![regexp {^(\d+) (\d+)$} $scale -> numerator denominator] || !$numerator || !$denominator} {
            fail "$path has a bad magscale line 'magscale $scale'"
        }
    }

    set uses [dict create]
    set hints [dict create]
    set role ""
    set diffusion {}
    set section ""
    set id ""
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^use (\S+) +(\S+)( +(\S+))?$} $line -> cell id - hint]} {
            if {[dict exists $uses $id]} {
                fail "$path:$number: use $id appears twice"
            }
            dict set uses $id [dict create cell $cell]
            if {$hint ne "" && ![dict exists $hints $cell]} {
                dict set hints $cell $hint
            }
            continue
        }
        if {[regexp {^<< (.*) >>$} $line -> section]} {
            set id ""
            continue
        }
        if {$id ne ""} {
            # Read the lines that belong to the current use
            if {[regexp {^(timestamp -?\d+|box -?\d+ -?\d+ -?\d+ -?\d+)$} $line]} continue
            if {[regexp {^transform (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> a b c d e f]} {
                dict set uses $id transform [list $a $b $c $d $e $f]
            } elseif {[regexp {^array } $line]} {
                fail "$path:$number: use $id is an array, which the check does not read"
            } elseif {[regexp {^<< } $line] || $line eq ""} {
                set id ""
            } elseif {[regexp {^use } $line]} {
                fail "$path:$number: unreadable use line '$line'"
            } else {
                fail "$path:$number: unreadable line '$line' in use $id"
            }
            continue
        }
        if {[regexp {^use } $line]} {
            fail "$path:$number: unreadable use line '$line'"
        }

        # Keep the tap diffusion and the role
        if {$section in {psubdiff psubdiffcont nsubdiff nsubdiffcont}} {
            if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2] || $x1 >= $x2 || $y1 >= $y2} {
                fail "$path:$number: unreadable line '$line' under << $section >>"
            }
            lappend diffusion [list $x1 $y1 $x2 $y2]
        } elseif {$section eq "properties" && [regexp {^string buttile_role (.*)$} $line -> role]} {
            set role [string trim $role]
        }
    }
    dict for {id use} $uses {
        if {![dict exists $use transform]} {
            fail "$path: use $id has no transform line"
        }
        lassign [dict get $use transform] a b c d e f
        if {[lsort [list [expr {abs($a)}] [expr {abs($b)}]]] ne {0 1} || [lsort [list [expr {abs($d)}] [expr {abs($e)}]]] ne {0 1}
            || abs($a) != abs($e)} {
            fail "$path: use $id has a transform that neither turns by a right angle nor mirrors"
        }
    }
    return [dict create path $path numerator $numerator denominator $denominator uses $uses hints $hints \
        role $role diffusion $diffusion]
}

# Find the .mag of a subcell: the folder named on its use line, the parent's folder, then the leaf folders
proc centroid::locate {cell parent hint id} {
    variable leafdirs
    if {![regexp {^[A-Za-z0-9_]+$} $cell]} {
        fail "use $id in $parent is of cell '$cell', whose name holds characters other than letters, digits and _"
    }
    set folder [file dirname $parent]
    set folders [list $folder {*}$leafdirs]
    if {$hint ne ""} {
        set folders [linsert $folders 0 [file join $folder $hint]]
    }
    foreach candidate $folders {
        set path [file join $candidate $cell.mag]
        if {[file isfile $path]} {
            return [file normalize $path]
        }
    }
    set searched {}
    foreach candidate $folders {
        if {[file normalize $candidate] ni $searched} {
            lappend searched [file normalize $candidate]
        }
    }
    fail "no layout of cell $cell (use $id in $parent) in [join $searched {, }]"
}

# Read a layout and every cell below it: {defs {CELL LAYOUT} order {PATH...}}, children before parents
proc centroid::hierarchy {path cell} {
    set state [dict create defs {} order {}]
    gather state $cell $path {}
    return $state
}

proc centroid::gather {name cell path chain} {
    upvar 1 $name state
    if {$cell in $chain} {
        fail "cell $cell holds itself ([join [list {*}[lrange $chain [lsearch $chain $cell] end] $cell] { > }])"
    }
    if {[dict exists $state defs $cell]} {
        set first [dict get $state defs $cell path]
        if {[file normalize $first] ne [file normalize $path]} {
            fail "cell $cell is read from both $first and $path, and Magic holds one cell of each name"
        }
        return
    }
    set layout [layout $path]
    dict set state defs $cell $layout
    dict for {id use} [dict get $layout uses] {
        set child [dict get $use cell]
        set hint [expr {[dict exists $layout hints $child] ? [dict get $layout hints $child] : ""}]
        gather state $child [locate $child $path $hint $id] [list {*}$chain $cell]
    }
    dict lappend state order [file normalize $path]
}

# Compose two transforms, the outer one first
proc centroid::compose {outer inner} {
    lassign $outer pa pb pc pd pe pf
    lassign $inner a b c d e f
    list [expr {$pa * $a + $pb * $d}] [expr {$pa * $b + $pb * $e}] [expr {$pa * $c + $pb * $f + $pc}] \
        [expr {$pd * $a + $pe * $d}] [expr {$pd * $b + $pe * $e}] [expr {$pd * $c + $pe * $f + $pf}]
}

# Carry a rectangle through a transform
proc centroid::carry {transform x1 y1 x2 y2} {
    lassign $transform a b c d e f
    set px1 [expr {$a * $x1 + $b * $y1 + $c}]
    set py1 [expr {$d * $x1 + $e * $y1 + $f}]
    set px2 [expr {$a * $x2 + $b * $y2 + $c}]
    set py2 [expr {$d * $x2 + $e * $y2 + $f}]
    list [expr {min($px1, $px2)}] [expr {min($py1, $py2)}] [expr {max($px1, $px2)}] [expr {max($py1, $py2)}]
}

# Place every use at every level in fine units: {instances {PATH {cell CELL transform T}} tiles {{PATH CELL RECTS}...}}
proc centroid::flatten {defs top lambda} {
    set result [dict create instances {} tiles {}]
    descend result $defs $top {} {1 0 0 0 1 0} $lambda
    return $result
}

proc centroid::descend {name defs cell prefix transform lambda} {
    upvar 1 $name result
    set layout [dict get $defs $cell]
    set unit [expr {$lambda * [dict get $layout numerator] / double([dict get $layout denominator])}]
    dict for {id use} [dict get $layout uses] {
        set path [list {*}$prefix $id]
        set label [join $path /]
        lassign [dict get $use transform] a b c d e f
        set c [fine [expr {$c * $unit}] "the offset of use $label"]
        set f [fine [expr {$f * $unit}] "the offset of use $label"]
        set placed [compose $transform [list $a $b $c $d $e $f]]
        set child [dict get $use cell]
        dict set result instances $label [dict create cell $child transform $placed]

        # Place a ring tile's diffusion
        set inner [dict get $defs $child]
        if {[dict get $inner role] eq "ring"} {
            set scale [expr {$lambda * [dict get $inner numerator] / double([dict get $inner denominator])}]
            if {![llength [dict get $inner diffusion]]} {
                fail "ring tile $label ($child) has no tap diffusion"
            }
            set rects {}
            foreach rect [dict get $inner diffusion] {
                set corners [lmap value $rect {fine [expr {$value * $scale}] "the diffusion of ring tile $child"}]
                lappend rects [carry $placed {*}$corners]
            }
            dict lappend result tiles [list $label $child [solid $rects]]
        }
        descend result $defs $child $path $placed $lambda
    }
}

# Extract a layout with Magic: returns {netlist PATH devices PATH}
proc centroid::extract {path cell order} {
    variable leafdirs
    variable workdir
    variable root
    global env

    if {![info exists env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set, so Magic has no start-up file"
    }
    set pdk [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
    set rcfile [file join $env(PDK_ROOT) $pdk libs.tech magic $pdk.magicrc]
    if {![file readable $rcfile]} {
        fail "no Magic start-up file at $rcfile"
    }
    if {[auto_execok magic] eq ""} {
        fail "magic is not on PATH"
    }

    # Run in a folder of its own, because Magic writes every .ext file where it runs
    set work [file normalize [file join $workdir $cell]]
    file delete -force $work
    file mkdir $work
    set script [file join $work extract.tcl]
    set channel [open $script w]
    puts $channel [list source [file join $root tools centroid_magic.tcl]]
    foreach folder $leafdirs {
        puts $channel [list addpath [file normalize $folder]]
    }

    # Load every cell from the file that the check read, children first, so that Magic searches for none
    foreach file $order {
        puts $channel [list load [file rootname $file]]
    }
    puts $channel [list centroid_extract $cell]
    puts $channel [list centroid_devices $cell devices.txt]
    puts $channel "quit -noprompt"
    close $channel

    set here [pwd]
    cd $work
    try {
        set status [catch {exec magic -dnull -noconsole -rcfile $rcfile $script < /dev/null > extract.log 2>@1} message]
    } finally {
        cd $here
    }
    if {$status} {
        fail "Magic failed on $path (log in $work/extract.log): [lindex [split $message \n] end]"
    }
    foreach file [list $cell.spice devices.txt] {
        if {![file readable [file join $work $file]]} {
            fail "Magic wrote no $file for $path (log in $work/extract.log)"
        }
    }
    return [dict create netlist [file join $work $cell.spice] devices [file join $work devices.txt]]
}

# Read the device boxes that Magic wrote: {lambda UM cells {CELL {{X1 Y1 X2 Y2}...}}}, in um
proc centroid::boxes {path} {
    set result [dict create cells {}]
    set channel [open $path]
    set number 0
    foreach line [split [read $channel] \n] {
        incr number
        if {$line eq ""} continue
        if {[regexp {^lambda (\S+)$} $line -> lambda] && [string is double -strict $lambda] && $lambda > 0} {
            dict set result lambda $lambda
        } elseif {[regexp {^device (\S+) \S+ (\S+) (\S+) (\S+) (\S+)$} $line -> cell x1 y1 x2 y2]} {
            dict with result {
                dict lappend cells $cell [list $x1 $y1 $x2 $y2]
            }
        } elseif {[regexp {^device (\S+) none$} $line -> cell]} {
            dict with result {
                dict lappend cells $cell {}
            }
        } else {
            close $channel
            fail "$path:$number: unreadable line '$line'"
        }
    }
    close $channel
    if {![dict exists $result lambda]} {
        fail "$path gives no lambda"
    }
    return $result
}

# Read a hierarchical SPICE file: {CELL {ports PORTS elements {{NAME NETS MODEL SIZES}...}}}
proc centroid::subcircuits {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set text [string map [list "\n+" " "] $text]

    set cells [dict create]
    set cell ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            set cell [lindex $words 1]
            dict set cells $cell [dict create ports [lrange $words 2 end] elements {}]
        } elseif {$head eq ".ends"} {
            set cell ""
        } elseif {$head eq ".end"} {
            break
        } elseif {$cell ne "" && [regexp {^[xmrcdq]} $head]} {
            set nodes [lmap word $words {expr {[string match *=* $word] ? [continue] : $word}}]
            if {[llength $nodes] < 2 || ([string index $head 0] ne "x" && [llength $nodes] < 3)} {
                fail "$path:$number: unreadable element '$line'"
            }

            # Keep the sizes, leaving out diffusion areas that depend on neighbours
            set sizes {}
            foreach word $words {
                if {[regexp {^(w|l|m|mult|nf)=(\S+)$} [string tolower $word] -> key value]} {
                    lappend sizes $key=$value
                }
            }
            dict with cells $cell {
                lappend elements [list [lindex $nodes 0] [lrange $nodes 1 end-1] [lindex $nodes end] $sizes]
            }
        } elseif {$cell ne "" || [string index $head 0] ne "."} {
            fail "$path:$number: unreadable line '$line'"
        }
    }
    return $cells
}

# Name a device by its model, sizes and terminal nets, drain and source in either order
#   returns {key KEY label LABEL nets JOINING-NETS}, or {} for a dummy
proc centroid::device {model nets sizes} {
    if {[regexp {fet} $model] && [llength $nets] == 4} {
        lassign $nets drain gate source bulk
        if {$drain eq $gate && $gate eq $source} {
            return {}
        }
        set ends [lsort [list $drain $source]]
        return [dict create key [list $model $sizes $gate {*}$ends $bulk] \
            label "D=$drain G=$gate S=$source [join $sizes]" nets [list $drain $gate $source]]
    }

    # Treat a resistor's third terminal as its body, and keep a capacitor's top plate first
    set joining $nets
    if {[resistor $model $nets]} {
        set joining [lrange $nets 0 1]
    }
    if {[llength [lsort -unique $joining]] < 2} {
        return {}
    }
    set terminals [expr {[resistor $model $nets] ? [lsort $joining] : $joining}]
    return [dict create key [list $model $sizes {*}$terminals] label "[join $nets /] [join $sizes]" nets $joining]
}

proc centroid::resistor {model nets} {
    expr {[regexp {res} $model] && [llength $nets] == 3}
}

# Place a leaf's device box through a placed use's transform, in fine units
#   returns {X2 Y2 X1 Y1 X2 Y2}: the doubled centre, then the placed box
proc centroid::place {transform boxes cell id} {
    if {![dict exists $boxes cells $cell]} {
        fail "Magic found no device in $cell, the cell of use $id"
    }
    set list [dict get $boxes cells $cell]
    if {[llength $list] != 1} {
        fail "$cell, the cell of use $id, holds [llength $list] devices, and the check places one device for each unit"
    }
    set box [lindex $list 0]
    if {$box eq {}} {
        fail "Magic found no layer under the device of $cell"
    }
    lassign [carry $transform {*}[lmap value $box {fine $value "the device box of $cell"}]] x1 y1 x2 y2
    return [list [expr {$x1 + $x2}] [expr {$y1 + $y2}] $x1 $y1 $x2 $y2]
}

# Gather the devices of every unit at every level, with their nets named in the top cell
proc centroid::collect {top cells defs instances boxes} {
    variable found
    if {![dict exists $cells $top]} {
        fail "the extracted netlist has no subcircuit $top"
    }
    set found [dict create units {} dummies 0 counts {} ports {}]
    set map [dict create]
    foreach port [dict get $cells $top ports] {
        dict set map $port $port
        dict set found ports $port 1
    }
    visit $top {} $map $cells $defs $instances $boxes
    return $found
}

# Name a net of a cell as the top cell sees it
proc centroid::outer {map path net} {
    if {[dict exists $map $net]} {
        return [dict get $map $net]
    }
    if {![llength $path]} {
        return $net
    }
    return "[join $path /]/$net"
}

# Count every terminal on a net, because a resistor joins in series only through a net that nothing else touches
proc centroid::touch {nets} {
    variable found
    foreach net $nets {
        dict with found {
            dict incr counts $net
        }
    }
}

proc centroid::visit {cell path map cells defs instances boxes} {
    variable found
    set uses [dict get $defs $cell uses]
    set claimed [dict create]
    foreach element [dict get $cells $cell elements] {
        lassign $element name nets model sizes
        set top [lmap net $nets {outer $map $path $net}]

        # Refuse a device drawn outside any unit, because its place is not known
        if {![dict exists $cells $model]} {
            touch $top
            if {[device $model $top $sizes] ne {}} {
                fail "device $name ($model on [join $top]) is drawn in $cell itself, outside any unit, so its place is not known"
            }
            dict incr found dummies
            continue
        }

        # Tie each instance to exactly one use of the same cell
        set id [string range $name 1 end]
        if {![dict exists $uses $id] || [dict get $uses $id cell] ne $model} {
            fail "instance $name of $model in the extraction matches no use of $model in the layout of $cell"
        }
        if {[dict exists $claimed $id]} {
            fail "instances [dict get $claimed $id] and $name of the extraction both match use $id"
        }
        dict set claimed $id $name

        set child [dict get $cells $model]
        set ports [dict get $child ports]
        if {[llength $ports] != [llength $nets]} {
            fail "instance $id of $model has [llength $nets] nets for [llength $ports] ports"
        }
        set inner [dict create]
        foreach port $ports net $top {
            dict set inner $port $net
        }
        set below [list {*}$path $id]
        set label [join $below /]

        # Read a cell of subcells one level further down
        if {[holds $cells $model]} {
            foreach port $ports {
                dict set found ports [dict get $inner $port] 1
            }
            visit $model $below $inner $cells $defs $instances $boxes
            continue
        }

        foreach element [dict get $child elements] {
            lassign $element innername innernets innermodel innersizes
            set unitnets [lmap net $innernets {outer $inner $below $net}]
            touch $unitnets
            set unit [device $innermodel $unitnets $innersizes]
            if {$unit eq {}} {
                dict incr found dummies
                continue
            }
            set spot [place [dict get $instances $label transform] $boxes $model $label]
            dict lappend found units [dict create id $label model $innermodel nets $unitnets sizes $innersizes \
                device $unit spot $spot]
        }
    }

    # Every use of an extracted cell must have come out as one instance
    dict for {id use} $uses {
        set model [dict get $use cell]
        if {[dict exists $cells $model] && ![dict exists $claimed $id]} {
            fail "use [join [list {*}$path $id] /] of $model has no instance in the extraction"
        }
    }
}

# Tell whether a cell holds subcells
proc centroid::holds {cells cell} {
    foreach element [dict get $cells $cell elements] {
        if {[dict exists $cells [lindex $element 2]]} {
            return 1
        }
    }
    return 0
}

# Join resistor units in series through nets that touch two resistor ends and nothing else, then
# gather units into devices: returns {DEVICES DUMMIES}
proc centroid::devices {found} {
    set raw [dict get $found units]
    set counts [dict get $found counts]
    set ports [dict get $found ports]

    # Find the nets that join two units in series
    set ends [dict create]
    set index 0
    foreach unit $raw {
        if {[resistor [dict get $unit model] [dict get $unit nets]]} {
            foreach net [lrange [dict get $unit nets] 0 1] {
                dict lappend ends $net $index
            }
        }
        incr index
    }
    set parent [dict create]
    for {set index 0} {$index < [llength $raw]} {incr index} {
        dict set parent $index $index
    }
    set inside [dict create]
    dict for {net owners} $ends {
        if {[llength $owners] != 2 || [dict get $counts $net] != 2 || [dict exists $ports $net]} continue
        lassign $owners a b
        if {$a == $b} continue
        dict set inside $net 1
        set a [root $parent $a]
        set b [root $parent $b]
        if {$a != $b} {
            dict set parent $b $a
        }
    }
    set chains [dict create]
    for {set index 0} {$index < [llength $raw]} {incr index} {
        dict lappend chains [root $parent $index] $index
    }

    set devices [dict create]
    set dummies [dict get $found dummies]
    foreach members [dict values $chains] {
        if {[llength $members] == 1} {
            set unit [lindex $raw [lindex $members 0]]
            set key [dict get $unit device key]
            set label [dict get $unit device label]
            set nets [dict get $unit device nets]
        } else {
            # Name a segment by its two outer ends, its bodies and the sizes of its units
            set outside {}
            set bodies {}
            set parts {}
            foreach member $members {
                set unit [lindex $raw $member]
                lassign [dict get $unit nets] first second body
                foreach net [list $first $second] {
                    if {![dict exists $inside $net]} {
                        lappend outside $net
                    }
                }
                lappend bodies $body
                lappend parts [list [dict get $unit model] [dict get $unit sizes]]
            }
            set names [lmap member $members {dict get [lindex $raw $member] id}]
            if {[llength $outside] != 2} {
                fail "resistor units [join $names {, }] are joined in a closed loop"
            }
            set outside [lsort $outside]
            set bodies [lsort -unique $bodies]
            if {[lindex $outside 0] eq [lindex $outside 1]} {
                incr dummies [llength $members]
                continue
            }
            set sizes [lsort -unique [lmap part $parts {join [lindex $part 1]}]]
            set key [list series [lsort $parts] {*}$outside {*}$bodies]
            set label "[join $outside /]/[join $bodies ,] [join $sizes {; }], [llength $members] in series"
            set nets $outside
        }
        if {![dict exists $devices $key]} {
            dict set devices $key [dict create label $label nets $nets units {}]
        }
        set spots [dict get $devices $key units]
        foreach member $members {
            set unit [lindex $raw $member]
            lappend spots [list [dict get $unit id] {*}[dict get $unit spot]]
        }
        dict set devices $key units $spots
    }
    return [list $devices $dummies]
}

# Refuse units whose devices overlap, because they are one device in silicon
proc centroid::overlaps {devices} {
    variable fine
    set all {}
    dict for {key device} $devices {
        lappend all {*}[dict get $device units]
    }
    set count [llength $all]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $all $i] a - - ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $all $j] b - - bx1 by1 bx2 by2
            if {min($ax2, $bx2) > max($ax1, $bx1) && min($ay2, $by2) > max($ay1, $by1)} {
                fail "the devices of units $a and $b overlap, so they are one device in silicon"
            }
        }
    }
}

# Join devices that share a net into matched groups
proc centroid::groups {devices} {
    set parent [dict create]
    foreach key [dict keys $devices] {
        dict set parent $key $key
    }
    set owner [dict create]
    dict for {key device} $devices {
        foreach net [dict get $device nets] {
            if {![dict exists $owner $net]} {
                dict set owner $net $key
                continue
            }
            set a [root $parent [dict get $owner $net]]
            set b [root $parent $key]
            if {$a ne $b} {
                dict set parent $b $a
            }
        }
    }
    set result [dict create]
    foreach key [dict keys $devices] {
        dict lappend result [root $parent $key] $key
    }
    return [dict values $result]
}

proc centroid::root {parent key} {
    while {[dict get $parent $key] ne $key} {
        set key [dict get $parent $key]
    }
    return $key
}

# Sum the doubled centres of a device's units
proc centroid::sums {device} {
    set sx 0
    set sy 0
    foreach unit [dict get $device units] {
        lassign $unit id x y
        incr sx $x
        incr sy $y
    }
    return [list [llength [dict get $device units]] $sx $sy]
}

# Judge one group: pass when every two centroids differ by less than the tolerance in each axis
#   returns {VERDICT DX DY}, the largest differences in um
proc centroid::judge {devices group} {
    variable fine
    variable tolerance
    if {[llength $group] < 2} {
        return [list "no proof" 0.0 0.0]
    }
    set steps [expr {round($tolerance / $fine)}]
    set verdict pass
    set worstx 0.0
    set worsty 0.0
    foreach a $group {
        lassign [sums [dict get $devices $a]] na ax ay
        foreach b $group {
            if {$a eq $b} continue
            lassign [sums [dict get $devices $b]] nb bx by

            # Compare exactly: |ax/2na - bx/2nb| >= steps
            set dx [expr {abs($ax * $nb - $bx * $na)}]
            set dy [expr {abs($ay * $nb - $by * $na)}]
            set limit [expr {2 * $na * $nb * $steps}]
            if {$dx >= $limit || $dy >= $limit} {
                set verdict FAIL
            }
            set worstx [expr {max($worstx, $tolerance * $dx / $limit)}]
            set worsty [expr {max($worsty, $tolerance * $dy / $limit)}]
        }
    }
    return [list $verdict $worstx $worsty]
}

# Replace a tile's rectangles by their box when they cover all of it, which keeps the ring grid small
proc centroid::solid {rects} {
    set xs [lsort -integer -unique [concat {*}[lmap rect $rects {list [lindex $rect 0] [lindex $rect 2]}]]]
    set ys [lsort -integer -unique [concat {*}[lmap rect $rects {list [lindex $rect 1] [lindex $rect 3]}]]]
    foreach x1 [lrange $xs 0 end-1] x2 [lrange $xs 1 end] {
        foreach y1 [lrange $ys 0 end-1] y2 [lrange $ys 1 end] {
            set covered 0
            foreach rect $rects {
                lassign $rect rx1 ry1 rx2 ry2
                if {$rx1 <= $x1 && $x2 <= $rx2 && $ry1 <= $y1 && $y2 <= $ry2} {
                    set covered 1
                    break
                }
            }
            if {!$covered} {
                return $rects
            }
        }
    }
    return [list [list [lindex $xs 0] [lindex $ys 0] [lindex $xs end] [lindex $ys end]]]
}

# Split the ring diffusion into pieces and count the holes of each
#   Edges are kept exactly on a grid of the distinct coordinates. Pieces join across a shared
#   edge only, so the space around them joins across a corner as well.
#   returns {{tiles N box {X1 Y1 X2 Y2} holes H hole {X1 Y1 X2 Y2} area A}...}, in fine units
proc centroid::rings {tiles} {
    if {![llength $tiles]} {
        return {}
    }
    set xs {}
    set ys {}
    foreach tile $tiles {
        foreach rect [lindex $tile 2] {
            lassign $rect x1 y1 x2 y2
            lappend xs $x1 $x2
            lappend ys $y1 $y2
        }
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set column [dict create]
    set row [dict create]
    set index 0
    foreach x $xs { dict set column $x $index; incr index }
    set index 0
    foreach y $ys { dict set row $y $index; incr index }

    # Paint the grid
    array set filled {}
    set starts {}
    foreach tile $tiles {
        set first {}
        foreach rect [lindex $tile 2] {
            lassign $rect x1 y1 x2 y2
            set i1 [dict get $column $x1]
            set i2 [dict get $column $x2]
            set j1 [dict get $row $y1]
            set j2 [dict get $row $y2]
            for {set i $i1} {$i < $i2} {incr i} {
                for {set j $j1} {$j < $j2} {incr j} {
                    set filled($i,$j) 1
                }
            }
            lappend first $i1,$j1
        }
        lappend starts $first
    }

    # Label the pieces
    array set piece {}
    set pieces {}
    foreach cell [lsort -dictionary [array names filled]] {
        if {[info exists piece($cell)]} continue
        set number [llength $pieces]
        set piece($cell) $number
        set queue [list $cell]
        for {set head 0} {$head < [llength $queue]} {incr head} {
            set here [lindex $queue $head]
            lassign [split $here ,] i j
            foreach next [list [expr {$i + 1}],$j [expr {$i - 1}],$j $i,[expr {$j + 1}] $i,[expr {$j - 1}]] {
                if {[info exists filled($next)] && ![info exists piece($next)]} {
                    set piece($next) $number
                    lappend queue $next
                }
            }
        }
        lappend pieces $queue
    }

    # Count the tiles of each piece
    set counts [lrepeat [llength $pieces] 0]
    foreach first $starts {
        foreach number [lsort -unique [lmap cell $first {set piece($cell)}]] {
            lset counts $number [expr {[lindex $counts $number] + 1}]
        }
    }

    set result {}
    foreach members $pieces count $counts {
        set is [lmap cell $members {lindex [split $cell ,] 0}]
        set js [lmap cell $members {lindex [split $cell ,] 1}]
        set i1 [tcl::mathfunc::min {*}$is]
        set i2 [tcl::mathfunc::max {*}$is]
        set j1 [tcl::mathfunc::min {*}$js]
        set j2 [tcl::mathfunc::max {*}$js]
        array unset own
        foreach cell $members {
            set own($cell) 1
        }

        # Flood the space from the edge of the piece's box, then gather what is left into holes
        array unset open
        set queue {}
        for {set i $i1} {$i <= $i2} {incr i} {
            for {set j $j1} {$j <= $j2} {incr j} {
                if {($i == $i1 || $i == $i2 || $j == $j1 || $j == $j2) && ![info exists own($i,$j)]} {
                    set open($i,$j) 1
                    lappend queue $i,$j
                }
            }
        }
        for {set head 0} {$head < [llength $queue]} {incr head} {
            lassign [split [lindex $queue $head] ,] i j
            foreach di {-1 0 1} {
                foreach dj {-1 0 1} {
                    set ni [expr {$i + $di}]
                    set nj [expr {$j + $dj}]
                    if {$ni < $i1 || $ni > $i2 || $nj < $j1 || $nj > $j2} continue
                    if {![info exists own($ni,$nj)] && ![info exists open($ni,$nj)]} {
                        set open($ni,$nj) 1
                        lappend queue $ni,$nj
                    }
                }
            }
        }
        set holes 0
        set hole {}
        set area 0
        array unset inside
        for {set i $i1} {$i <= $i2} {incr i} {
            for {set j $j1} {$j <= $j2} {incr j} {
                if {[info exists own($i,$j)] || [info exists open($i,$j)] || [info exists inside($i,$j)]} continue
                incr holes
                set inside($i,$j) 1
                set queue [list $i,$j]
                set hi1 $i
                set hi2 $i
                set hj1 $j
                set hj2 $j
                for {set head 0} {$head < [llength $queue]} {incr head} {
                    lassign [split [lindex $queue $head] ,] hi hj
                    set hi1 [expr {min($hi1, $hi)}]
                    set hi2 [expr {max($hi2, $hi)}]
                    set hj1 [expr {min($hj1, $hj)}]
                    set hj2 [expr {max($hj2, $hj)}]
                    incr area [expr {([lindex $xs [expr {$hi + 1}]] - [lindex $xs $hi]) * ([lindex $ys [expr {$hj + 1}]] - [lindex $ys $hj])}]
                    foreach di {-1 0 1} {
                        foreach dj {-1 0 1} {
                            set next [expr {$hi + $di}],[expr {$hj + $dj}]
                            if {![info exists own($next)] && ![info exists open($next)] && ![info exists inside($next)]} {
                                set inside($next) 1
                                lappend queue $next
                            }
                        }
                    }
                }
                set hole [list [lindex $xs $hi1] [lindex $ys $hj1] [lindex $xs [expr {$hi2 + 1}]] [lindex $ys [expr {$hj2 + 1}]]]
            }
        }
        lappend result [dict create tiles $count \
            box [list [lindex $xs $i1] [lindex $ys $j1] [lindex $xs [expr {$i2 + 1}]] [lindex $ys [expr {$j2 + 1}]]] \
            holes $holes hole $hole area $area]
    }
    return [lsort -command ::centroid::leftmost $result]
}

proc centroid::leftmost {a b} {
    lassign [dict get $a box] ax ay
    lassign [dict get $b box] bx by
    expr {$ax != $bx ? ($ax < $bx ? -1 : 1) : ($ay < $by ? -1 : $ay > $by)}
}

# Check one layout and print its devices, groups and verdict
proc centroid::check {path} {
    variable fine
    variable tolerance
    set cell [file rootname [file tail $path]]
    puts "centroid $cell ($path)"

    # Refuse names that Magic cannot load or that would lead out of the work folder
    if {![regexp {^[A-Za-z0-9_]+$} $cell]} {
        fail "cell name '$cell' holds characters other than letters, digits and _, which the check does not load"
    }
    set hierarchy [hierarchy $path $cell]
    set files [extract $path $cell [dict get $hierarchy order]]
    set cells [subcircuits [dict get $files netlist]]
    set boxes [boxes [dict get $files devices]]
    set defs [dict get $hierarchy defs]
    set placed [flatten $defs $cell [dict get $boxes lambda]]
    lassign [devices [collect $cell $cells $defs [dict get $placed instances] $boxes]] devices dummies
    set rings [rings [dict get $placed tiles]]
    if {![dict size $devices] && ![llength $rings]} {
        fail "$cell has no units (no device with two or more distinct terminal nets) and no guard ring"
    }
    overlaps $devices

    # Print each device's centroid in um
    dict for {key device} $devices {
        lassign [sums $device] count sx sy
        puts [format "  device %-32s %3d units  centroid %9.4f %9.4f um" [dict get $device label] $count \
            [expr {$sx * $fine / (2.0 * $count)}] [expr {$sy * $fine / (2.0 * $count)}]]
    }

    set verdict pass
    foreach group [groups $devices] {
        lassign [judge $devices $group] result dx dy
        set names [join [lmap key $group {dict get $devices $key label}] ", "]
        switch -- $result {
            pass {
                puts [format "  group %s: pass, centroids agree to %.4f um in x and %.4f um in y" $names $dx $dy]
            }
            "no proof" {
                puts "  group $names: no proof, a single device has nothing to match"
                if {$verdict eq "pass"} { set verdict "no proof" }
            }
            default {
                puts [format "  group %s: FAIL centroids differ by %.4f um in x and %.4f um in y (tolerance under %g um)" \
                    $names $dx $dy $tolerance]
                set verdict FAIL
            }
        }
    }

    # Judge every ring: one piece of diffusion around exactly one hole
    set number 0
    foreach ring $rings {
        incr number
        lassign [dict get $ring box] x1 y1 x2 y2
        set tiles [dict get $ring tiles]
        set line [format "  ring %d: %d %s, %.4f x %.4f um at %.4f %.4f" $number $tiles [expr {$tiles == 1 ? "tile" : "tiles"}] \
            [expr {($x2 - $x1) * $fine}] [expr {($y2 - $y1) * $fine}] [expr {$x1 * $fine}] [expr {$y1 * $fine}]]
        switch -- [dict get $ring holes] {
            0 {
                puts "$line, FAIL open, no hole"
                set verdict FAIL
            }
            1 {
                lassign [dict get $ring hole] x1 y1 x2 y2
                puts [format "%s, hole %.4f x %.4f um of %.4f um2, closed" $line [expr {($x2 - $x1) * $fine}] \
                    [expr {($y2 - $y1) * $fine}] [expr {[dict get $ring area] * $fine * $fine}]]
            }
            default {
                puts "$line, FAIL [dict get $ring holes] holes, more than one"
                set verdict FAIL
            }
        }
    }
    set count [llength $rings]
    set ringcount [expr {$count ? ", $count [expr {$count == 1 ? "ring" : "rings"}]" : ""}]
    puts "  $cell: [dict size $devices] devices, $dummies dummies$ringcount, $verdict"
    return $verdict
}

proc centroid::main {arguments} {
    variable leafdirs
    variable workdir
    variable root
    set leafdirs [list [file join $root leaf]]
    set layouts {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -leaf {
                if {![llength $arguments]} { fail "-leaf needs a folder" }
                set arguments [lassign $arguments folder]
                lappend leafdirs $folder
            }
            -work {
                if {![llength $arguments]} { fail "-work needs a folder" }
                set arguments [lassign $arguments workdir]
            }
            default {
                if {[string index $word 0] eq "-"} { fail "unknown option $word" }
                lappend layouts $word
            }
        }
    }
    if {![llength $layouts]} {
        fail "usage: centroid.tcl ?-leaf FOLDER? ?-work FOLDER? LAYOUT.mag ..."
    }

    # Judge every layout, even after one fails
    set bad 0
    foreach path $layouts {
        if {[catch {check $path} verdict options]} {
            if {[dict get $options -errorcode] ne "CENTROID"} {
                set verdict "[dict get $options -errorinfo]"
            }
            puts "  [file rootname [file tail $path]]: FAIL $verdict"
            incr bad
        } elseif {$verdict ne "pass"} {
            incr bad
        }
    }
    puts "centroid: [llength $layouts] layouts, [expr {[llength $layouts] - $bad}] pass, $bad fail or give no proof"
    return [expr {$bad ? 1 : 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {centroid::main $argv} status]} {
        puts "centroid: FAIL $status"
        exit 1
    }
    exit $status
}
