#!/usr/bin/env tclsh
# Pass device headroom sweep

set study_dir [file dirname [file normalize [info script]]]
set run_root [file normalize [expr {$argc > 0 ? [lindex $argv 0] : [file join [file dirname [info script]] .. .. build studies passdev_headroom]}]]
set max_jobs 3

set rail 1.55
set gate_limit 1.40
set vout_nominal 1.2
set vout_band 0.012
set drain_current 5e-3
set corners {tt ss ff sf fs}
set temperatures {27 -20}
set finger_width 10

# take 70 and 80 um for the quarter of 300 um, since 75 um is not a whole number of fingers
set widths {600 300 150 80 70}

if {![info exists env(PDK_ROOT)]} {
    puts stderr "PDK_ROOT is not set"
    exit 1
}
set model_lib [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
if {![file readable $model_lib]} {
    puts stderr "model library not found: $model_lib"
    exit 1
}

# list the points
set points {}
foreach width $widths {
    foreach temperature $temperatures {
        foreach corner $corners {
            lappend points [list $width source $temperature $corner]
        }
    }
}
foreach width {600 300} {
    foreach temperature $temperatures {
        foreach corner $corners {
            lappend points [list $width gnd $temperature $corner]
        }
    }
}

# write one run folder for each point
proc point_name {point} {
    lassign $point width well temperature corner
    return "w${width}_well_${well}_t${temperature}_$corner"
}

file mkdir $run_root
foreach point $points {
    lassign $point width well temperature corner
    set folder [file join $run_root [point_name $point]]
    file delete -force $folder
    file mkdir $folder
    file copy [file join $study_dir headroom.spice] $folder

    set out [open [file join $folder point.spice] w]
    puts $out ".lib $model_lib $corner"
    puts $out ".temp $temperature"
    puts $out ".param fingers=[expr {$width / $finger_width}] well_tie=[expr {$well eq "source" ? 1 : 0}]"
    close $out

    set out [open [file join $folder .spiceinit] w]
    puts $out "set num_threads=1"
    close $out
}

# run ngspice, at most max_jobs at once
set queue $points
set running 0
set finished 0
set failures 0
array set vgate {}
array set vout {}

proc start_next {} {
    global queue running run_root
    if {[llength $queue] == 0} {
        return
    }
    set point [lindex $queue 0]
    set queue [lrange $queue 1 end]
    set folder [file join $run_root [point_name $point]]
    set here [pwd]
    cd $folder
    set channel [open "|ngspice -b headroom.spice 2>@1" r]
    cd $here
    fconfigure $channel -blocking 0
    fileevent $channel readable [list collect $channel $point]
    incr running
}

proc collect {channel point} {
    global running finished failures run_root vgate vout drain_current points finger_width
    set folder [file join $run_root [point_name $point]]
    set log [open [file join $folder ngspice.log] a]
    puts -nonewline $log [read $channel]
    close $log
    if {![eof $channel]} {
        return
    }

    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    incr running -1
    incr finished

    # parse the result line and check the finger scaling
    lassign $point width well temperature corner
    set label [format "%3d um, p-well at %-6s %3d degC %s" $width $well $temperature $corner]
    set log [open [file join $folder ngspice.log] r]
    set text [read $log]
    close $log
    set fingers [expr {$width / $finger_width}]
    if {$status != 0 || ![regexp {result vgate (\S+) finger_current (\S+)} $text -> gate finger]
            || ![regexp {result vout_at_rail (\S+)} $text -> rail_vout]
            || ![string is double -strict $gate] || ![string is double -strict $finger]
            || ![string is double -strict $rail_vout]} {
        puts "[format %2d $finished]/[llength $points] $label: FAILED, see $folder/ngspice.log"
        incr failures
    } elseif {abs(-$finger * $fingers - $drain_current) > 1e-3 * $drain_current} {
        puts "[format %2d $finished]/[llength $points] $label: FAILED, $fingers fingers carry [expr {-$finger * $fingers}] A"
        incr failures
    } else {
        set vgate($point) $gate
        set vout($point) $rail_vout
        puts "[format %2d $finished]/[llength $points] $label: gate [format %.3f $gate] V, output [format %.4f $rail_vout] V with the gate at the rail"
    }
    start_next
}

puts "running [llength $points] points in $run_root"
for {set job 0} {$job < $max_jobs} {incr job} {
    start_next
}
while {$running > 0} {
    vwait running
}

if {$failures > 0} {
    puts "$failures of [llength $points] points failed"
    exit 1
}

# print the tables
proc print_table {title values cell_proc} {
    upvar #0 $values value
    global corners temperatures widths
    puts ""
    puts $title
    puts ""
    puts "| width | p-well | temperature | [join $corners { | }] |"
    puts "|---|---|---|[string repeat {---|} [llength $corners]]"
    foreach width $widths {
        foreach well {source gnd} {
            foreach temperature $temperatures {
                set cells {}
                foreach corner $corners {
                    set point [list $width $well $temperature $corner]
                    if {![info exists value($point)]} {
                        break
                    }
                    lappend cells [$cell_proc $value($point)]
                }
                if {[llength $cells] == [llength $corners]} {
                    puts "| $width um | $well | $temperature degC | [join $cells { | }] |"
                }
            }
        }
    }
}

proc gate_cell {gate} {
    return [format "%.3f V" $gate]
}

# mark a gate past the second stage's limit with * and one above VIN with **
proc room_cell {gate} {
    set room [format "%.3f V" [expr {$::rail - $gate}]]
    if {$gate > $::rail} {
        return "$room **"
    } elseif {$gate > $::gate_limit} {
        return "$room *"
    }
    return $room
}

# mark an output more than 1 % below 1.2 V with *
proc vout_cell {output} {
    set cell [format "%.4f V" $output]
    if {$::vout_nominal - $output > $::vout_band} {
        return "$cell *"
    }
    return $cell
}

print_table "Gate voltage for 5 mA, VIN 1.55 V, VOUT 1.2 V" vgate gate_cell
print_table "Room to the 1.55 V rail (* gate above 1.40 V, ** gate above VIN)" vgate room_cell
print_table "Output at 5 mA with the gate at 1.55 V (* more than 12 mV below 1.2 V)" vout vout_cell
