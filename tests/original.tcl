# Tests of the leaf originality check

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tools original.tcl]
set work [file join $root build tests original]
file delete -force $work
file mkdir $work

source [file join $root tests check.tcl]

# Write a copy of a leaf with every rect passed through a command
proc variant {name source command {extra {}}} {
    global work root
    set folder [file join $work $name]
    file mkdir $folder
    set channel [open [file join $root leaf $source.mag]]
    set lines [split [read $channel] \n]
    close $channel
    set out {}
    foreach line $lines {
        if {[scan $line "rect %d %d %d %d" x1 y1 x2 y2] == 4} {
            set line "rect [{*}$command $x1 $y1 $x2 $y2]"
        }
        if {$line eq "<< end >>" && $extra ne ""} {
            lappend out {*}$extra
        }
        lappend out $line
    }
    set channel [open [file join $folder $source.mag] w]
    puts -nonewline $channel [join $out \n]
    close $channel
    return $folder
}
proc same {x1 y1 x2 y2} { list $x1 $y1 $x2 $y2 }
proc moved {x1 y1 x2 y2} { list [expr {$x1 + 1000}] [expr {$y1 + 500}] [expr {$x2 + 1000}] [expr {$y2 + 500}] }
proc turned {x1 y1 x2 y2} { list $y1 $x1 $y2 $x2 }

# Return the verdict of main, or the error it raised
proc verdict {leafdir kitdirs} {
    if {[catch {main $leafdir $kitdirs} result]} {
        return "error: $result"
    }
    return [expr {[lindex $result 0] ? "match" : "differs"}]
}

set leaves [variant leaves nfet_unit same]
set unit [fingerprint [file join $leaves nfet_unit.mag]]
lassign [dict get $unit metal1] m1area

# Hand figures of ptap_unit, from its drawn metal1 strap and tap diffusion
puts "test hand figures of ptap_unit"
set tap [fingerprint [file join $root leaf ptap_unit.mag]]
lassign [dict get $tap metal1] area x1 y1 x2 y2
check "metal1 area 0.23 x 2.44 = 0.5612 um2 (got $area)" {abs($area - 0.5612) < 1e-6}
check "metal1 extent 0.23 x 2.44 um" {abs(($x2 - $x1) - 0.23) < 1e-6 && abs(($y2 - $y1) - 2.44) < 1e-6}
lassign [dict get $tap diffusion] area
check "tap diffusion 0.41 x 2.00 = 0.82 um2 (got $area)" {abs($area - 0.82) < 1e-6}
check "no poly in a tap" {![dict exists $tap poly]}

puts "test copies of a leaf are found"
check "an exact copy matches" {[verdict $leaves [list [variant copy nfet_unit same]]] eq "match"}
check "a moved copy matches" {[verdict $leaves [list [variant moved nfet_unit moved]]] eq "match"}
check "a turned copy matches" {[verdict $leaves [list [variant turned nfet_unit turned]]] eq "match"}

puts "test the area tolerance of 1 %"
foreach {name share expect} {inside 0.005 match past 0.015 differs} {
    set side [expr {int(sqrt($share * $m1area) / 0.005)}]
    set folder [variant area_$name nfet_unit same [list "<< metal1 >>" "rect 150 20 [expr {150 + $side}] [expr {20 + $side}]"]]
    check "metal1 grown by [format %.1f [expr {100 * $side * $side * 0.005 * 0.005 / $m1area}]] % gives $expect" {[verdict $leaves [list $folder]] eq $expect}
    set grown [fingerprint [file join $folder nfet_unit.mag]]
    check "the $name case gives the same answer in both orders" {[equal $unit $grown] == [equal $grown $unit]}
}

puts "test the extent tolerance of 0.01 um"
proc shifted {x1 y1 x2 y2} {
    if {$x1 >= 348 && $x2 <= 394} {
        return [list [expr {$x1 + $::step}] $y1 [expr {$x2 + $::step}] $y2]
    }
    list $x1 $y1 $x2 $y2
}
foreach {name step expect} {inside 1 match past 3 differs} {
    set folder [variant extent_$name nfet_unit shifted]
    check "the drain strap moved [format %.3f [expr {$step * 0.005}]] um gives $expect" {[verdict $leaves [list $folder]] eq $expect}
}

puts "test bad inputs fail"
set empty [file join $work empty]
file mkdir $empty
set garbled [file join $work garbled]
file mkdir $garbled
file copy [file join $root tests cases original garbled.mag] $garbled
set notmag [file join $work notmag]
file mkdir $notmag
file copy [file join $root tests cases original notmag.mag] $notmag
check "an empty kit folder fails" {[string match "error: no kit cells*" [verdict $leaves [list $empty]]]}
check "a missing kit folder fails" {[string match "error: kit folder*does not exist" [verdict $leaves [list [file join $work nowhere]]]]}
check "a missing leaf folder fails" {[string match "error: no leaf cells*" [verdict [file join $work nowhere] [list $leaves]]]}
check "a garbled rect fails" {[string match "error: *unreadable line*" [verdict $leaves [list $garbled]]]}
check "a file that is not a .mag fails" {[string match "error: *is not a .mag file" [verdict $leaves [list $notmag]]]}
set status [catch {exec tclsh [file join $root tools original.tcl] $leaves 2>@1} message]
check "the command without a kit folder fails" {$status != 0}

puts "original tests: $failures failed"
exit [expr {$failures ? 1 : 0}]
