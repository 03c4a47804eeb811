# Bench deck tests on stand-in cells

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests check.tcl]
set cases [file join $root tests cases benches]
set work [file join $root build tests benches]
file delete -force $work
file mkdir $work

if {[auto_execok ngspice] eq ""} {
    puts "benches: FAIL ngspice is not on PATH"
    exit 1
}

signoff_spiceinit $work

# Run a deck on one stand-in: returns every printed figure as a dict
proc figures {deck name} {
    global root cases work
    deck_figures [file join $root benches $deck.sp] $work $name [list ".include [file join $cases $name.spice]"] {}
}

# Run a deck on one stand-in: returns the printed figure, or {} with none
proc run {deck name figure} {
    pick [figures $deck $name] $figure
}

# Work out the largest tap error of a stand-in string, for 1 V across
proc string_hand {name} {
    global cases
    set channel [open [file join $cases $name.spice]]
    set values {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^r\d+ \S+ \S+ (\S+)$} $line -> value]} {
            lappend values $value
        }
    }
    close $channel
    set total [tcl::mathop::+ {*}$values]
    set segments [llength $values]
    set below 0.0
    set worst 0.0
    for {set k 1} {$k < $segments} {incr k} {
        set below [expr {$below + [lindex $values $k-1]}]
        set worst [expr {max($worst, abs($below / $total - double($k) / $segments) * $segments)}]
    }
    return [expr {round(1e4 * $worst) / 1e4}]
}

# Compare the string deck with the hand figure
puts "string.sp"
foreach name {uniform first_high last_high early_worse late_worse past_limit} {
    set figure [run string string_$name inl_lsb]
    set hand [string_hand string_$name]
    check "$name: deck $figure LSB, hand $hand LSB" {$figure ne {} && abs($figure - $hand) < 1.5e-4}
}
set figure [run string string_past_limit inl_lsb]
check "past_limit prints $figure LSB, past the row's 0.25 LSB" {$figure ne {} && $figure > 0.25}
set figure [run string string_open_tap inl_lsb]
check "open_tap prints $figure LSB, the 26 LSB step of a string cut below tap 6" {$figure ne {} && abs($figure - 26.0) < 1e-3}
foreach name {misnamed garbled} {
    set figure [run string string_$name inl_lsb]
    check "$name prints no figure" {$figure eq {}}
}

# Compare the MIM deck with |ca/cb - 1|, either capacitor the larger
puts "mim.sp"
foreach {name hand} {equal 0 a_high 1.0 b_high 0.9901 past_limit 0.016} {
    set figure [run mim mim_$name ratio_error_pct]
    check "$name: deck $figure %, hand $hand %" {$figure ne {} && abs($figure - $hand) < 1.5e-4}
}
set figure [run mim mim_past_limit ratio_error_pct]
check "past_limit prints $figure %, past the row's 0.015 %" {$figure ne {} && $figure > 0.015}
set figure [run mim mim_misnamed ratio_error_pct]
check "misnamed prints no figure" {$figure eq {}}

# Compare the output capacitor deck with the stand-in's value
puts "cout.sp"
foreach {name hand} {hundred 100 short 99.9} {
    set figure [run cout cout_$name cap_pf]
    check "$name: deck $figure pF, hand $hand pF" {$figure ne {} && abs($figure - $hand) < 1e-3}
}
set figure [run cout cout_short cap_pf]
check "short prints $figure pF, under the row's 100 pF" {$figure ne {} && $figure < 100}
set figure [run cout cout_misnamed cap_pf]
check "misnamed prints no figure" {$figure eq {}}

# Read a reference stand-in: element values, tc1 and tc2, and the params
proc elements {name} {
    global cases
    set channel [open [file join $cases $name.spice]]
    set result {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^\.param (.*)$} $line -> assignments]} {
            foreach assignment $assignments {
                lassign [split $assignment =] key value
                dict set result $key [spice_number $value]
            }
        } elseif {[regexp {^([a-z]\w*) (\S+) (\S+) (.*)$} $line -> element plus minus rest]} {
            set words [split $rest]
            if {[string index $element 0] eq "e"} {
                set words [lrange $words 2 end]
            }
            dict set result $element [spice_number [regsub {^ic=} [lindex $words 0] {}]]
            foreach word [lrange $words 1 end] {
                if {[regexp {^(tc1|tc2|ic)=(\S+)$} $word -> key value]} {
                    dict set result ${element}_$key [spice_number $value]
                }
            }
        }
    }
    close $channel
    return $result
}

