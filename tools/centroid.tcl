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

# Read the uses of a .mag: {scale UM-PER-UNIT uses {ID {cell CELL transform {A B C D E F}}}}
proc centroid::placements {path} {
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
    set id ""
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^use (\S+) +(\S+)( +\S+)?$} $line -> cell id]} {
            if {[dict exists $uses $id]} {
                fail "$path:$number: use $id appears twice"
            }
            dict set uses $id [dict create cell $cell]
            continue
        }
        if {$id eq ""} continue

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
    }
    dict for {id use} $uses {
        if {![dict exists $use transform]} {
            fail "$path: use $id has no transform line"
        }
    }
    return [dict create numerator $numerator denominator $denominator uses $uses]
}

# Extract a layout with Magic: returns {netlist PATH devices PATH}
proc centroid::extract {path cell} {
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
    puts $channel [list load [file rootname [file normalize $path]]]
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
            if {[llength $nodes] < 3} {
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

    # Treat a resistor's third terminal as its body
    set joining $nets
    if {[regexp {res} $model] && [llength $nets] == 3} {
        set joining [lrange $nets 0 1]
    }
    if {[llength [lsort -unique $joining]] < 2} {
        return {}
    }
    set terminals [expr {[regexp {res} $model] ? [lsort $joining] : $joining}]
    return [dict create key [list $model $sizes {*}$terminals] label "[join $nets /] [join $sizes]" nets $joining]
}

# Place a leaf's device box through a use's transform, in fine units
#   returns {X2 Y2 X1 Y1 X2 Y2}: the doubled centre, then the placed box
proc centroid::place {placement boxes id} {
    variable fine
    set use [dict get $placement uses $id]
    set unit [expr {[dict get $boxes lambda] * [dict get $placement numerator] / double([dict get $placement denominator])}]
    lassign [dict get $use transform] a b c d e f
    set c [fine [expr {$c * $unit}] "the offset of use $id"]
    set f [fine [expr {$f * $unit}] "the offset of use $id"]

    set cell [dict get $use cell]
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
    lassign [lmap value $box {fine $value "the device box of $cell"}] x1 y1 x2 y2

    # Carry both corners through the transform
    set px1 [expr {$a * $x1 + $b * $y1 + $c}]
    set py1 [expr {$d * $x1 + $e * $y1 + $f}]
    set px2 [expr {$a * $x2 + $b * $y2 + $c}]
    set py2 [expr {$d * $x2 + $e * $y2 + $f}]
    return [list [expr {$px1 + $px2}] [expr {$py1 + $py2}] \
        [expr {min($px1, $px2)}] [expr {min($py1, $py2)}] [expr {max($px1, $px2)}] [expr {max($py1, $py2)}]]
}

# Gather every unit of a cell into devices: returns {DEVICES DUMMIES}
proc centroid::units {cell placement boxes cells} {
    if {![dict exists $cells $cell]} {
        fail "the extracted netlist has no subcircuit $cell"
    }
    set uses [dict get $placement uses]
    set devices [dict create]
    set dummies 0
    set claimed [dict create]
    set counts [dict create]
    foreach element [dict get $cells $cell elements] {
        lassign $element name nets model sizes

        # Refuse a device drawn outside any unit, because its place is not known
        if {![dict exists $cells $model]} {
            if {[device $model $nets $sizes] ne {}} {
                fail "device $name ($model on [join $nets]) is drawn in $cell itself, outside any unit, so its place is not known"
            }
            incr dummies
            continue
        }

        # Tie each instance to exactly one use of the same cell
        set id [string range $name 1 end]
        if {![dict exists $uses $id] || [dict get $uses $id cell] ne $model} {
            fail "instance $name of $model in the extraction matches no use of $model in the layout"
        }
        if {[dict exists $claimed $id]} {
            fail "instances [dict get $claimed $id] and $name of the extraction both match use $id"
        }
        dict set claimed $id $name
        dict incr counts $model

        set child [dict get $cells $model]
        set ports [dict get $child ports]
        if {[llength $ports] != [llength $nets]} {
            fail "instance $id of $model has [llength $nets] nets for [llength $ports] ports"
        }
        set map [dict create]
        foreach port $ports net $nets {
            dict set map $port $net
        }
        foreach inner [dict get $child elements] {
            lassign $inner innername innernets innermodel innersizes
            if {[dict exists $cells $innermodel]} {
                fail "instance $id holds subcell $innername, and units nested below the first level are not read"
            }

            # Nets inside the unit keep its instance name
            set top [lmap net $innernets {expr {[dict exists $map $net] ? [dict get $map $net] : "$id/$net"}}]
            set unit [device $innermodel $top $innersizes]
            if {$unit eq {}} {
                incr dummies
                continue
            }
            set key [dict get $unit key]
            if {![dict exists $devices $key]} {
                dict set devices $key [dict create label [dict get $unit label] nets [dict get $unit nets] units {}]
            }
            set spot [place $placement $boxes $id]
            dict with devices $key {
                lappend units [list $id {*}$spot]
            }
        }
    }

    # Every use of an extracted cell must have come out as one instance
    dict for {id use} $uses {
        set model [dict get $use cell]
        if {[dict exists $cells $model] && ![dict exists $claimed $id]} {
            fail "use $id of $model has no instance in the extraction"
        }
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
    set placement [placements $path]
    set files [extract $path $cell]
    set cells [subcircuits [dict get $files netlist]]
    set boxes [boxes [dict get $files devices]]
    lassign [units $cell $placement $boxes $cells] devices dummies
    if {![dict size $devices]} {
        fail "$cell has no units (no device with two or more distinct terminal nets)"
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
    puts "  $cell: [dict size $devices] devices, $dummies dummies, $verdict"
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
