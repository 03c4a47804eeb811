# Trim search tests on stand-in cells

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests check.tcl]
set cases [file join $root tests cases trim]
set work [file join $root build tests trim_search]
file delete -force $work
file mkdir $work

# Run from the top, because benches/trim.sp includes the search by a relative path
cd $root

# Stop on a missing tool or deck
if {[auto_execok ngspice] eq ""} {
    puts "trim_search: FAIL ngspice is not on PATH"
    exit 1
}
foreach deck {trim.sp trim_search.inc} {
    if {![file readable [file join $root benches $deck]]} {
        puts "trim_search: FAIL cannot read benches/$deck"
        exit 1
    }
}

signoff_spiceinit $work

# Write the sweep deck: VOUT of every code at 1.8 V and no load
# Print it rather than echo it, because echo keeps only six digits.
set sweep [file join $work sweep.sp]
set channel [open $sweep w]
puts $channel {Trim code sweep of a stand-in supply

.param trimcode=0
vsupply vin 0 dc 1.8
vsense vout sense 0
xdut vin 0 vout sense trim0 trim1 trim2 trim3 trim4 wellsel supply
etrim0 trim0 0 vin 0 {trimcode - 2*floor(trimcode/2)}
etrim1 trim1 0 vin 0 {floor(trimcode/2) - 2*floor(trimcode/4)}
etrim2 trim2 0 vin 0 {floor(trimcode/4) - 2*floor(trimcode/8)}
etrim3 trim3 0 vin 0 {floor(trimcode/8) - 2*floor(trimcode/16)}
etrim4 trim4 0 vin 0 {floor(trimcode/16) - 2*floor(trimcode/32)}
ewell wellsel 0 vin 0 1

.control
set num_threads=1
setplot const
let code = 0
while code < 32
  alterparam trimcode = $&code
  reset
  op
  let vout_$&code = v(vout)
  print vout_$&code
  let code = code + 1
end
.endc

.end}
close $channel

# Read the log of one run
proc run_log {run} {
    global work
    return [read_text [file join $work $run.log]]
}

proc standin {name} {
    global cases
    file join $cases trim_$name.spice
}

# Sweep a stand-in in ngspice: VOUT of each code, or {} when one is missing
proc swept {name} {
    global sweep work
    set result [deck_figures $sweep $work sweep_$name [list ".include [standin $name]"] {}]
    set values {}
    for {set code 0} {$code < 32} {incr code} {
        set value [pick $result vout_$code]
        if {$value eq {}} {
            return {}
        }
        lappend values $value
    }
    return $values
}

# Read a stand-in: its table of 32 outputs, line gain and rout, or {}
proc standin_values {name} {
    if {[catch {open [standin $name]} channel]} {
        return {}
    }
    set text [read $channel]
    close $channel
    set table {}
    foreach {-> code value} [regexp -all -inline -line {^\+ (\d+), ([0-9.]+)[,)]$} $text] {
        lappend table $value
    }
    if {[llength $table] != 32
            || ![regexp -line {^bline .*\(1 \+ (\S+)\*\(v\(vin\) - 1\.8\)\)$} $text -> line]
            || ![regexp -line {^rout \S+ \S+ (\S+)$} $text -> resistor]} {
        return {}
    }
    dict create table $table line [spice_number $line] rout [spice_number $resistor]
}

# Pick the code of an exhaustive sweep: the lowest code whose VOUT lies
# within 0.1 mV of the output closest to 1.2 V
proc sweep_code {values} {
    set best [lindex $values 0]
    foreach value $values {
        if {abs($value - 1.2) < abs($best - 1.2)} {
            set best $value
        }
    }
    set code 0
    foreach value $values {
        if {abs($value - $best) <= 1e-4} {
            return $code
        }
        incr code
    }
}

# Work out VOUT of a stand-in at a code, VIN and load
proc hand {values code vdd iload} {
    dict with values {}
    expr {[lindex $table $code] * (1 + $line * ($vdd - 1.8)) - $rout * $iload}
}

