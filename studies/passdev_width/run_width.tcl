#!/usr/bin/env tclsh
# Pass device width comparison

set study_dir [file dirname [file normalize [info script]]]
set repository [file normalize [file join $study_dir .. ..]]
set scratch [file normalize [expr {$argc > 0 ? [lindex $argv 0] : "/tmp/passdev_width"}]]
set cores [expr {$argc > 1 ? [lindex $argv 1] : "0-2"}]

set widths {300 400 600}
set finger_width 10
set corners {tt ss ff sf fs fs_res_low sf_res_high}
set gate_limit 1.40
set margin_limit 45.0

# design values from the Regulator guide, sections Loop and Error amplifier
set output_capacitance 101.8e-12
set miller_capacitance 3.64e-12

# isolation ring per side, from the p-tap to the n-well (diff/tap.11) and
# across the n-well ring that overlaps the deep n-well's edge (nwell.5a)
set ring_margin [expr {0.13 + 1.03 + 0.4}]

set pass_line "xpass vin gate vout pwell sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 m=60"

set figures(dropout) {trim_code vout_18_v vout_155_v gate_155_v vout_shift_pct amp_saturation_mv}
set figures(loop) {loop_gain_dc_db phase_margin_deg crossover_hz bleeder_phase_margin_deg}
set figures(gate_cap) {trim_code cgg_noload_pf overlap_noload_pf gm_noload_ms pass_noload_ua gate_noload_v vout_noload_v
    cgg_load_pf overlap_load_pf gm_load_ms pass_load_ua gate_load_v vout_load_v}
set configs(dropout) signoff/supply.toml
set configs(loop) signoff/supply.toml
set configs(gate_cap) studies/passdev_width/gate_cap.toml

proc point_label {bench corner at} {
    return [join [concat $bench $corner [string map {= _} $at]] _]
}

proc figure {width label name} {
    global values
    return [dict get $values($width,$label) $name]
}

# signoff sim exits 1 when a row is missed, and the figure is still printed
# and reported. Any other exit that is not clean fails the point.
proc run_problem {code output runs spec} {
    if {$code != 0 && !($code == 1 && [string match "*missed on the schematic*" $output])} {
        return "signoff sim exited $code"
    } elseif {[string match "*not measured*" $output] || [string match "*gave no value*" $output]} {
        return "a row was not measured"
    } elseif {[llength $runs] != 1} {
        return "[llength $runs] run folders under $spec"
    }
    return {}
}

# read every figure of a run's log, and return the problem and the figures
proc read_run {bench width run} {
    global figures pass_line finger_width
    set problem {}
    set result {}
    set channel [open [file join $run run.log]]
    set text [read $channel]
    close $channel
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        dict set result $name $value
    }
    foreach name $figures($bench) {
        if {![dict exists $result $name] || ![regexp {^[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?$} [dict get $result $name]]} {
            set problem "no figure $name in $run/run.log"
            break
        }
    }
    if {$problem eq {} && $bench eq "loop"} {
        foreach {kind tag} {{} loaded { bleeder} bleeder} {
            if {[regexp "least${kind} margin at (\[0-9.eE+-\]+) Hz of (\\d+) crossings" $text -> frequency crossings]
                    && [string is double -strict $frequency] && $frequency > 0} {
                dict set result ${tag}_worst_hz $frequency
                dict set result ${tag}_crossings $crossings
            } else {
                set problem "no$kind crossing count in $run/run.log"
            }
        }
    }
    if {$problem eq {} && $bench eq "dropout"} {
        if {[regexp {least amplifier margin in (\S+)} $text -> device]} {
            dict set result amp_device $device
        } else {
            set problem "no amplifier device named in $run/run.log"
        }
    }

    # check that the run simulated this width
    if {$problem eq {}} {
        set channel [open [file join $run cells.spice]]
        set cells [read $channel]
        close $channel
        set expected [string map [list m=60 m=[expr {$width / $finger_width}]] $pass_line]
        if {![regexp -line "^[string map {. \\.} $expected]\\s*$" $cells]} {
            set problem "cells.spice of the run lacks \"$expected\""
        }
    }
    return [list $problem $result]
}

# mark a gate above the limit
proc gate_cell {gate} {
    global gate_limit
    return [format "%.3f V%s" $gate [expr {$gate > $gate_limit ? " *" : ""}]]
}

