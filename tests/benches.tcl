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

# Run a deck on one stand-in: returns the printed figure, or {} with none
proc run {deck name figure} {
    global root cases work
    set channel [open [file join $root benches $deck.sp]]
    set lines [split [read $channel] \n]
    close $channel
    set path [file join $work $name.sp]
    set channel [open $path w]
    puts $channel [lindex $lines 0]
    puts $channel ".include [file join $cases $name.spice]"
    puts $channel [join [lrange $lines 1 end] \n]
    close $channel
    catch {exec ngspice -b $path 2>@1} output
    set channel [open [file join $work $name.log] w]
    puts $channel $output
    close $channel
    if {[regexp -line "^$figure = (\\S+)\$" $output -> value] && [string is double -strict $value]} {
        return $value
    }
    return {}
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

puts "bench tests: $failures of $count failed"
exit [expr {$failures ? 1 : 0}]
