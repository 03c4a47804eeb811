# String bench test on stand-in strings

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests check.tcl]
set cases [file join $root tests cases string_bench]
set work [file join $root build tests string_bench]
file delete -force $work
file mkdir $work

if {[auto_execok ngspice] eq ""} {
    puts "string_bench: FAIL ngspice is not on PATH"
    exit 1
}

# Run the deck on one stand-in: returns the printed figure, or {} with none
proc run {name} {
    global root cases work
    set channel [open [file join $root benches string.sp]]
    set deck [split [read $channel] \n]
    close $channel
    set path [file join $work $name.sp]
    set channel [open $path w]
    puts $channel [lindex $deck 0]
    puts $channel ".include [file join $cases $name.spice]"
    puts $channel [join [lrange $deck 1 end] \n]
    close $channel
    catch {exec ngspice -b $path 2>@1} output
    set channel [open [file join $work $name.log] w]
    puts $channel $output
    close $channel
    if {[regexp -line {^inl_lsb = (\S+)$} $output -> figure] && [string is double -strict $figure]} {
        return $figure
    }
    return {}
}

# Work out the largest tap error from the stand-in's resistors, for 1 V across
proc expected {name} {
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

# Compare the deck with the hand figure
foreach name {uniform first_high last_high early_worse late_worse past_limit} {
    set figure [run $name]
    set hand [expected $name]
    check "$name: deck $figure LSB, hand $hand LSB" {$figure ne {} && abs($figure - $hand) < 1.5e-4}
}
set figure [run past_limit]
check "past_limit prints $figure LSB, past the row's 0.25 LSB" {$figure ne {} && $figure > 0.25}
set figure [run open_tap]
check "open_tap prints $figure LSB, the 26 LSB step of a string cut below tap 6" {$figure ne {} && abs($figure - 26.0) < 1e-3}

# Refuse a missing cell and a cut-off one
foreach name {misnamed garbled} {
    set figure [run $name]
    check "$name prints no figure" {$figure eq {}}
}
puts "string bench tests: $failures of $count failed"
exit [expr {$failures ? 1 : 0}]
