# Supply bench deck tests on stand-in cells

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests check.tcl]
set cases [file join $root tests cases supply]
set work [file join $root build tests supply_benches]
file delete -force $work
file mkdir $work

# Stop on a missing tool or deck
if {[auto_execok ngspice] eq ""} {
    puts "supply_benches: FAIL ngspice is not on PATH"
    exit 1
}
foreach deck {iq load dropout psrr} {
    if {![file readable [file join $root benches $deck.sp]]} {
        puts "supply_benches: FAIL cannot read benches/$deck.sp"
        exit 1
    }
}

signoff_spiceinit $work

# Run a deck on one stand-in: returns every printed figure as a dict
# Extra lines go in just before .end, where signoff puts its own parameters.
proc figures {deck name {extra {}}} {
    global root cases work
    set run ${deck}_$name[expr {$extra eq {} ? {} : {_extra}}]
    deck_figures [file join $root benches $deck.sp] $work $run [list ".include [file join $cases supply_$name.spice]"] $extra
}

# Read the log of one run
proc run_log {run} {
    global work
    return [read_text [file join $work $run.log]]
}

# Read a stand-in: the last word of each element line, and the params, up to
# the end of the supply and leaving out its instances
proc elements {name} {
    global cases
    set channel [open [file join $cases supply_$name.spice]]
    set result {}
    foreach line [split [read $channel] \n] {
        if {$line eq ".ends supply"} {
            break
        } elseif {[string match x* $line]} {
            continue
        } elseif {[regexp {^\.param (\w+)=(\S+)$} $line -> key value]} {
            dict set result $key [spice_number $value]
        } elseif {[regexp {^([a-z]\w*) .* (\S+)$} $line -> element value]} {
            dict set result $element [spice_number $value]
        }
    }
    close $channel
    return $result
}

# Work out every figure of a stand-in by formula, for a well select
# VOUT is the Thevenin level behind rout, shared with the divider on sense.
# The ripple path adds (x^2 + jx) / (1 + x^2) of vin to the reference.
proc hand {name wellsel} {
    set values [elements $name]
    dict with values {}
    set share [expr {$rdivider / ($rdivider + $rout)}]
    set slope [expr {$eamp * $eref + $eline + $ewell * $wellsel}]
    set level [expr {$eamp * $vbase}]
    foreach {key vin load} {noload 1.8 0 full 1.8 5e-3 18 1.8 5e-3 155 1.55 5e-3} {
        set vout($key) [expr {$share * ($level + $slope * $vin - $load * $rout)}]
    }
    set x [expr {2 * acos(-1) * 1e3 * $rhp * $chp}]
    set real [expr {$x ** 2 / (1 + $x ** 2)}]
    set imaginary [expr {$x / (1 + $x ** 2)}]
    set reference [expr {hypot($eref + $eripple * $real, $eripple * $imaginary)}]
    set output [expr {$share * hypot($slope + $eamp * $eripple * $real, $eamp * $eripple * $imaginary)}]
    return [dict create \
        iq_ua [expr {1e6 * ($vdd / $rsupply + $gwell * $wellsel * $vdd)}] \
        vout_noload_v $vout(noload) \
        vout_full_v $vout(full) \
        regulation_mv [expr {1e3 * abs($vout(full) - $vout(noload))}] \
        vout_18_v $vout(18) \
        vout_155_v $vout(155) \
        gate_155_v [expr {$egate * 1.55}] \
        vout_shift_pct [expr {100 * abs($vout(155) - $vout(18)) / $vout(18)}] \
        psrr_1k_db [expr {-20 * log10($output)}] \
        vref_1k_db [expr {-20 * log10($reference)}]]
}

# List the figures of each deck
set decks {iq {iq_ua} load {regulation_mv vout_noload_v vout_full_v}
    dropout {vout_shift_pct vout_18_v vout_155_v gate_155_v} psrr {psrr_1k_db vref_1k_db}}

