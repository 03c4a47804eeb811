# Stand-in cells for the step and noise bench tests

set here [file dirname [file normalize [info script]]]
set ports "vin gnd vout sense trim0 trim1 trim2 trim3 trim4 wellsel"

source [file join $here .. write_case.tcl]

# Set VOUT by the trim code as the divider does
# The level falls 4 mV a code from 1.2613 V, so the trim search must settle
# on code 15 at 1.2013 V, 1.3 mV from 1.2 V against 2.7 mV at code 16.
set base 1.2613
set step 0.004
set trim [list "vbase base gnd $base" \
    "btrim level base v=-$step*(16*v(trim4)+8*v(trim3)+4*v(trim2)+2*v(trim1)+v(trim0))/1.8"]

# Weigh the divider's taps as the trim law asks
# The loop holds the selected tap at one level, so tap c lies in proportion
# to 1/VOUT at code c: 0.5 at code 16 and 0.5 VOUT16/VOUT_c at code c. The
# trim search then predicts code 15 exactly from its solve at code 16 and
# solves only codes 15, 16 and 14 after it.
set weights {}
for {set code 0} {$code < 32} {incr code} {
    lappend weights [expr {0.5 * ($base - 16 * $step) / ($base - $code * $step)}]
}

# Add the rail check's nets to a stand-in's lines with the trim law's taps
proc trimmed_rail_nets {lines {special {}} {missing {}}} {
    global weights
    rail_nets $lines $weights $special $missing
}

# Write one step stand-in: the level behind rout, and cout on vout
# With a lag the level also rises by rout times the load current through a
# low-pass of rlag and clag, so VOUT dips on the edge and then recovers. The
# load current is read by vmeter at the pin, so cout's current stays out of it.
# An early dip lowers the level by 100 mV from 1 to 2 us, before the step.
proc step_standin {name resistance capacitance {lag {}} {early 0}} {
    global ports trim
    set lines [concat [list ".subckt supply $ports"] $trim]
    set source level
    if {$early} {
        lappend lines "vearly early level dc 0 pwl(0 0 1u 0 1.1u -0.1 2u -0.1 2.1u 0)"
        set source early
    }
    if {$lag eq {}} {
        lappend lines "rout $source vout $resistance" "cout vout gnd $capacitance"
    } else {
        lappend lines "eboost boosted $source lag gnd [format %.8g [expr {$resistance / 1e3}]]" \
            "rout boosted out $resistance" "cout out gnd $capacitance" "vmeter out vout 0" \
            "flag gnd lag vmeter 1" "rlag lag gnd 1k" "clag lag gnd [format %.8g [expr {$lag / 1e3}]]"
    }
    lappend lines ".ends supply"
    write step_$name "stand-in for the step bench test, not a design" [trimmed_rail_nets $lines]
}

# Work out the dip of a lagged stand-in for rout 1 ohm, in V
# VOUT falls by rout times the load current through the high-pass of the lag
# and the low-pass of rout and cout (time constant tau). The load ramps 5 mA
# in 1 us, and the dip is taken at its deepest within 20 us of the edge's
# start, on a 1 ns grid.
proc lagged_dip {tau lag} {
    set worst 0.0
    for {set k 1} {$k <= 20000} {incr k} {
        set time [expr {$k * 1e-9}]
        set dip [ramp_response $time $tau $lag]
        if {$time > 1e-6} {
            set dip [expr {$dip - [ramp_response [expr {$time - 1e-6}] $tau $lag]}]
        }
        set worst [expr {max($worst, 5e3 * $dip)}]
    }
    return $worst
}

# Response of the lag's high-pass and a low-pass of tau to a unit ramp
proc ramp_response {time tau lag} {
    expr {$lag * (1 - ($lag * exp(-$time / $lag) - $tau * exp(-$time / $tau)) / ($lag - $tau))}
}

# Recover from a dip of about 30 mV, and just past and inside the row's 60 mV
# rout 1 ohm with cout 0.3 uF gives a low-pass of 0.3 us beside the 1 us lag.
set unit [lagged_dip 0.3e-6 1e-6]
foreach {name dip} {nominal 30e-3 past 60.05e-3 inside 59.95e-3} {
    set resistance [expr {$dip / $unit}]
    step_standin $name [format %.8g $resistance] [format %.8g [expr {0.3e-6 / $resistance}]] 1e-6
}

# Dip deeper before the step than after it, which the deck must not count
set resistance [expr {30e-3 / $unit}]
step_standin early [format %.8g $resistance] [format %.8g [expr {0.3e-6 / $resistance}]] 1e-6 1

# Let VOUT fall for the whole run through a 5 us low-pass, so the dip is the
# RC shape at the run's end
step_standin settle 10 0.5u

# Spike VOUT past the deck's 1 V margin over the rails after the step
write step_runaway "stand-in for the step bench test, not a design" [trimmed_rail_nets [concat [list ".subckt supply $ports"] $trim \
    [list "vspike spike level dc 0 pwl(0 0 15u 0 15.1u 1.7 15.2u 0)" "rout spike vout 1" "cout vout gnd 1n" ".ends supply"]]]

# Write one noise stand-in: a 100 ohm rout from the quiet level to vout, and
# cout on vout for the low-pass of the row's band
proc noise_standin {name capacitance} {
    global ports trim
    write noise_$name "stand-in for the noise bench test, not a design" [trimmed_rail_nets [concat \
        [list ".subckt supply $ports"] $trim [list "rout level vout 100" "cout vout gnd $capacitance" ".ends supply"]]]
}

# Place the corner at 1 kHz, at 30 Hz near the band's foot, and at 10 MHz
noise_standin mid 1.5915494u
noise_standin low 53.051648u
noise_standin flat 159.15494p

# Lift a divider tap far above vin once rout carries a load
# Tap 5 stands at ten times the fall of VOUT under 1.25 V: 0.45 to 0.53 V at
# codes 14 to 16 with no load, where the trim search passes, and 5.49 V at
# 5 mA, where rout's 0.5 V takes VOUT to 0.70 V, so the noise bench's own
# solve must try each method and print no noise figure. The prediction reads
# tap 5 only for code 5, and still finds code 15.
write noise_outside "a divider tap above vin under load" [trimmed_rail_nets [concat [list ".subckt supply $ports"] $trim \
    [list "rout level vout 100" "cout vout gnd 1.5915494u" ".ends supply"]] \
    [list "btap5 tap5 gnd v=10*(1.25-v(vout))"]]

# Lose fb from the mid noise stand-in, so that the rail check of both benches
# fails on a cell that otherwise solves
write stretch_missing "stand-in for the step and noise bench tests without fb, not a design" [trimmed_rail_nets \
    [concat [list ".subckt supply $ports"] $trim [list "rout level vout 100" "cout vout gnd 1.5915494u" ".ends supply"]] \
    {} fb]

# Write a supply under another name, and a cut-off one
write stretch_misnamed "the subcircuit has the wrong name" [list \
    ".subckt other_supply $ports" "rout vin vout 100" "cout vout gnd 1n" ".ends other_supply"]
write stretch_garbled "the subcircuit is cut off" [list ".subckt supply $ports" "vbase base gnd 1.2613" "rout level vout"]
