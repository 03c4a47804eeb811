# Start-up bench tests on stand-in cells

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root tests check.tcl]
set cases [file join $root tests cases start]
set work [file join $root build tests start_benches]
file delete -force $work
file mkdir $work

set settle_names {past_low past_high inside_low inside_high high_larger low_larger outside_window loaded spike_inside runaway_high runaway_low ending_high dead away_past away_inside}
set startup_names {above below past_limit inside_limit ending_outside runaway}

# Stop on a missing tool, deck or stand-in
if {[auto_execok ngspice] eq ""} {
    puts "start_benches: FAIL ngspice is not on PATH"
    exit 1
}
foreach deck {settle.sp startup.sp trim_search.inc} {
    if {![file readable [file join $root benches $deck]]} {
        puts "start_benches: FAIL cannot read benches/$deck"
        exit 1
    }
}
foreach {prefix names} [list settle $settle_names startup $startup_names] {
    foreach name [concat $names missing misnamed garbled] {
        if {![file readable [file join $cases ${prefix}_$name.spice]]} {
            puts "start_benches: FAIL cannot read tests/cases/start/${prefix}_$name.spice"
            exit 1
        }
    }
}

signoff_spiceinit $work

# Run a deck on one stand-in with signoff's parameter lines before .end
proc figures {deck name run parameters} {
    global root cases work
    deck_figures [file join $root benches $deck.sp] $work ${deck}_$run \
        [list ".include [file join $cases ${deck}_$name.spice]"] $parameters
}

# Read the log of one run
proc run_log {deck run} {
    global work
    return [read_text [file join $work ${deck}_$run.log]]
}

# Read a stand-in: the level's dc value and pwl, the line share and rout
proc standin {name} {
    global cases
    set result [dict create rout 0.0]
    set channel [open [file join $cases $name.spice]]
    foreach line [split [read $channel] \n] {
        if {[regexp {^vlevel \S+ \S+ dc (\S+) pwl\((.*)\)$} $line -> dc pwl]} {
            dict set result dc [spice_number $dc]
            dict set result pwl $pwl
        } elseif {[regexp {^eline \S+ \S+ \S+ \S+ (\S+)$} $line -> gain]} {
            dict set result line [spice_number $gain]
        } elseif {[regexp {^rout \S+ \S+ (\S+)$} $line -> resistance]} {
            dict set result rout [spice_number $resistance]
        }
    }
    close $channel
    return $result
}

# Turn the pwl into {time volts} points at one ramp
proc pwl_points {pwl ramp} {
    set points {}
    foreach {time volts} [regexp -all -inline {\S+} $pwl] {
        if {[regexp {^\{ramp(?:\+(.+))?\}$} $time -> offset]} {
            set time [expr {$ramp + ($offset eq {} ? 0.0 : [spice_number $offset])}]
        } else {
            set time [spice_number $time]
        }
        lappend points [list $time [spice_number $volts]]
    }
    return $points
}

# Interpolate the pwl, which holds its end values outside its points
proc level_at {points time} {
    if {$time <= [lindex $points 0 0]} {
        return [lindex $points 0 1]
    }
    foreach point [lrange $points 1 end] {
        lassign $point next value
        if {$time <= $next} {
            return [expr {$before + ($value - $before) * ($time - $start) / ($next - $start)}]
        }
        lassign $point start before
    }
    return [lindex $points end 1]
}

