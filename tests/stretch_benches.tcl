# Step and noise bench tests on stand-in cells

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests check.tcl]
set cases [file join $root tests cases stretch]
set work [file join $root build tests stretch_benches]
file delete -force $work
file mkdir $work
cd $root
set pi [expr {acos(-1)}]

# Stop on a missing tool or deck
if {[auto_execok ngspice] eq ""} {
    puts "stretch_benches: FAIL ngspice is not on PATH"
    exit 1
}
foreach deck {step noise} {
    if {![file readable [file join $root benches $deck.sp]]} {
        puts "stretch_benches: FAIL cannot read benches/$deck.sp"
        exit 1
    }
}

signoff_spiceinit $work

# Run a deck on one stand-in: returns every printed figure as a dict
# The run's temperature goes after the title and signoff's parameters just
# before .end, where signoff puts them.
proc figures {deck name} {
    global root cases work
    set ahead [list ".temp 27" ".include [file join $cases $name.spice]"]
    set after {".param vdd=1.8" ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" ".param corner_factor=1"
        ".param process_mc_factor=1" ".param mismatch_factor=1"}
    deck_figures [file join $root benches $deck.sp] $work ${deck}_$name $ahead $after
}

# Read a log that a run left
proc run_log {run} {
    global work
    return [read_text [file join $work $run.log]]
}

# Read a stand-in: the last word of each element line, and the trim's step
proc elements {name} {
    global cases
    set channel [open [file join $cases $name.spice]]
    set result {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^btrim \S+ \S+ v=-([0-9.e-]+)\*} $line -> step]} {
            dict set result trim_step $step
        } elseif {[regexp {^([a-z]\w*) .* (\S+)$} $line -> element value] && ![catch {spice_number $value} number]} {
            dict set result $element $number
        }
    }
    close $channel
    return $result
}

# Work out the trimmed no-load VOUT of a stand-in: {code level}
# The code is the one whose level lies closest to 1.2 V, the lower on a tie.
proc trimmed {values} {
    set best {}
    for {set code 0} {$code < 32} {incr code} {
        set level [expr {[dict get $values vbase] - [dict get $values trim_step] * $code}]
        if {$best eq {} || abs($level - 1.2) < abs([lindex $best 1] - 1.2) - 1e-12} {
            set best [list $code $level]
        }
    }
    return $best
}

# Work out the drop of VOUT at a time after the edge starts, for a unit ramp
# of load current: the low-pass of rout and cout, behind the lag's high-pass
# where the stand-in has one
proc ramp_drop {values time} {
    dict with values {}
    set tau [expr {$rout * $cout}]
    if {[info exists rlag]} {
        set lag [expr {$rlag * $clag}]
        return [expr {$rout * $lag * (1 - ($lag * exp(-$time / $lag) - $tau * exp(-$time / $tau)) / ($lag - $tau))}]
    }
    expr {$rout * ($time - $tau * (1 - exp(-$time / $tau)))}
}

# Work out every step figure of a stand-in by formula
# The load ramps 5 mA in 1 us, and the deck reads 20 us from the edge's
# start. The deepest point is found on a 1 ns grid.
proc step_hand {name} {
    set values [elements $name]
    lassign [trimmed $values] code before
    set slope 5e3
    set worst 0.0
    set when 0.0
    for {set k 1} {$k <= 20000} {incr k} {
        set time [expr {$k * 1e-9}]
        set drop [ramp_drop $values $time]
        if {$time > 1e-6} {
            set drop [expr {$drop - [ramp_drop $values [expr {$time - 1e-6}]]}]
        }
        set drop [expr {$slope * $drop}]
        if {$drop > $worst} {
            set worst $drop
            set when $time
        }
    }
    dict create trim_code $code vout_before_v $before vout_min_v [expr {$before - $worst}] \
        vout_after_v [expr {$before - $drop}] dip_time_us [expr {1e6 * $when}] undershoot_mv [expr {1e3 * $worst}]
}

# Work out the noise figures of a stand-in: the thermal noise of rout
# through the low-pass of rout and cout at 27 degC, with ngspice's constant
proc noise_hand {name} {
    global pi
    set values [elements $name]
    set resistance [dict get $values rout]
    set corner [expr {1 / (2 * $pi * $resistance * [dict get $values cout])}]
    set density [expr {4 * 1.38064852e-23 * 300.15 * $resistance}]
    set total [expr {$density * $corner * (atan(1e5 / $corner) - atan(10 / $corner))}]
    dict create trim_code [lindex [trimmed $values] 0] \
        vout_noise_uvrms [expr {1e6 * sqrt($total)}] \
        noise_1k_nv_per_rthz [expr {1e9 * sqrt($density / (1 + (1e3 / $corner) ** 2))}]
}

# Compare the figures of one run with the hand values, each within a slack
proc compare {deck name expected slacks} {
    global printed
    set result [figures $deck $name]
    foreach {figure slack} $slacks {
        set value [pick $result $figure]
        set want [dict get $expected $figure]
        check "$name: $deck $figure $value, hand [format %.6g $want]" {$value ne {} && abs($value - $want) <= $slack}
    }
    set printed($name) $result
}

# Compare every step figure with the hand values
# The deck samples at 5 ns at most, so the time of the dip is held to 20 ns.
puts "step.sp"
foreach name {nominal past inside settle early} {
    set expected [step_hand step_$name]
    set dip [dict get $expected undershoot_mv]
    compare step step_$name $expected [list trim_code 0 vout_before_v 1e-5 vout_min_v 1e-5 vout_after_v 1e-5 \
        undershoot_mv [expr {1e-3 * $dip}] dip_time_us 0.02]
}