# Work out the reference figures of a stand-in by formula
# The level is I R (1 + tc1 t + tc2 t^2) with t from -47 to 58 K about 27 C,
# taken on the deck's 5 K grid, so a vertex inside the range counts at the
# grid points beside it. At 1 kHz vref is k vin behind rline + rlevel, with
# the capacitor from vin across both.
proc vref_hand {name} {
    set values [elements $name]
    dict with values {}
    set level [expr {$ilevel * $rlevel}]
    set points {}
    for {set t -47} {$t <= 58} {incr t 5} {
        lappend points [expr {double($t)}]
    }
    set shifts {}
    foreach t $points {
        lappend shifts [expr {$level * ($rlevel_tc1 * $t + $rlevel_tc2 * $t * $t)}]
    }
    set x [expr {2 * acos(-1) * 1e3 * $cline * ($rline + $rlevel)}]
    return [dict create \
        iq_ua [expr {1e6 * $vdd / $rsupply}] \
        drift_mv [expr {1e3 * ([tcl::mathfunc::max {*}$shifts] - [tcl::mathfunc::min {*}$shifts])}] \
        vref_mv [expr {1e3 * ($level + $eline * $vdd)}] \
        line_dc_mv_per_v [expr {1e3 * abs($eline)}] \
        line_1k_mv_per_v [expr {1e3 * sqrt(($eline ** 2 + $x ** 2) / (1 + $x ** 2))}]]
}

# Work out the start-up error of a stand-in at a time after the start
# The undershoot is the lag of an RC low-pass behind a ramped target, and the
# overshoot is the ramp's current through the coupling capacitor into rhold.
proc startup_hand {name time} {
    set values [elements $name]
    dict with values {}
    if {[info exists etarget]} {
        set tau [expr {$rfilter * $cfilter}]
        set step [expr {$etarget * $vdd}]
        return [expr {-1e3 * $step * $tau / $ramp * (exp($ramp / $tau) - 1) * exp(-$time / $tau)}]
    }
    set tau [expr {$rhold * $ckick}]
    return [expr {1e3 * $vdd * $tau / $ramp * (1 - exp(-$ramp / $tau)) * exp(-($time - $ramp) / $tau)}]
}

# Compare the reference deck with the hand figures
puts "vref.sp"
set names {iq_ua drift_mv vref_mv line_dc_mv_per_v line_1k_mv_per_v}
foreach name {nominal falling curved_down curved_up drift_past line_dc_past line_1k_past current_past} {
    set result [figures vref vref_$name]
    set hand [vref_hand vref_$name]
    foreach figure $names {
        set value [pick $result $figure]
        set expected [format %.6g [dict get $hand $figure]]
        check "$name: deck $figure $value, hand $expected" {$value ne {} && abs($value - $expected) <= 1e-5 * abs($expected) + 1e-6}
    }
    set printed($name) $result
}

# Check the worst-picks and the figures past each row
set values [elements vref_curved_down]
set ends [expr {1e3 * 0.6 * abs([dict get $values rlevel_tc2]) * (58 ** 2 - 47 ** 2)}]
foreach name {curved_down curved_up} {
    set value [pick $printed($name) drift_mv]
    check "$name prints $value mV, near the 27 C extreme, not the [format %.4g $ends] mV between the ends" {$value ne {} && abs($value - $ends) > 1}
}
foreach {name figure limit} {drift_past drift_mv 30 line_dc_past line_dc_mv_per_v 1.4 line_1k_past line_1k_mv_per_v 1.4 current_past iq_ua 12} {
    set value [pick $printed($name) $figure]
    check "$name prints $figure $value, past the row's $limit" {$value ne {} && $value > $limit}
}
set value [pick $printed(line_1k_past) line_dc_mv_per_v]
check "line_1k_past keeps line_dc at $value mV/V, inside the row" {$value ne {} && $value < 1.4}
foreach name {misnamed garbled} {
    set result [figures vref vref_$name]
    check "$name prints no figure" {[dict size $result] == 0}
}

# Compare the start-up deck with the hand error at the start of the window
puts "vref_startup.sp"
foreach {name sign} {under -1 under_slow -1 over 1 under_past -1 over_past 1} {
    set values [elements vref_startup_$name]
    set ramp [dict get $values ramp]
    set hand [startup_hand vref_startup_$name [expr {$ramp + 1e-3}]]
    set value [run vref_startup vref_startup_$name vref_error_mv]
    set slack [expr {abs($hand) * 1e-3}]
    check "$name: deck $value mV, hand [format %.6g $hand] mV" {$value ne {} && abs($value - $hand) <= $slack}
    check "$name prints the sign of an [expr {$sign > 0 ? "overshoot" : "undershoot"}]" {$value ne {} && $value * $sign > 0}
    set printed($name) $value
}
check "under_past prints $printed(under_past) mV, past the row's -1 mV" {$printed(under_past) ne {} && $printed(under_past) < -1}
check "over_past prints $printed(over_past) mV, past the row's 1 mV" {$printed(over_past) ne {} && $printed(over_past) > 1}
foreach name {misnamed garbled} {
    set value [run vref_startup vref_startup_$name vref_error_mv]
    check "$name prints no figure" {$value eq {}}
}

puts "bench tests: $failures of $count failed"
exit [expr {$failures ? 1 : 0}]
