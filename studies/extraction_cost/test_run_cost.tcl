#!/usr/bin/env tclsh
# Extraction cost parsing tests

set here [file dirname [file normalize [info script]]]
source [file join $here run_cost.tcl]
source [file join $here .. .. tests check.tcl]

set work [file join $here .. .. build tests extraction_cost]
file delete -force $work
file mkdir $work

# write a file in the work folder and return its path
proc sample {name text} {
    global work
    set path [file join $work $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# return the message of a failing call, or {} when it succeeds
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return {}
}

puts "netlist counts"
set netlist [sample good.spice [join {
    "* The cells of bench sample"
    "* sample, extracted by Magic"
    ".subckt sample top bot gnd"
    "X0 top__t0 mid gnd sky130_fd_pr__res_xhigh_po_2p85 l=2.17"
    "X1 mid bot"
    "+ gnd sky130_fd_pr__res_xhigh_po_2p85 l=2.17"
    "Rw0 top top__n0 9.96"
    "Rw1 top__n0 top__t0 0.5"
    "Cw0 gnd top__n0 8.2e-15"
    ".ends sample"
    ""
} \n]]
set counts [cost::netlist_counts $netlist]
check "two devices" {[dict get $counts devices] == 2}
check "two parasitic resistors" {[dict get $counts resistors] == 2}
check "one parasitic capacitor" {[dict get $counts capacitors] == 1}
check "six nodes, ports included" {[dict get $counts nodes] == 6}
check "both resistors lie in net top" {[dict get $counts busiest] eq {top 2}}
set counts [cost::netlist_counts [sample bare.spice ".subckt bare a b\nXc a b sky130_fd_pr__cap_mim_m3_1\n.ends\n"]]
check "a device without parameters has two nodes" {[dict get $counts devices] == 1 && [dict get $counts nodes] == 2}
check "a netlist without resistors has no busiest net" {[dict get $counts busiest] eq {}}
check "a missing netlist fails" {[string match "no netlist*" [failure {cost::netlist_counts [file join $work none.spice]}]]}
check "an unknown element fails" \
    {[string match "cannot count*" [failure {cost::netlist_counts [sample q.spice ".subckt q a b c\nX1 a b sky130_fd_pr__res_generic_po\nQ1 a b c npn\n.ends\n"]}]]}
check "a cut resistor line fails" \
    {[string match "garbled*" [failure {cost::netlist_counts [sample cut.spice ".subckt cut a b\nX1 a b sky130_fd_pr__res_generic_po\nR1 a\n.ends\n"]}]]}
check "a netlist without a subcircuit fails" \
    {[string match "no subcircuit*" [failure {cost::netlist_counts [sample flat.spice "R1 a b 1k\n"]}]]}
check "a netlist of parasitics alone fails" \
    {[string match "no device*" [failure {cost::netlist_counts [sample empty.spice ".subckt empty a b\nR1 a b 1k\n.ends\n"]}]]}

puts "figures in logs"
set log [sample good.log "Circuit: * run at tt\nNo. of Data Rows : 1\ninl_lsb = 0.0441\nNote: done\n"]
check "a printed figure is read" {[cost::log_figure $log inl_lsb] == 0.0441}
check "trailing blanks are allowed" {[cost::log_figure [sample blank.log "cap_pf = 106.32  \n"] cap_pf] == 106.32}
check "a missing log fails" {[string match "no log*" [failure {cost::log_figure [file join $work none.log] inl_lsb}]]}
check "a log without the figure fails" {[string match "*has no figure*" [failure {cost::log_figure $log cap_pf}]]}
check "a garbled figure fails" \
    {[string match "*has no figure*" [failure {cost::log_figure [sample garbled.log "inl_lsb = nan(x)\n"] inl_lsb}]]}
check "a figure of nan fails" \
    {[string match "*has no figure*" [failure {cost::log_figure [sample nan.log "inl_lsb = nan\n"] inl_lsb}]]}
check "a figure cut short fails" \
    {[string match "*has no figure*" [failure {cost::log_figure [sample short.log "inl_lsb = \n"] inl_lsb}]]}

puts "time records"
set times [cost::read_times [sample good.time "0.212 0.196 0.012\n"]]
check "wall and user time are read" {[dict get $times wall] == 0.212 && [dict get $times user] == 0.196}
check "a missing record fails" {[string match "no time record*" [failure {cost::read_times [file join $work none.time]}]]}
check "an empty record fails" {[string match "garbled*" [failure {cost::read_times [sample empty.time ""]}]]}
check "a record in another format fails" \
    {[string match "garbled*" [failure {cost::read_times [sample other.time "real\t0m0.212s\nuser\t0m0.196s\n"]}]]}
check "a shell error in place of the record fails" \
    {[string match "garbled*" [failure {cost::read_times [sample error.time "bash: taskset: command not found\n"]}]]}

puts "rusage"
set usage_text [join {
    "Total elapsed time (seconds) = 0.386"
    "Netlist loading time = 0.325873"
    "Total iterations = 3"
    "Circuit Equations = 452"
    "Circuit original non-zeroes = 6799"
    "Circuit fill-in non-zeroes = 11858"
    "Total analysis time (seconds) = 0.0269872"
    "Matrix load time = 0.00380769"
    "Matrix reorder time = 0.0169013"
    "Matrix factor time = 0.00255495"
    "Matrix solve time = 2.4611E-04"
    ""
} \n]
set usage [cost::read_usage [sample usage.log $usage_text]]
check "equations and fill-in are read" {[dict get $usage equations] == 452 && [dict get $usage fillin] == 11858}
check "a time in E notation is read" {[dict get $usage solve] == 2.4611e-4}
check "the analysis time is read" {[dict get $usage analysis] == 0.0269872}
set expected [expr {1e3 * ((0.00380769 + 2.4611e-4) / 3 + 0.00255495 / 2)}]
check "one iteration spreads the factor time over the later iterations" \
    {abs([cost::iteration_cost $usage] - $expected) < 1e-9}
check "a run of one iteration fails" {[failure {cost::iteration_cost [dict replace $usage iterations 1]}] ne ""}
set cut [string map {"Matrix factor time = 0.00255495\n" ""} $usage_text]
check "a log without a factor time fails" \
    {[string match "*Matrix factor time*" [failure {cost::read_usage [sample cut_usage.log $cut]}]]}
set garbled [string map {"Circuit Equations = 452" "Circuit Equations = many"} $usage_text]
check "a garbled equation count fails" \
    {[string match "*Circuit Equations*" [failure {cost::read_usage [sample garbled_usage.log $garbled]}]]}

puts "statistics"
check "median of an odd count" {[cost::median {3 1 2}] == 2}
check "median of an even count" {[cost::median {4 1 3 2}] == 2.5}
check "an empty list fails" {[failure {cost::median {}}] ne ""}
check "summary gives the median and the range" {[cost::summary {0.3 0.1 0.2} %.1f] eq "0.2 (0.1 to 0.3)"}

puts "decks and modes"
set deck [sample run.sp "* run at tt\n.control\nop\necho \"x = 1\"\n.endc\n.end\n"]
cost::write_usage_deck $deck [file join $work usage.sp]
set copy [cost::read_file [file join $work usage.sp] deck]
check "rusage is put just ahead of .endc" {[string match "*echo \"x = 1\"\nrusage all\n.endc\n.end*" $copy]}
set deck [sample two.sp "* run at tt\n.control\nop\n.endc\n.control\necho \"x = 1\"\n.endc\n.end\n"]
cost::write_usage_deck $deck [file join $work two_usage.sp]
set copy [cost::read_file [file join $work two_usage.sp] deck]
check "rusage goes into the last control block" {[string match "*op\n.endc\n.control\necho \"x = 1\"\nrusage all\n.endc*" $copy]}
check "a deck without .endc fails" \
    {[string match "*has no .endc" [failure {cost::write_usage_deck [sample plain.sp "* t\nr1 a 0 1\n.end\n"] [file join $work plain_usage.sp]}]]}
check "an extracted netlist is taken as extracted" {[failure {cost::check_mode $netlist extracted}] eq ""}
check "an extracted netlist is not taken as the schematic" {[failure {cost::check_mode $netlist schematic}] ne ""}

puts "whole script without a build"
set fake [file join $work fake]
file mkdir [file join $fake studies extraction_cost]
file copy [file join $here run_cost.tcl] [file join $fake studies extraction_cost]
set status [catch {exec [info nameofexecutable] [file join $fake studies extraction_cost run_cost.tcl] 2>@1} output]
check "a checkout without build/ fails" {$status != 0 && [string match "error:*" $output]}
puts "  ([lindex [split $output \n] 0])"
set status [catch {exec [info nameofexecutable] [file join $here run_cost.tcl] -repeats 2 2>@1} output]
check "fewer than 3 repeats fail" {$status != 0 && [string match "*at least 3*" $output]}

set status [catch {exec [info nameofexecutable] [file join $here run_cost.tcl] -core x 2>@1} output]
check "a core that is not a number fails" {$status != 0 && [string match "*bad core*" $output]}

puts "$count checks, $failures failed"
exit [expr {$failures > 0}]
