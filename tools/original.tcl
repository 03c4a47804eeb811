#!/usr/bin/env tclsh
# Leaf originality check

# Sort a layer into the groups it draws
proc groups {layer} {
    set result {}
    if {[regexp {diff|mos|^var|fet} $layer]} { lappend result diffusion }
    if {[regexp {poly|mos|^var|fet} $layer]} { lappend result poly }
    if {[regexp {^(metal1|viali|via1|mcon|m1.*)$} $layer]} { lappend result metal1 }
    return $result
}

# Read a .mag and give the area and extent of each group in um
proc fingerprint {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp {^magic\n} $text]} {
        error "$path is not a .mag file"
    }
    set scale 0.01
    if {[regexp {\nmagscale (\d+) (\d+)\n} $text -> numerator denominator]} {
        set scale [expr {0.01 * $numerator / $denominator}]
    }
    set print [dict create]
    foreach section [lrange [split [string map [list "\n<< " \x01] $text] \x01] 1 end] {
        regexp {^\S+} $section layer
        set names [groups $layer]
        if {![llength $names] || $layer in {checkpaint labels properties end}} continue
        set sum 0
        set count 0
        set a1 Inf; set b1 Inf; set a2 -Inf; set b2 -Inf
        foreach line [lrange [split $section \n] 1 end] {
            if {$line eq ""} continue

            # Stop at the subcell uses that follow the last paint
            if {[string match "use *" $line]} break

            # Count a triangle as half of its box
            if {[scan $line "rect %d %d %d %d%s" x1 y1 x2 y2 rest] == 4} {
                set part 1.0
            } elseif {[scan $line "tri %d %d %d %d %s%s" x1 y1 x2 y2 corner rest] == 5 && $corner in {ne nw se sw}} {
                set part 0.5
            } else {
                error "$path: unreadable line '$line' in the $layer section"
            }
            if {$x2 < $x1 || $y2 < $y1} {
                error "$path: inverted box '$line' in the $layer section"
            }
            incr count
            set sum [expr {$sum + $part * ($x2 - $x1) * ($y2 - $y1)}]
            if {$x1 < $a1} { set a1 $x1 }
            if {$y1 < $b1} { set b1 $y1 }
            if {$x2 > $a2} { set a2 $x2 }
            if {$y2 > $b2} { set b2 $y2 }
        }
        if {!$count} continue
        foreach group $names {
            set area [expr {$sum * $scale * $scale}]
            set box [list [expr {$a1 * $scale}] [expr {$b1 * $scale}] [expr {$a2 * $scale}] [expr {$b2 * $scale}]]
            if {[dict exists $print $group]} {
                lassign [dict get $print $group] total u1 v1 u2 v2
                lassign $box x1 y1 x2 y2
                set area [expr {$total + $area}]
                set box [list [expr {min($u1, $x1)}] [expr {min($v1, $y1)}] [expr {max($u2, $x2)}] [expr {max($v2, $y2)}]]
            }
            dict set print $group [list $area {*}$box]
        }
    }
    return $print
}

# Two prints are equal when every group has the same area within 1 % and the same extent within 0.01 um, as drawn or turned by 90 degrees
proc equal {first second} {
    if {[lsort [dict keys $first]] ne [lsort [dict keys $second]] || [dict size $first] == 0} {
        return 0
    }
    foreach turn {0 1} {
        set same 1
        dict for {group value} $first {
            lassign $value area x1 y1 x2 y2
            lassign [dict get $second $group] other u1 v1 u2 v2
            set width [expr {$turn ? $v2 - $v1 : $u2 - $u1}]
            set height [expr {$turn ? $u2 - $u1 : $v2 - $v1}]
            if {abs($area - $other) > 0.01 * max($area, $other)
                    || abs(($x2 - $x1) - $width) > 0.01 || abs(($y2 - $y1) - $height) > 0.01} {
                set same 0
                break
            }
        }
        if {$same} { return 1 }
    }
    return 0
}

# Compare every leaf with every kit cell
proc main {leafdir kitdirs} {
    set leaves [lsort [glob -nocomplain -directory $leafdir *.mag]]
    if {![llength $leaves]} {
        error "no leaf cells in '$leafdir'"
    }
    set kit {}
    foreach folder $kitdirs {
        if {![file isdirectory $folder]} {
            error "kit folder '$folder' does not exist"
        }
        lappend kit {*}[glob -nocomplain -directory $folder *.mag]
    }
    if {![llength $kit]} {
        error "no kit cells in [join $kitdirs {, }]"
    }
    set prints {}
    foreach leaf $leaves {
        lappend prints [fingerprint $leaf]
    }
    set matches {}
    foreach cell $kit {
        set print [fingerprint $cell]
        foreach leaf $leaves leafprint $prints {
            if {[equal $leafprint $print]} {
                lappend matches "[file rootname [file tail $leaf]] equals kit cell [file tail $cell]"
            }
        }
    }
    set report {}
    foreach leaf $leaves {
        set name [file rootname [file tail $leaf]]
        set hits [lsearch -all -inline -glob $matches "$name equals *"]
        lappend report [format "  %-14s %s" $name [expr {[llength $hits] ? "FAIL [join $hits {; }]" : "differs from all [llength $kit] kit cells"}]]
    }
    return [list [llength $matches] $report]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: original.tcl LEAF_FOLDER KIT_FOLDER ..."
        exit 2
    }
    if {[catch {main [lindex $argv 0] [lrange $argv 1 end]} result]} {
        puts "original: $result"
        exit 1
    }
    lassign $result count report
    puts [join $report \n]
    puts "original: [expr {$count ? "$count leaf cells equal kit cells" : "every leaf differs from the kit"}]"
    exit [expr {$count ? 1 : 0}]
}
