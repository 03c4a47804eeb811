# Loop and slew bench tests on stand-in cells

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests check.tcl]
set cases [file join $root tests cases loop]
set work [file join $root build tests loop_benches]
file delete -force $work
file mkdir $work
set pi [expr {acos(-1)}]

if {[auto_execok ngspice] eq ""} {
    puts "loop benches: FAIL ngspice is not on PATH"
    exit 1
}

signoff_spiceinit $work

# Run a deck on one stand-in: returns every printed figure as a dict
# A load goes in as a .param after the deck's own, where signoff puts a row's.
# A stand-in of another folder goes in as its path.
proc figures {deck name {load {}}} {
    global root cases work
    set run [file rootname [file tail $deck]]_[file rootname [file tail $name]][expr {$load eq {} ? {} : "_$load"}]
    set include ".include [file join $cases [expr {[file extension $name] eq {} ? "$name.spice" : $name}]]"
    deck_figures [file join $root $deck] $work $run [list $include] [expr {$load eq {} ? {} : [list ".param iload=$load"]}]
}

# Read a stand-in: element values by name, the pass stage's is and vt, and
# the slew stage's up and down currents
proc elements {name} {
    global cases
    set channel [open [file join $cases $name.spice]]
    set result {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^bpass \S+ \S+ i=([^*]+)\*exp\(.*/([^/)]+)\)$} $line -> is vt]} {
            dict set result is [spice_number $is]
            dict set result vt [spice_number $vt]
        } elseif {[regexp {^bslew \S+ \S+ i=([^*]+)\*.*/2-([^*]+)\*} $line -> up down]} {
            dict set result up [spice_number $up]
            dict set result down [spice_number $down]
        } elseif {[regexp {^([ercli]\w*) \S+ \S+ (.*)$} $line -> element rest]} {
            dict set result $element [spice_number [lindex [split $rest] end]]
        }
    }
    close $channel
    return $result
}

# Complex product and quotient of {re im} pairs
proc times {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc over {a b} {
    lassign $a ar ai
    lassign $b br bi
    set size [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $size}] [expr {($ai * $br - $ar * $bi) / $size}]
}