# mark a phase margin under the limit
proc margin_cell {margin} {
    global margin_limit
    return [format "%.2f deg%s" $margin [expr {$margin < $margin_limit ? " *" : ""}]]
}

# find the highest gate and the least amplifier margin over the corners
proc dropout_worst {width temperature} {
    global corners
    set worst {}
    set least {}
    foreach corner $corners {
        set label [point_label dropout $corner [list temp=$temperature wellsel=1]]
        set gate [figure $width $label gate_155_v]
        set margin [figure $width $label amp_saturation_mv]
        if {$worst eq {} || $gate > [lindex $worst 0]} {
            set worst [list $gate $corner]
        }
        if {$least eq {} || $margin < [lindex $least 0]} {
            set least [list $margin $corner [figure $width $label amp_device]]
        }
    }
    return [list $worst $least]
}

# find the lowest and highest of a dropout figure at both temperatures
proc dropout_range {width name} {
    global corners
    set seen {}
    foreach temperature {27 -20} {
        foreach corner $corners {
            lappend seen [figure $width [point_label dropout $corner [list temp=$temperature wellsel=1]] $name]
        }
    }
    set seen [lsort -real $seen]
    return [list [lindex $seen 0] [lindex $seen end]]
}

# find the least of a loop figure over the corners and supplies
proc loop_least {width name} {
    global corners
    set least {}
    foreach corner $corners {
        foreach supply {1.55 1.95} {
            set value [figure $width [point_label loop $corner [list vdd=$supply iload=50e-6]] $name]
            if {$least eq {} || $value < [lindex $least 0]} {
                set least [list $value $corner $supply]
            }
        }
    }
    return $least
}

# find the lowest and highest of a loop figure
proc loop_range {width name} {
    global corners
    set seen {}
    foreach corner $corners {
        foreach supply {1.55 1.95} {
            lappend seen [figure $width [point_label loop $corner [list vdd=$supply iload=50e-6]] $name]
        }
    }
    set seen [lsort -real $seen]
    return [list [lindex $seen 0] [lindex $seen end]]
}

# tell whether both loops of a point crossed 0 dB once
proc crossed_once {width label} {
    return [expr {[figure $width $label bleeder_crossings] == 1 && [figure $width $label loaded_crossings] == 1}]
}

# pick the row split with the smallest isolated box
proc best_outline {fingers magic_output} {
    global ring_margin
    set best {}
    foreach {-> rows across up} [regexp -all -inline -line "^outline $fingers (\\d+) (\\S+) (\\S+)\$" $magic_output] {
        set area [expr {($across + 2 * $ring_margin) * ($up + 2 * $ring_margin)}]
        if {$best eq {} || $area < [lindex $best 0]} {
            set best [list $area $rows $across $up]
        }
    }
    return $best
}

# stop here when another script sources this one for its procs
if {!([info exists argv0] && [file normalize $argv0] eq [file normalize [info script]])} {
    return
}

set started [clock seconds]
set commit [exec git -C $repository rev-parse HEAD]
puts "copies of $commit in $scratch, on cores $cores"

# make one copy of the repository for each width
file mkdir $scratch
foreach width $widths {
    set fingers [expr {$width / $finger_width}]
    set copy [file join $scratch w$width]
    file delete -force $copy
    file mkdir $copy
    exec git -C $repository archive HEAD | tar -x -C $copy
    file mkdir [file join $copy studies passdev_width]
    foreach name {gate_cap.sp gate_cap.toml} {
        file copy -force [file join $study_dir $name] [file join $copy studies passdev_width $name]
    }

    set netlist [file join $copy netlist passdev.spice]
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    if {[regexp -all -line "^[string map {. \\.} $pass_line]\$" $text] != 1} {
        puts stderr "$netlist does not hold the line \"$pass_line\" exactly once"
        exit 1
    }
    set channel [open $netlist w]
    puts -nonewline $channel [string map [list $pass_line [string map [list m=60 m=$fingers] $pass_line]] $text]
    close $channel
    puts "w$width: $fingers fingers in $netlist"
}

# list the points of each width
set jobs 0
foreach width $widths {
    set queue($width) {}
    foreach corner $corners {
        foreach temperature {27 -20} {
            lappend queue($width) [list dropout $corner [list temp=$temperature wellsel=1]]
        }
    }
    foreach corner $corners {
        foreach supply {1.55 1.95} {
            lappend queue($width) [list loop $corner [list vdd=$supply iload=50e-6]]
        }
    }
    lappend queue($width) [list gate_cap tt {}]
    incr jobs [llength $queue($width)]
}