# Work out the settle figures of a stand-in at one ramp and load
# In the window VIN sits at 1.55 V, and vout is the source's level plus the
# line share, divided between rout and the deck's load resistor.
proc settle_hand {name ramp load} {
    set values [standin settle_$name]
    dict with values {}
    set rload [expr {1.2 / max($load, 1e-15)}]
    set share [expr {$rload / ($rload + $rout)}]
    set points [pwl_points $pwl $ramp]
    set start [expr {$ramp + 1e-3}]
    set end [expr {$ramp + 2e-3}]
    set times [list $start $end]
    foreach point $points {
        set time [lindex $point 0]
        if {$time > $start && $time < $end} {
            lappend times $time
        }
    }
    set levels {}
    foreach time $times {
        lappend levels [expr {$share * ([level_at $points $time] + $line * 1.55)}]
    }
    set high [tcl::mathfunc::max {*}$levels]
    set low [tcl::mathfunc::min {*}$levels]
    set running [expr {$share * ($dc + $line * 1.55)}]
    set high_mv [expr {1e3 * ($high - $running)}]
    set low_mv [expr {1e3 * ($low - $running)}]
    dict create vout_running_v $running vout_window_high_v $high vout_window_low_v $low \
        vout_error_mv [expr {abs($low_mv) > abs($high_mv) ? $low_mv : $high_mv}] \
        trim_vout_v [expr {1e15 / (1e15 + $rout) * ($dc + $line * 1.8)}]
}

# Work out the start-up figures of a stand-in: the final value, and the
# entry time and side, or no entry when VOUT ends outside the band
# The hand takes VIN at 1.8 V, which holds from 1 us on.
proc startup_hand {name} {
    set values [standin startup_$name]
    dict with values {}
    set share [expr {240 / (240 + $rout)}]
    set final [expr {$share * ($dc + $line * 1.8)}]
    set band [expr {0.01 * $final}]
    set points {}
    foreach point [pwl_points $pwl 0] {
        lassign $point time volts
        lappend points [list $time [expr {$share * ($volts + $line * 1.8)}]]
    }
    lappend points [list 500e-6 [level_at $points 500e-6]]
    set result [dict create vout_final_v $final]
    if {abs([lindex $points end 1] - $final) > $band} {
        return $result
    }

    # walk back to the last segment that starts outside the band
    for {set k [expr {[llength $points] - 2}]} {$k >= 0} {incr k -1} {
        lassign [lindex $points $k] start before
        lassign [lindex $points $k+1] next after
        if {abs($before - $final) > $band} {
            set side [expr {$before > $final ? "above" : "below"}]
            set edge [expr {$side eq "above" ? $final + $band : $final - $band}]
            set entry [expr {$start + ($next - $start) * ($before - $edge) / ($before - $after)}]
            dict set result time_us [expr {1e6 * $entry}]
            dict set result side $side
            return $result
        }
    }
    return $result
}

# List the figure each settle stand-in is built for, and the row's verdict
# The loaded stand-in's figure is at no load, and the 5 mA runs scale it by
# the 240 ohm load over 241 ohm.
set settle_intent {
    past_low -12.05 fails past_high 12.05 fails inside_low -11.95 holds inside_high 11.95 holds
    high_larger 8 holds low_larger -8 holds outside_window -3 holds loaded 4 holds spike_inside 0 holds away_inside 0 holds
}

# Compare every settle figure with the hand figure at both ramps and loads
# The voltages are compared to 10 uV, because echo prints six significant
# digits whatever numdgt says, and meas keeps seven of the window's extremes.
puts "settle.sp"
foreach {name intent verdict} $settle_intent {
    set errors {}
    foreach ramp {1e-6 1e-2} {
        foreach load {0 0.005} {
            set run ${name}_${ramp}_$load
            set result [figures settle $name $run [list ".param vdd=1.55" ".param iload=$load" ".param ramp=$ramp"]]
            set hand [settle_hand $name $ramp $load]
            set value [pick $result vout_error_mv]
            set want [dict get $hand vout_error_mv]
            set close [expr {$value ne {} && abs($value - $want) <= 1e-3}]
            foreach figure {vout_running_v vout_window_high_v vout_window_low_v trim_vout_v} {
                set shown [pick $result $figure]
                if {$shown eq {} || abs($shown - [dict get $hand $figure]) > 1e-5} {
                    set close 0
                }
            }
            check "$name, ramp $ramp s, load $load A: vout_error_mv $value, hand [format %.6g $want], window and running point as by hand" {$close}
            set scale [expr {$name eq "loaded" && $load > 0 ? 240.0 / 241 : 1.0}]
            lappend errors [list $value [expr {$intent * $scale}]]
            set printed($name,$ramp,$load) $result
        }
    }

    # check the figure the case is built for and the row's verdict
    set built 1
    set inside 1
    foreach pair $errors {
        lassign $pair value want
        if {$value eq {} || abs($value - $want) > 1e-3} {
            set built 0
        }
        if {$value eq {} || $value < -12 || $value > 12} {
            set inside 0
        }
    }
    set word [expr {$verdict eq "holds" ? "inside" : "outside"}]
    set wanted [lsort -unique [lmap pair $errors {format %.6g [lindex $pair 1]}]]
    check "$name prints [join $wanted " and "] mV as built, $word the row's -12 to 12 mV" \
        {$built && $inside == ($verdict eq "holds")}
}