# Compare every figure of every deck with the hand value
proc compare {name wellsel {extra {}}} {
    global decks printed
    set expected [hand $name $wellsel]
    foreach {deck names} $decks {
        set result [figures $deck $name $extra]
        foreach figure $names {
            set value [pick $result $figure]
            set want [dict get $expected $figure]
            check "$name, wellsel $wellsel: $deck $figure $value, hand [format %.6g $want]" \
                {$value ne {} && abs($value - $want) <= 1e-4 * abs($want)}
            set printed($name,$wellsel,$figure) $value
        }
    }
}

# Compare the nominal stand-in and one whose load and line steps raise VOUT
puts "nominal and rising"
compare nominal 1
compare rising 1
foreach {name sign} {nominal -1 rising 1} {
    set word [expr {$sign > 0 ? "raises" : "lowers"}]
    set step [expr {1e3 * ($printed($name,1,vout_full_v) - $printed($name,1,vout_noload_v))}]
    check "$name: the load $word VOUT ([format %.4g $step] mV) and regulation_mv is $printed($name,1,regulation_mv)" \
        {$step * $sign > 0 && $printed($name,1,regulation_mv) > 0}
    set step [expr {1e3 * ($printed($name,1,vout_155_v) - $printed($name,1,vout_18_v))}]
    check "$name: VIN 1.55 V $word VOUT ([format %.4g $step] mV) and vout_shift_pct is $printed($name,1,vout_shift_pct)" \
        {$step * $sign > 0 && $printed($name,1,vout_shift_pct) > 0}
}

# Check each figure just past its row
puts "past the rows"
foreach {name figure limit side} {iq_past iq_ua 60 above regulation_past regulation_mv 4 above
        psrr_past psrr_1k_db 40 below shift_past vout_shift_pct 1 above} {
    compare $name 1
    set value $printed($name,1,$figure)
    check "$name prints $figure $value, $side the row's $limit" \
        {$value ne {} && ($side eq "above" ? $value > $limit : $value < $limit)}
}

# Show that the deck's wellsel parameter reaches the pin
puts "well select"
compare well 1
compare well 0 [list ".param wellsel=0"]
foreach figure {iq_ua vout_18_v psrr_1k_db} {
    set high $printed(well,1,$figure)
    set low $printed(well,0,$figure)
    check "well: $figure is $high with wellsel 1 and $low with wellsel 0" {$high ne {} && $low ne {} && $high != $low}
}

# Check that a broken cell, a point outside the rails or a lost net prints nothing
puts "broken cells"
foreach name {misnamed garbled outside missing} {
    foreach {deck names} $decks {
        set result [figures $deck $name]
        check "$name: $deck prints no figure" {[dict size $result] == 0}
    }
}

# Check that a point outside the rails is solved four times, from the present
# state and then on the circuit loaded afresh, by source stepping, by
# transient and by gmin stepping, before the deck gives up
foreach {deck names} $decks {
    set log [run_log ${deck}_outside]
    set solves [regexp -all {No. of Data Rows : 1\n} $log]
    set transients [regexp -all {Transient op started} $log]
    set gmin [regexp -all {Starting dynamic gmin stepping} $log]
    set loads [regexp -all {Reset re-loads circuit} $log]
    check "outside: $deck gives up after $solves solves, one by transient ($transients), one by gmin stepping ($gmin), $loads loads" \
        {$solves == 4 && $transients == 1 && $gmin == 1 && $loads == 3 && [string match "*no operating point with the divider*" $log]}
}

# Check that the rail check names a lost net
foreach {deck names} $decks {
    set log [run_log ${deck}_missing]
    check "missing: $deck reports that xdut.xamp.first_b is lost" \
        {[string match "*rail check: no net xdut.xamp.first_b*" $log] && [string match "*no operating point with the divider*" $log]}
}

puts "supply bench tests: $failures of $count failed"
exit [expr {$failures ? 1 : 0}]