# Run the widths side by side, one point at a time each. Two points of one
# width never run together, because signoff sim empties and rewrites the
# bench's spec folder in its copy on every call.
set running 0
set finished 0
set failures 0
set fallbacks 0

# stop on any error inside a run's handler, so that no point goes uncounted
proc bgerror {message} {
    puts "driver error: $message"
    exit 1
}

proc start_next {width} {
    global queue scratch cores configs running
    if {[llength $queue($width)] == 0} {
        return
    }
    set queue($width) [lassign $queue($width) point]
    lassign $point bench corner at
    set command [list taskset -c $cores signoff sim $configs($bench) $bench --schematic --corner $corner --samples 0]
    foreach setting $at {
        lappend command --at $setting
    }

    # Clear the last point's spec folder, so that a run that writes none is
    # never read from it.
    set stem [file rootname [file tail $configs($bench)]]
    file delete -force [file join $scratch w$width build signoff $stem.sim.$bench spec]

    set here [pwd]
    cd [file join $scratch w$width]
    set channel [open "|$command 2>@1" r]
    cd $here
    fconfigure $channel -blocking 0
    fileevent $channel readable [list collect $channel $width $point {}]
    incr running
}

proc collect {channel width point output} {
    global running finished failures fallbacks jobs scratch configs values
    append output [read $channel]
    if {![eof $channel]} {
        fileevent $channel readable [list collect $channel $width $point $output]
        return
    }
    fconfigure $channel -blocking 1
    set code 0
    if {[catch {close $channel} message options]} {
        set error_code [dict get $options -errorcode]
        set code [expr {[lindex $error_code 0] eq "CHILDSTATUS" ? [lindex $error_code 2] : -1}]
    }
    incr running -1
    incr finished

    lassign $point bench corner at
    set label [point_label $bench $corner $at]
    set copy [file join $scratch w$width]
    set title "[format %2d $finished]/$jobs w$width $bench $corner [join $at { }]"

    # keep the spec folder of the run beside the copy's results
    set stem [file rootname [file tail $configs($bench)]]
    set spec [file join $copy build signoff $stem.sim.$bench spec]
    set kept [file join $copy results $label]
    file delete -force $kept
    file mkdir [file dirname $kept]
    set runs {}
    if {[file isdirectory $spec]} {
        file copy $spec $kept
        set runs [glob -nocomplain -type d -directory [file join $kept $bench] *]
    } else {
        file mkdir $kept
    }
    set log [open [file join $kept signoff.log] w]
    puts -nonewline $log $output
    close $log

    # judge the exit and read the run's log
    set problem [run_problem $code $output $runs $spec]
    set result {}
    if {$problem eq {}} {
        lassign [read_run $bench $width [lindex $runs 0]] problem result
    }

    if {$problem ne {}} {
        puts "$title: FAILED, $problem, see $kept"
        incr failures
    } else {
        if {[string match "*transient fallback*" $output]} {
            incr fallbacks
        }
        set values($width,$label) $result
        switch $bench {
            dropout {
                set summary [format "gate %.4f V, amplifier margin %.1f mV, VOUT %.4f V at 1.55 V, code %d" \
                    [dict get $result gate_155_v] [dict get $result amp_saturation_mv] \
                    [dict get $result vout_155_v] [dict get $result trim_code]]
            }
            loop {
                set summary [format "margin %.2f deg at 50 uA, %.2f deg with the bleeder alone, crossover %.1f kHz" \
                    [dict get $result phase_margin_deg] [dict get $result bleeder_phase_margin_deg] \
                    [expr {[dict get $result crossover_hz] / 1e3}]]
            }
            gate_cap {
                set summary [format "cgg %.4f pF with the bleeder alone, %.4f pF at 5 mA" \
                    [dict get $result cgg_noload_pf] [dict get $result cgg_load_pf]]
            }
        }
        puts "$title: $summary"
    }
    start_next $width
}

puts "running $jobs points"
foreach width $widths {
    start_next $width
}
while {$running > 0} {
    vwait running
}
if {$failures > 0} {
    puts "$failures of $jobs points failed"
    exit 1
}
if {$finished != $jobs || [array size values] != $jobs} {
    puts "only [array size values] of $jobs points gave their figures"
    exit 1
}
puts "all $jobs points ran, $fallbacks of them with a point from the transient fallback"