# Check that the stand-ins' flat taps let the trim search predict code 31,
# where VOUT, the same at every code, lies above 1.2 V: it solves code 16 for
# the prediction, then 31 and its neighbour 30, and keeps 30, the lower of a tie
set counts [lsort -unique [lmap key [array names printed] {pick $printed($key) trim_solves}]]
set codes [lsort -unique [lmap key [array names printed] {pick $printed($key) trim_code}]]
check "the trim search solves [join $counts " or "] codes and keeps code [join $codes " or "] on every settle run, as predicted" \
    {$counts eq {3} && $codes eq {30} && [string match "*trim search: code 31 predicted*" [run_log settle inside_low_1e-6_0]]}

# Check that the load reaches the deck through rout
set alone [pick $printed(loaded,1e-6,0) vout_running_v]
set loaded [pick $printed(loaded,1e-6,0.005) vout_running_v]
set drop [expr {[dict get [settle_hand loaded 1e-6 0] vout_running_v] - [dict get [settle_hand loaded 1e-6 0.005] vout_running_v]}]
check "loaded: running point $alone V at no load and $loaded V at 5 mA, [format %.4g [expr {1e3 * $drop}]] mV apart by hand" \
    {$alone ne {} && $loaded ne {} && abs($alone - $loaded - $drop) <= 2e-5}

# Check that a broken cell prints no settle figure
foreach name {misnamed garbled} {
    set result [figures settle $name $name [list ".param vdd=1.55" ".param iload=0" ".param ramp=1e-6"]]
    check "$name prints no vout_error_mv" {[pick $result vout_error_mv] eq {}}
}

# List the entry time and side each start-up stand-in is built for
set startup_intent {above 42 above below 44 below past_limit 50.05 above inside_limit 49.95 below}

# Compare the start-up time with the hand entry
puts "startup.sp"
foreach {name intent entered} $startup_intent {
    set result [figures startup $name $name [list ".param vdd=1.8"]]
    set hand [startup_hand $name]
    set final [pick $result vout_final_v]
    set value [pick $result time_us]
    set want [expr {[dict exists $hand time_us] ? [dict get $hand time_us] : {}}]
    set side [expr {[dict exists $hand side] ? [dict get $hand side] : {}}]
    check "$name: time_us $value, hand [expr {$want eq {} ? "none" : [format %.8g $want]}] from $side, vout_final_v $final" \
        {$value ne {} && $want ne {} && abs($value - $want) <= 1e-4
            && $final ne {} && abs($final - [dict get $hand vout_final_v]) <= 1e-5}
    set word [expr {$intent < 50 ? "inside" : "outside"}]
    check "$name enters from $entered at $intent us, $word the row's 50 us" \
        {$value ne {} && abs($value - $intent) <= 1e-4 && ($value < 50) == ($intent < 50) && $side eq $entered}
}

# Check that VOUT outside the band at 500 us prints no time
set result [figures startup ending_outside ending_outside [list ".param vdd=1.8"]]
set hand [startup_hand ending_outside]
check "ending_outside: VOUT ends outside the band by hand ([expr {[dict exists $hand time_us] ? "no" : "yes"}]), and the deck prints no time_us" \
    {![dict exists $hand time_us] && [pick $result time_us] eq {}
        && [string match "*VOUT is outside 1 % of its final value*" [run_log startup ending_outside]]}