# Check the cases at the row and the shapes of the dips
set value [pick $printed(step_past) undershoot_mv]
check "step_past prints $value mV, past the row's 60 mV" {$value ne {} && $value > 60}
set value [pick $printed(step_inside) undershoot_mv]
check "step_inside prints $value mV, inside the row's 60 mV" {$value ne {} && $value < 60}
set dip [pick $printed(step_nominal) dip_time_us]
set before [pick $printed(step_nominal) vout_before_v]
set after [pick $printed(step_nominal) vout_after_v]
check "step_nominal dips at $dip us, after the 1 us edge, and recovers to $after V from $before V" \
    {$dip ne {} && $dip > 1 && $dip < 3 && abs($after - $before) < 1e-5}
set value [pick $printed(step_early) undershoot_mv]
check "step_early prints $value mV, the dip after the step and not the 100 mV fall of its level before it" {$value ne {} && $value < 31}
set dip [pick $printed(step_settle) dip_time_us]
set lowest [pick $printed(step_settle) vout_min_v]
set after [pick $printed(step_settle) vout_after_v]
check "step_settle is still falling at the run's end ($dip us), so its lowest VOUT $lowest V is its last $after V" \
    {$dip ne {} && abs($dip - 20) < 0.01 && abs($lowest - $after) < 1e-6}

# Compare every noise figure with the hand values
puts "noise.sp"
foreach name {mid low flat} {
    set expected [noise_hand noise_$name]
    compare noise noise_$name $expected [list trim_code 0 \
        vout_noise_uvrms [expr {0.01 * [dict get $expected vout_noise_uvrms]}] \
        noise_1k_nv_per_rthz [expr {1e-3 * [dict get $expected noise_1k_nv_per_rthz]}]]
}
set low [pick $printed(noise_low) vout_noise_uvrms]
set mid [pick $printed(noise_mid) vout_noise_uvrms]
set flat [pick $printed(noise_flat) vout_noise_uvrms]
check "the noise grows as the corner rises: $low, $mid, $flat uVrms" {$low ne {} && $mid ne {} && $flat ne {} && $low < $mid && $mid < $flat}

# Check that the taps, weighed by the trim law, let the trim search predict
# code 15 from its solve at code 16, so that it solves code 16, which also
# stands for code 16 in the pair, and code 15, and takes code 14, 4 mV above
# code 15, from the taps, in every run that it finishes
set counts {}
foreach key [array names printed] {
    lappend counts [pick $printed($key) trim_solves]
    set log [run_log [lindex [split $key _] 0]_$key]
    if {![string match "*\ntrim search: code 15 predicted\n*" $log]} {
        lappend counts "a wrong prediction"
    }
    if {![string match "*\ntrim search: code 14 taken from the taps\n*" $log]} {
        lappend counts "code 14 solved"
    }
}
set counts [lsort -unique $counts]
check "the trim search predicts code 15 and solves [join $counts " or "] codes in every step and noise run" {$counts eq {2}}

# Check that a point outside the rails at 5 mA voids the noise figures
# The trim search at no load passes, and the noise deck's own solve is tried
# on the circuit loaded afresh, three times: by source stepping, by transient
# and by gmin stepping, before it gives up. Each try starts with a reset.
puts "outside the rails"
set result [figures noise noise_outside]
set log [run_log noise_noise_outside]
set tries [regexp -all {Reset re-loads circuit} $log]
set transients [regexp -all {Transient op started} $log]
set gmin [regexp -all {Starting dynamic gmin stepping} $log]
check "noise_outside prints no noise figure, after $tries solves on the circuit loaded afresh, one by transient ($transients) and one by gmin stepping ($gmin)" \
    {[pick $result vout_noise_uvrms] eq {} && [pick $result noise_1k_nv_per_rthz] eq {} && [pick $result trim_code] eq 15
        && [pick $result trim_solves] == 2 && $tries == 3 && $transients == 1 && $gmin == 1
        && [string match "*\nno operating point with the divider*" $log]}

# Check that a run with a node past the rails prints no undershoot
set result [figures step step_runaway]
check "step_runaway prints no undershoot_mv, and says that a node left the rails" \
    {[pick $result undershoot_mv] eq {} && [pick $result trim_code] ne {}
        && [string match "*a node left the rails by more than 1 V in the transient*" [run_log step_step_runaway]]}

# Check that a broken cell prints nothing
puts "broken cells"
foreach name {stretch_misnamed stretch_garbled} {
    foreach deck {step noise} {
        set result [figures $deck $name]
        check "$name: $deck prints no figure" {[dict size $result] == 0}
    }
}

# Check that a net lost from a cell voids both decks: the rail check names it,
# and the trim search, the first to solve, gives up
puts "a lost net"
foreach deck {step noise} {
    set result [figures $deck stretch_missing]
    set log [run_log ${deck}_stretch_missing]
    check "stretch_missing: $deck prints no figure, and the rail check finds no xdut.fb" \
        {[dict size $result] == 0 && [string match "*\nrail check: no net xdut.fb\n*" $log]
            && [string match "*trim search: no operating point*" $log]}
}

puts "stretch bench tests: $failures of $count failed"
exit [expr {$failures ? 1 : 0}]