# draw the device outlines with the kit's generator
set fingers_list {}
foreach width $widths {
    lappend fingers_list [expr {$width / $finger_width}]
}
set env(PASSDEV_FINGERS) $fingers_list
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set here [pwd]
cd $scratch
if {[catch {exec taskset -c $cores timeout 300 magic -dnull -noconsole -rcfile $magicrc \
        [file join $study_dir pass_area.tcl] 2>@1} magic_output]} {
    puts "magic failed: $magic_output"
    exit 1
}
cd $here
foreach width $widths {
    set fingers [expr {$width / $finger_width}]
    set best [best_outline $fingers $magic_output]
    if {$best eq {}} {
        puts "magic printed no outline for $fingers fingers"
        exit 1
    }
    set outline($width) $best
}

# print the tables
# name the columns of the two loop tables
proc loop_names {} {
    global widths
    set names {}
    foreach kind {{50 uA} bleeder} {
        foreach width $widths {
            lappend names "$kind $width um"
        }
    }
    return $names
}

proc header {first names} {
    puts "| $first | [join $names { | }] |"
    puts "|---|[string repeat {---|} [llength $names]]"
}

set columns {}
foreach width $widths {
    lappend columns "$width um"
}

puts ""
puts "Gate voltage at VIN 1.55 V and 5 mA (gate_155_v, * above $gate_limit V) and least amplifier margin (amp_saturation_mv)"
puts ""
set names {}
foreach width $widths {
    lappend names "gate $width um"
}
foreach width $widths {
    lappend names "margin $width um"
}
header point $names
foreach temperature {27 -20} {
    foreach corner $corners {
        set label [point_label dropout $corner [list temp=$temperature wellsel=1]]
        set cells {}
        foreach width $widths {
            lappend cells [gate_cell [figure $width $label gate_155_v]]
        }
        foreach width $widths {
            lappend cells [format "%.1f mV" [figure $width $label amp_saturation_mv]]
        }
        puts "| $corner, $temperature degC | [join $cells { | }] |"
    }
}

puts ""
puts "Worst of the seven corners at VIN 1.55 V and 5 mA"
puts ""
header figure $columns
foreach temperature {27 -20} {
    set gates {}
    set rooms {}
    set margins {}
    foreach width $widths {
        lassign [dropout_worst $width $temperature] worst least
        lappend gates [format "%.3f V (%s)" {*}$worst]
        lappend rooms [format "%.0f mV" [expr {1000 * ($gate_limit - [lindex $worst 0])}]]
        lappend margins [format "%.1f mV (%s, %s)" {*}$least]
    }
    puts "| highest gate, $temperature degC | [join $gates { | }] |"
    puts "| room to $gate_limit V, $temperature degC | [join $rooms { | }] |"
    puts "| least amplifier margin, $temperature degC | [join $margins { | }] |"
}
foreach {name title format} {
    trim_code "trim code" "%d to %d"
    vout_155_v "VOUT at VIN 1.55 V" "%.4f to %.4f V"
    vout_shift_pct "VOUT shift from 1.8 to 1.55 V" "%.4f to %.4f %%"
} {
    set cells {}
    foreach width $widths {
        lappend cells [format $format {*}[dropout_range $width $name]]
    }
    puts "| $title | [join $cells { | }] |"
}

puts ""
puts "Phase margin at 50 uA (phase_margin_deg) and with the bleeder alone (bleeder_phase_margin_deg), 27 degC, * under $margin_limit deg"
puts ""
header point [loop_names]
foreach corner $corners {
    foreach supply {1.55 1.95} {
        set label [point_label loop $corner [list vdd=$supply iload=50e-6]]
        set cells {}
        foreach name {phase_margin_deg bleeder_phase_margin_deg} {
            foreach width $widths {
                lappend cells [margin_cell [figure $width $label $name]]
            }
        }
        puts "| $corner, $supply V | [join $cells { | }] |"
    }
}

puts ""
puts "Crossover at 50 uA (crossover_hz) and with the bleeder alone (frequency of the least margin), 27 degC"
puts ""
header point [loop_names]
set multiple 0
foreach corner $corners {
    foreach supply {1.55 1.95} {
        set label [point_label loop $corner [list vdd=$supply iload=50e-6]]
        set cells {}
        foreach width $widths {
            lappend cells [format "%.1f kHz" [expr {[figure $width $label crossover_hz] / 1e3}]]
        }
        foreach width $widths {
            lappend cells [format "%.1f kHz" [expr {[figure $width $label bleeder_worst_hz] / 1e3}]]
            if {![crossed_once $width $label]} {
                incr multiple
            }
        }
        puts "| $corner, $supply V | [join $cells { | }] |"
    }
}
puts ""
puts "$multiple points crossed 0 dB more than once"