# Work out the DC output of a stand-in loop by bisection
# The stages pass DC at their gains, and the pass stage drops vt ln(I/is).
proc output_level {values load} {
    dict with values {}
    set gain 1.0
    for {set k 1} {[info exists e$k]} {incr k} {
        set gain [expr {$gain * [set e$k]}]
    }
    set ratio [expr {$rbottom / ($rtop + $rbottom)}]
    set low 0.0
    set high 1.8
    for {set n 0} {$n < 80} {incr n} {
        set middle [expr {($low + $high) / 2}]
        set current [expr {$load + $ibleed + $middle / ($rtop + $rbottom)}]
        if {$gain * (0.6 - $ratio * $middle) - $middle - $vt * log($current / $is) > 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $middle
}

# Work out the loop gain of a stand-in at one frequency: {re im phase_deg}
# Each factor's phase is taken apart, so the sum is already unwrapped.
# Note that the return ratio is the stage gains times the divider times
# gm/(gm + sC + 1/Rdivider), since the divider also loads vout.
proc loop_gain {values gm frequency} {
    global pi
    dict with values {}
    set w [expr {2 * $pi * $frequency}]
    set divider [expr {$rtop + $rbottom}]
    set result [list [expr {$rbottom / $divider}] 0.0]
    set phase 0.0
    for {set k 1} {[info exists e$k]} {incr k} {
        set result [times $result [list [set e$k] 0.0]]
        if {[info exists rpole$k]} {
            set below [list 1.0 [expr {$w * [set rpole$k] * [set cpole$k]}]]
            set above {1.0 0.0}
        } elseif {[info exists rpeak$k]} {
            set below [list [expr {1 - $w * $w * [set lpeak$k] * [set cpeak$k]}] [expr {$w * [set rpeak$k] * [set cpeak$k]}]]
            set above {1.0 0.0}
        } else {
            set real [expr {1 - $w * $w * [set lnotch$k] * [set cnotch$k]}]
            set above [list $real [expr {$w * [set rnotch$k] * [set cnotch$k]}]]
            set below [list $real [expr {$w * ([set rnotch$k] + [set rseries$k]) * [set cnotch$k]}]]
        }
        set result [over [times $result $above] $below]
        set phase [expr {$phase + atan2([lindex $above 1], [lindex $above 0]) - atan2([lindex $below 1], [lindex $below 0])}]
    }
    set below [list [expr {$gm + 1 / $divider}] [expr {$w * $cout}]]
    set result [over [times $result [list $gm 0.0]] $below]
    set phase [expr {$phase - atan2([lindex $below 1], [lindex $below 0])}]
    lassign $result real imaginary
    list $real $imaginary [expr {$phase * 180 / $pi}]
}

proc gain_db {values gm frequency} {
    lassign [loop_gain $values $gm $frequency] real imaginary
    expr {10 * log10($real * $real + $imaginary * $imaginary)}
}

# Work out the deck's figures for a stand-in at one load, by formula
# Every 0 dB crossing is found on a grid of 400 points a decade and refined
# by bisection. The margin is the least over the crossings, and the
# crossover the last fall through 0 dB, as the deck takes them.
proc loop_hand {name load} {
    set values [elements $name]
    set vout [output_level $values $load]
    set gm [expr {($load + [dict get $values ibleed] + $vout / ([dict get $values rtop] + [dict get $values rbottom])) / [dict get $values vt]}]
    set result [dict create loop_gain_dc_db [gain_db $values $gm 0.01] loop_gain_1k_db [gain_db $values $gm 1e3]]
    set crossings {}
    set previous [dict get $result loop_gain_dc_db]
    for {set k 1} {$k <= 4400} {incr k} {
        set high [expr {0.01 * 10 ** ($k / 400.0)}]
        set gain [gain_db $values $gm $high]
        if {($previous > 0) != ($gain > 0)} {
            set falling [expr {$previous > 0}]
            set low [expr {0.01 * 10 ** (($k - 1) / 400.0)}]
            set top $high
            for {set n 0} {$n < 60} {incr n} {
                set middle [expr {sqrt($low * $top)}]
                if {([gain_db $values $gm $middle] > 0) == $falling} {
                    set low $middle
                } else {
                    set top $middle
                }
            }
            lappend crossings [list $middle [expr {180 + [lindex [loop_gain $values $gm $middle] 2]}] $falling]
        }
        set previous $gain
    }
    foreach crossing $crossings {
        lassign $crossing frequency margin falling
        if {![dict exists $result phase_margin_deg] || $margin < [dict get $result phase_margin_deg]} {
            dict set result phase_margin_deg $margin
        }
        if {$falling} {
            dict set result crossover_hz $frequency
        }
    }
    dict set result crossings $crossings
    return $result
}

# Compare every loop figure with the hand figures at the load and at 0
proc compare_loop {name load} {
    global printed hand
    set result [figures benches/loop.sp loop_$name $load]
    set loaded [loop_hand loop_$name $load]
    set alone [loop_hand loop_$name 0]
    if {[dict exists $alone phase_margin_deg]} {
        dict set loaded bleeder_phase_margin_deg [dict get $alone phase_margin_deg]
    }
    foreach {figure slack} {phase_margin_deg 0.5 bleeder_phase_margin_deg 0.5 loop_gain_dc_db 0.1 loop_gain_1k_db 0.1 crossover_hz 0.01} {
        set value [pick $result $figure]
        if {![dict exists $loaded $figure]} {
            check "$name: deck prints no $figure, as none is due" {$value eq {}}
            continue
        }
        set expected [dict get $loaded $figure]
        if {$figure eq "crossover_hz"} {
            set slack [expr {$slack * $expected}]
        }
        check "$name: deck $figure $value, hand [format %.6g $expected]" {$value ne {} && abs($value - $expected) <= $slack}
    }
    set printed($name) $result
    set hand($name) $loaded
}

puts "loop.sp"
foreach {name load} {nominal 1e-3 past_row 1e-3 bleeder_worse 1e-3 bleeder_better 1e-4 late_peak 1e-3 early_dip 1e-3 below 1e-3 above 1e-3} {
    compare_loop $name $load
}

# Check the margins against the row and the bleeder against the load
set value [pick $printed(nominal) phase_margin_deg]
check "nominal prints $value deg, inside the row's 45 deg" {$value ne {} && $value > 55 && $value < 65}
set value [pick $printed(past_row) phase_margin_deg]
check "past_row prints $value deg, under the row's 45 deg" {$value ne {} && $value < 45}
set loaded [pick $printed(bleeder_worse) phase_margin_deg]
set alone [pick $printed(bleeder_worse) bleeder_phase_margin_deg]
check "bleeder_worse prints $alone deg alone, under $loaded deg loaded" {$loaded ne {} && $alone ne {} && $alone < $loaded - 10}
set loaded [pick $printed(bleeder_better) phase_margin_deg]
set alone [pick $printed(bleeder_better) bleeder_phase_margin_deg]
check "bleeder_better prints $alone deg alone, over $loaded deg loaded" {$loaded ne {} && $alone ne {} && $alone > $loaded + 10}
set result [figures benches/loop.sp loop_nominal]
set value [pick $result phase_margin_deg]
set alone [pick $result bleeder_phase_margin_deg]
check "nominal at the deck's own load prints $value deg, the bleeder's $alone deg" {$value ne {} && $alone ne {} && abs($value - $alone) < 1e-6}

# Check which crossing the margin and the crossover come from
foreach name {late_peak early_dip} {
    set crossings [dict get $hand($name) crossings]
    check "$name: hand finds [llength $crossings] crossings" {[llength $crossings] == 3}
}
set first [lindex [dict get $hand(late_peak) crossings] 0 1]
set value [pick $printed(late_peak) phase_margin_deg]
check "late_peak prints $value deg from the last crossing, not [format %.4g $first] deg from the first" {$value ne {} && $first - $value > 10}
set last [lindex [dict get $hand(early_dip) crossings] end 1]
set value [pick $printed(early_dip) phase_margin_deg]
check "early_dip prints $value deg from the first crossing, not [format %.4g $last] deg from the last" {$value ne {} && $last - $value > 10}
set first [lindex [dict get $hand(early_dip) crossings] 0 0]
set value [pick $printed(early_dip) crossover_hz]
check "early_dip prints the crossover $value Hz at the last fall, not [format %.6g $first] Hz" {$value ne {} && $value > 2 * $first}
foreach name {misnamed garbled} {
    set result [figures benches/loop.sp loop_$name 1e-3]
    check "$name prints no figure" {[dict size $result] == 0}
}

# Compare the broken-loop deck of the loop study with the hand figures
# That deck takes the margin at the last fall through 0 dB, which for these
# stand-ins is their only crossing.
puts "loop_break.sp"
foreach {name load} {nominal 1e-3 past_row 1e-3 bleeder_better 1e-4} {
    set result [figures studies/loop_check/loop_break.sp loop_$name $load]
    set expected [loop_hand loop_$name $load]
    foreach {figure slack} {phase_margin_deg 0.5 crossover_hz 0.01} {
        set value [pick $result $figure]
        set wanted [dict get $expected $figure]
        if {$figure eq "crossover_hz"} {
            set slack [expr {$slack * $wanted}]
        }
        check "$name: deck $figure $value, hand [format %.6g $wanted]" {$value ne {} && abs($value - $wanted) <= $slack}
    }
}
set result [figures studies/loop_check/loop_break.sp loop_below 1e-3]
check "below prints no phase_margin_deg" {[pick $result phase_margin_deg] eq {}}

# Compare the slew deck with the stand-in's currents over its capacitance
puts "slew.sp"
foreach name {up_faster down_faster up_slow down_slow} {
    set values [elements slew_$name]
    set result [figures benches/slew.sp slew_$name]
    foreach {figure current} {gate_slew_up_v_per_us up gate_slew_down_v_per_us down} {
        set value [pick $result $figure]
        set expected [expr {1e-6 * [dict get $values $current] / [dict get $values cgate]}]
        check "$name: deck $figure $value, hand [format %.6g $expected]" {$value ne {} && abs($value - $expected) <= 1e-3 * $expected}
    }
    set printed($name) $result
}
set up [pick $printed(up_faster) gate_slew_up_v_per_us]
set down [pick $printed(up_faster) gate_slew_down_v_per_us]
check "up_faster keeps the faster rise apart: up $up, down $down V/us" {$up ne {} && $down ne {} && $up > $down}
set up [pick $printed(down_faster) gate_slew_up_v_per_us]
set down [pick $printed(down_faster) gate_slew_down_v_per_us]
check "down_faster keeps the faster fall apart: up $up, down $down V/us" {$up ne {} && $down ne {} && $down > $up}
foreach {name figure} {up_slow gate_slew_up_v_per_us down_slow gate_slew_down_v_per_us} {
    set value [pick $printed($name) $figure]
    check "$name prints $figure $value V/us, under the row's 0.2 V/us" {$value ne {} && $value < 0.2}
}
foreach name {stuck misnamed garbled} {
    set result [figures benches/slew.sp slew_$name]
    check "$name prints no slew" {[pick $result gate_slew_up_v_per_us] eq {} && [pick $result gate_slew_down_v_per_us] eq {}}
}

# Read the log of one run
proc run_log {deck name load} {
    global work
    return [read_text [file join $work [file rootname [file tail $deck]]_[file rootname [file tail $name]]_$load.log]]
}

# Check that a divider tap outside the rails voids both decks: the loop deck
# solves four times, from the state it has, on the circuit loaded afresh, by
# transient and by gmin stepping, and the slew deck, whose first solve is on
# the circuit just loaded, three times, then each prints nothing
# A solve is the operating point that keepopinfo keeps beside the loop deck's
# ac analysis, one data row, or the initial solution of the slew deck's
# transient.
puts "outside the rails"
set outside [file join $root tests cases supply supply_outside.spice]
foreach {deck attempts} {benches/loop.sp 4 benches/slew.sp 3} {
    set result [figures $deck $outside 1e-3]
    set log [run_log $deck $outside 1e-3]
    set solves [regexp -all {No. of Data Rows : 1\n|Initial Transient Solution} $log]
    set resets [regexp -all {Reset re-loads circuit} $log]
    set transients [regexp -all {Transient op started} $log]
    set gmin [regexp -all {Starting dynamic gmin stepping} $log]
    check "outside: $deck prints no figure and gives up after $solves solves, $resets on the circuit loaded afresh, one by transient ($transients), one by gmin stepping ($gmin)" \
        {[dict size $result] == 0 && $solves == $attempts && $resets == $attempts - 1 && $transients == 1 && $gmin == 1
            && [string match "*no operating point with the divider*" $log]}
}

# Check that a net lost from the first stage voids both decks: the rail check
# names it, and nothing is printed
puts "a lost net"
foreach {deck name} {benches/loop.sp loop_missing benches/slew.sp slew_missing} {
    set result [figures $deck $name 1e-3]
    set log [run_log $deck $name 1e-3]
    check "$name: $deck prints no figure, and the rail check finds no xdut.xamp.first_b" \
        {[dict size $result] == 0 && [string match "*\nrail check: no net xdut.xamp.first_b\n*" $log]
            && [string match "*no operating point with the divider*" $log]}
}

puts "loop bench tests: $failures of $count failed"
exit [expr {$failures ? 1 : 0}]
