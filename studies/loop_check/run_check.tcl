# Loop gain by two methods

set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here .. ..]]
source [file join $root tests check.tcl]
set work [expr {$argc ? [file normalize [lindex $argv 0]] : [file join $root build studies loop_check]}]
file delete -force $work
file mkdir $work

if {[auto_execok ngspice] eq "" || ![info exists env(PDK_ROOT)]} {
    puts "loop check: FAIL needs ngspice on PATH and PDK_ROOT set"
    exit 1
}
signoff_spiceinit $work

# Run a deck with lines put ahead of its body and after it: returns the figures
proc run {deck name ahead after} {
    global root work
    deck_figures [file join $root $deck] $work $name $ahead $after
}

# Set up the stand-in and the block at tt, VIN 1.8 V and 1 mA
# The block's models and cells are loaded as signoff loads them.
set standin [list ".include [file join $root tests cases loop loop_nominal.spice]"]
set block [list ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" \
    ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" ".temp 27"]
foreach cell {vref erramp passdev divider cout supply} {
    lappend block ".include [file join $root netlist $cell.spice]"
}
set load [list ".param vdd=1.8" ".param iload=1e-3"]

# Compare the Tian probe with the broken loop on each
set failures 0
foreach {name ahead} [list standin $standin supply $block] {
    puts "$name at VIN 1.8 V and 1 mA"
    set probe [run benches/loop.sp ${name}_probe $ahead $load]
    set broken [run studies/loop_check/loop_break.sp ${name}_break $ahead $load]
    set margins [list [pick $probe phase_margin_deg] [pick $broken phase_margin_deg]]
    set crossovers [list [pick $probe crossover_hz] [pick $broken crossover_hz]]
    if {{} in [concat $margins $crossovers]} {
        puts "  FAIL a run printed no figure (logs in $work)"
        incr failures
        continue
    }
    lassign $margins tian plain
    puts [format "  phase margin: probe %.2f deg, broken loop %.2f deg" $tian $plain]
    if {abs($tian - $plain) > 3} {
        puts "  FAIL the margins differ by more than 3 deg"
        incr failures
    }
    lassign $crossovers tian plain
    puts [format "  crossover: probe %.5g Hz, broken loop %.5g Hz" $tian $plain]
    if {abs($tian - $plain) > 0.1 * $tian} {
        puts "  FAIL the crossovers differ by more than 10 %"
        incr failures
    }
}
puts [expr {$failures ? "loop check: $failures failed" : "loop check: passed"}]
exit [expr {$failures ? 1 : 0}]