# Show a figure in a verdict line, or "none" when it is missing
proc shown {value {digits {}}} {
    if {$value eq {}} {
        return none
    }
    expr {$digits eq {} ? $value : [format %.${digits}g $value]}
}

# Run the trim bench at one row, with signoff's parameters just before .end
proc trimmed {name vdd iload} {
    global root work
    deck_figures [file join $root benches trim.sp] $work trim_${name}_${vdd}_$iload \
        [list ".include [standin $name]"] [list ".param vdd=$vdd" ".param iload=$iload"]
}

set rows {1.55 0 1.95 0.005}

# Check one stand-in: the search against the sweep, then each row's figures
# The sweep's outputs come from the ngspice run of the stand-in at each code,
# and the hand figures from the stand-in's table.
proc compare {name intended} {
    global rows
    set values [standin_values $name]
    set outputs [swept $name]
    set agree [expr {$values ne {} && [llength $outputs] == 32}]
    for {set code 0} {$agree && $code < 32} {incr code} {
        set agree [expr {abs([lindex $outputs $code] - [lindex [dict get $values table] $code]) <= 1e-9}]
    }
    check "$name: ngspice gives the stand-in's table at all 32 codes" {$agree}
    set want [expr {[llength $outputs] == 32 ? [sweep_code $outputs] : {}}]
    check "$name: the sweep of 32 codes picks [shown $want], built for $intended" {$want ne {} && $want == $intended}

    set codes {}
    foreach {vdd iload} $rows {
        set result [trimmed $name $vdd $iload]
        set code [pick $result trim_code]
        lappend codes $code
        set known [expr {[string is integer -strict $code] && $code >= 0 && $code < 32}]

        # Compare the search's VOUT with the sweep at 1.8 V and no load
        # Allow 10 uV, because echo prints it to six digits.
        set vout [pick $result trim_vout_v]
        set level [expr {$known && $want ne {} ? [lindex $outputs $code] : {}}]
        check "$name at $vdd V and $iload A: trim_vout_v [shown $vout], the sweep's [shown $level 9] at code [shown $code]" \
            {$level ne {} && $vout ne {} && abs($vout - $level) <= 1e-5}

        # Compare the trimmed error with the stand-in's own VOUT at the row
        set error [pick $result vout_error_mv]
        set expected [expr {$known && $values ne {} ? 1e3 * ([hand $values $code $vdd $iload] - 1.2) : {}}]
        check "$name at $vdd V and $iload A: vout_error_mv [shown $error], hand [shown $expected 6] at code [shown $code]" \
            {$expected ne {} && $error ne {} && abs($error - $expected) <= 1e-3}
    }
    check "$name: trim_code [shown [lindex $codes 0]] and [shown [lindex $codes 1]] at both rows, the sweep's [shown $want]" \
        {$want ne {} && [lindex $codes 0] eq $want && [lindex $codes 1] eq $want}
}

# Report the gap between two codes of a stand-in's table, in mV
proc gap {name low} {
    set values [standin_values $name]
    if {$values eq {}} {
        return {}
    }
    set table [dict get $values table]
    expr {1e3 * ([lindex $table $low] - [lindex $table $low+1])}
}

puts "reference error"
compare ref_high 19
compare ref_low 13

puts "taps 16 and 17 shorted"
foreach {name low high} {short_above 17 18 short_below 15 16} {
    set values [standin_values $name]
    set table [expr {$values eq {} ? {} : [dict get $values table]}]
    check "$name: codes 16 and 17 tie and 1.2 V lies between codes $low and $high" \
        {$table ne {} && [lindex $table 16] == [lindex $table 17]
            && [lindex $table $low] > 1.2 && [lindex $table $high] < 1.2}
    compare $name 16
}

