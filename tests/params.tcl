# Parameter tests, run inside Magic

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path $root
package require buttile
source [file join $root tests check.tcl]

# Gather leaf cells and damaged ones in one folder
set work [file join $root build tests params]
file delete -force $work
file mkdir [file join $work leaf] [file join $work out]
foreach file [concat [glob [file join $root leaf *.mag]] [glob [file join $root tests cases leaves *.mag]]] {
    file copy $file [file join $work leaf]
}
set buttile::leafdir [file join $work leaf]

# Count units by drain net in an emitted netlist
proc drains {path} {
    set counts [dict create]
    set channel [open $path]
    foreach line [split [read $channel] \n] {
        if {[regexp {^xu_\S+ (\S+) } $line -> drain]} {
            dict incr counts $drain
        }
    }
    close $channel
    return $counts
}

# Read the listed misses
set misses [listed_misses buttile:test:]

# Run every case
set channel [open [file join $root tests cases params.txt]]
set lines [split [read $channel] \n]
close $channel
set total 0
set failed {}
set missed {}
foreach line $lines {
    if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} continue
    if {[catch {llength $line}] || [llength $line] < 4} {
        puts "params: unreadable case line: $line"
        exit 2
    }
    set arguments [lassign $line id expect detail command]
    set arguments [string map [list @out [file join $work out]] $arguments]
    incr total
    set code [catch {buttile::$command {*}$arguments} result]
    set verdict ""
    switch -- $expect {
        build {
            if {$code} {
                set verdict "expected a build, got: $result"
            } else {
                foreach key {layout netlist} {
                    if {![file size [dict get $result $key]]} { set verdict "empty $key" }
                }
                set counts [drains [dict get $result netlist]]
                set want [dict create {*}[string map {= { }} $detail]]
                if {$verdict eq "" && [lsort -stride 2 $counts] ne [lsort -stride 2 $want]} {
                    set verdict "units by drain [list $counts], expected [list $want]"
                }
            }
        }
        error {
            if {!$code} {
                set verdict "expected an error with '$detail', but it built"
            } elseif {[string first $detail $result] < 0} {
                set verdict "expected '$detail' in: $result"
            } elseif {[lindex $::errorCode 0] ne "BUTTILE"} {
                set verdict "not a parameter error: $result"
            }
        }
        default {
            puts "params: case $id has unknown expectation '$expect'"
            exit 2
        }
    }
    if {$verdict eq ""} {
        puts [format "  %-28s ok" $id]
    } elseif {$id in $misses} {
        puts [format "  %-28s MISS (listed) %s" $id $verdict]
        lappend missed $id
    } else {
        puts [format "  %-28s FAIL %s" $id $verdict]
        lappend failed $id
    }
}
puts "params: $total cases, [llength $failed] failed, [llength $missed] listed misses"
exit [expr {[llength $failed] ? 1 : 0}]