# Check that a run thrown past the rails prints nothing, after every step setting
puts "runaway transients"
foreach name {runaway_high runaway_low ending_high} {
    set result [figures settle $name ${name}_1e-6_0 [list ".param vdd=1.55" ".param iload=0" ".param ramp=1e-6"]]
    set log [run_log settle ${name}_1e-6_0]
    check "$name: settle.sp runs four transients and prints no vout_error_mv" \
        {[pick $result vout_error_mv] eq {} && [regexp -all {Initial Transient Solution|transient initial conditions} $log] == 4
            && [string match "*a node left the rails by more than 1 V in every transient*" $log]}
}
set result [figures settle dead dead_1e-6_0 [list ".param vdd=1.55" ".param iload=0" ".param ramp=1e-6"]]
set log [run_log settle dead_1e-6_0]
set solves [regexp -all {No. of Data Rows : 1\n} $log]
check "dead: the trim search refuses VOUT under 0.6 V after $solves solves of code 16, and settle.sp prints no vout_error_mv" \
    {[pick $result vout_error_mv] eq {} && [pick $result trim_code] eq {} && $solves == 4
        && [regexp -all {Reset re-loads circuit} $log] == 3 && [regexp -all {Transient op started} $log] == 1
        && [regexp -all {Starting dynamic gmin stepping} $log] == 1
        && [string match "*trim search: no operating point*" $log]}

# The running point is solved from the searched state, then on the circuit
# loaded afresh, by transient and by gmin stepping: four solves after the
# search's own, each an operating point of one data row
set result [figures settle away_past away_past_1e-6_0 [list ".param vdd=1.55" ".param iload=0" ".param ramp=1e-6"]]
set log [run_log settle away_past_1e-6_0]
set searched [pick $result trim_solves]
set solves [regexp -all {No. of Data Rows : 1\n} $log]
set running [expr {$searched eq {} ? {} : $solves - $searched}]
check "away_past: settle.sp solves the running point $running times, refuses it away from regulation and prints no vout_error_mv" \
    {[pick $result vout_error_mv] eq {} && [pick $result trim_code] ne {} && $running == 4
        && [regexp -all {Reset re-loads circuit} $log] == 3 && [regexp -all {Transient op started} $log] == 1
        && [regexp -all {Starting dynamic gmin stepping} $log] == 1
        && [string match "*no regulating operating point*" $log]}
set result [figures startup runaway runaway [list ".param vdd=1.8"]]
set log [run_log startup runaway]
check "runaway: startup.sp runs three transients and prints no time_us" \
    {[pick $result time_us] eq {} && [regexp -all {Initial Transient Solution|transient initial conditions} $log] == 3
        && [string match "*a node left the rails by more than 1 V in every transient*" $log]}

# Check that a broken cell prints no start-up time
foreach name {misnamed garbled} {
    set result [figures startup $name $name [list ".param vdd=1.8"]]
    check "$name prints no time_us" {[pick $result time_us] eq {}}
}

# Check that a net lost from the divider voids both decks: the rail check
# names it, and the trim search, the first to solve, gives up
puts "a lost net"
foreach {deck parameters} {settle {".param vdd=1.55" ".param iload=0" ".param ramp=1e-6"} startup {".param vdd=1.8"}} {
    set result [figures $deck missing missing $parameters]
    set log [run_log $deck missing]
    check "missing: $deck.sp prints no figure, and the rail check finds no xdut.xdiv.tap31" \
        {[dict size $result] == 0 && [string match "*\nrail check: no net xdut.xdiv.tap31\n*" $log]
            && [string match "*trim search: no operating point*" $log]}
}

puts "start-up bench tests: $failures of $count failed"
exit [expr {$failures ? 1 : 0}]