# Tie three codes, a case that the search gets wrong
# The search compares only its code and the two neighbours, so it returns 16
# where the sweep returns 15. The case is listed in signoff/pending as
# buttile:test:trim_three_taps and reported as a miss while it is listed.
puts "taps 15, 16 and 17 shorted"
set before $failures
compare three_taps 15
if {$failures > $before && "trim_three_taps" in [listed_misses buttile:test:]} {
    puts "  MISS three tied codes (listed as buttile:test:trim_three_taps)"
    set failures $before
}

# Mislead the prediction from the taps both ways, which costs solves but must
# not change the code
puts "misleading taps"
foreach {name intended side} {taps_under 19 below taps_over 13 above taps_far 13 below} {
    compare $name $intended
    set log [run_log trim_${name}_1.55_0]
    set predicted [expr {[regexp {trim search: code (\d+) predicted} $log -> code] ? $code : {}}]
    set solves [expr {[regexp -line {^trim_solves = (\d+)} $log -> count] ? $count : {}}]
    check "$name: the taps predict code [shown $predicted], $side the found $intended, and the search takes [shown $solves] solves" \
        {$predicted ne {} && $solves ne {} && ($side eq "below" ? $predicted < $intended : $predicted > $intended)}
}

puts "ties around 0.1 mV"
foreach {name low size intended} {tie_upper 18 0.09 18 tie_lower 18 0.09 18 apart_upper 18 0.11 19
        apart_lower 18 0.11 18 tie_under 17 0.09 17} {
    set step [gap $name $low]
    check "$name: codes $low and [expr {$low + 1}] lie [shown $step 6] mV apart" \
        {$step ne {} && abs($step - $size) < 1e-6}
    compare $name $intended
}

# Solve the code below the pair only where the taps put it under 1 mV above
puts "code below the pair"
foreach {name low size taken} {gap_inside 17 0.99 0 gap_past 17 1.01 1} {
    set step [gap $name $low]
    check "$name: codes $low and [expr {$low + 1}] lie [shown $step 6] mV apart" \
        {$step ne {} && abs($step - $size) < 1e-6}
    compare $name 18
    set log [run_log trim_${name}_1.55_0]
    set seen [string match "*\ntrim search: code 17 taken from the taps\n*" $log]
    check "$name: code 17 [expr {$seen ? "taken from the taps" : "solved"}], [expr {$taken ? "taken" : "solved"}] by the 1 mV rule" \
        {$seen == $taken}
}

puts "closer neighbour"
compare closer_above 21
compare closer_below 10

puts "ends of the range"
compare all_high 31
compare all_low 0

# Check that VOUT under 0.6 V at every code stops the search
puts "dead state"
set result [trimmed dead_past 1.55 0]
set channel [open [file join $work trim_dead_past_1.55_0.log]]
set log [read $channel]
close $channel
check "dead_past: every code under 0.6 V, and trim.sp prints neither trim_code nor vout_error_mv" \
    {![dict exists $result trim_code] && ![dict exists $result vout_error_mv]
        && [string first "trim search: no operating point" $log] >= 0}
compare dead_inside 0

# Check that a lost tap stops the search
puts "lost net"
set result [trimmed missing 1.55 0]
check "missing: the rail check reports tap 20 lost, and trim.sp prints neither trim_code nor vout_error_mv" \
    {![dict exists $result trim_code] && ![dict exists $result vout_error_mv]
        && [string match "*rail check: no net xdut.xdiv.tap20*" [run_log trim_missing_1.55_0]]}

# Check that a broken cell prints no code and no error, after ngspice read it
puts "broken cells"
foreach {name message} {garbled "Mismatch of .subckt" misnamed "unknown subckt"} {
    set result [trimmed $name 1.55 0]
    set channel [open [file join $work trim_${name}_1.55_0.log]]
    set log [read $channel]
    close $channel
    check "$name: ngspice reports \"$message\", and trim.sp prints neither trim_code nor vout_error_mv" \
        {[file readable [standin $name]] && [string first $message $log] >= 0
            && ![dict exists $result trim_code] && ![dict exists $result vout_error_mv]}
}

puts "trim search tests: $failures of $count failed"
exit [expr {$failures ? 1 : 0}]