puts ""
puts "Least of the 14 loop points"
puts ""
header figure $columns
foreach {name title} {
    phase_margin_deg "phase margin at 50 uA"
    bleeder_phase_margin_deg "phase margin, bleeder alone"
} {
    set cells {}
    foreach width $widths {
        lappend cells [format "%.2f deg (%s, %s V)" {*}[loop_least $width $name]]
    }
    puts "| $title | [join $cells { | }] |"
}
foreach {name title} {
    crossover_hz "crossover at 50 uA"
    bleeder_worst_hz "crossover, bleeder alone"
} {
    set cells {}
    foreach width $widths {
        lassign [loop_range $width $name] lowest highest
        lappend cells [format "%.1f to %.1f kHz" [expr {$lowest / 1e3}] [expr {$highest / 1e3}]]
    }
    puts "| $title | [join $cells { | }] |"
}

puts ""
puts "Pass device at tt, 27 degC, VIN 1.8 V (gate_cap bench)"
puts ""
header figure $columns
set label [point_label gate_cap tt {}]
foreach {tag title} {noload "bleeder alone" load "5 mA"} {
    set cells_current {}
    set cells_gate {}
    set cells_cgg {}
    set cells_total {}
    set cells_share {}
    set cells_gm {}
    set cells_pole {}
    foreach width $widths {
        set cgg [figure $width $label cgg_${tag}_pf]
        set total [expr {$cgg + [figure $width $label overlap_${tag}_pf]}]
        set gm [figure $width $label gm_${tag}_ms]
        lappend cells_current [format "%.2f uA" [figure $width $label pass_${tag}_ua]]
        lappend cells_gate [format "%.4f V" [figure $width $label gate_${tag}_v]]
        lappend cells_cgg [format "%.4f pF" $cgg]
        lappend cells_total [format "%.4f pF" $total]
        lappend cells_share [format "%.1f %%" [expr {100 * $total * 1e-12 / $miller_capacitance}]]
        lappend cells_gm [format "%.4f mS" $gm]
        lappend cells_pole [format "%.3f MHz" [expr {$gm * 1e-3 / (2 * acos(-1) * $output_capacitance) / 1e6}]]
    }
    puts "| pass current, $title | [join $cells_current { | }] |"
    puts "| gate, $title | [join $cells_gate { | }] |"
    puts "| cgg, $title | [join $cells_cgg { | }] |"
    puts "| cgg with cgso and cgdo, $title | [join $cells_total { | }] |"
    puts "| share of the 3.64 pF Miller capacitor, $title | [join $cells_share { | }] |"
    puts "| gm, $title | [join $cells_gm { | }] |"
    puts "| output pole, gm over 2 pi 101.8 pF, $title | [join $cells_pole { | }] |"
}

puts ""
puts "Outline of the pass device (kit generator with its p-tap ring, plus [format %.2f $ring_margin] um a side for the n-well ring on the deep n-well)"
puts ""
header figure $columns
set cells_rows {}
set cells_outline {}
set cells_box {}
set cells_area {}
set cells_ratio {}
set reference [lindex $outline(600) 0]
foreach width $widths {
    lassign $outline($width) area rows across up
    lappend cells_rows "$rows x [expr {$width / $finger_width / $rows}]"
    lappend cells_outline [format "%.2f x %.2f um" $across $up]
    lappend cells_box [format "%.2f x %.2f um" [expr {$across + 2 * $ring_margin}] [expr {$up + 2 * $ring_margin}]]
    lappend cells_area [format "%.0f um2" $area]
    lappend cells_ratio [format "%.2f" [expr {$area / $reference}]]
}
puts "| rows x fingers | [join $cells_rows { | }] |"
puts "| generator outline | [join $cells_outline { | }] |"
puts "| isolated box | [join $cells_box { | }] |"
puts "| area | [join $cells_area { | }] |"
puts "| area against 600 um | [join $cells_ratio { | }] |"

set elapsed [expr {[clock seconds] - $started}]
puts ""
puts [format "done in %d min %02d s" [expr {$elapsed / 60}] [expr {$elapsed % 60}]]
