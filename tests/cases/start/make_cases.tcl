# Stand-in supplies for the start-up bench tests

set here [file dirname [file normalize [info script]]]
set ports "vin gnd vout sense trim0 trim1 trim2 trim3 trim4 wellsel"
set title "stand-in for the start-up bench test, not a design"

source [file join $here .. write_case.tcl]

# Set the shared values
# VOUT is a level source plus a small share of vin, so the running point at
# 1.55 V and the trim point at 1.8 V differ by 2.5 mV. The source gives its
# dc value to every operating point and its pwl to the uic transient.
set dc 1.2
set line 0.01

# Write one stand-in from its pwl points, each a {time volts} pair
# A time of the form ramp+X is written as an expression of the deck's ramp
# parameter, so the settle window moves with the row's ramp. A resistance
# puts rout between the source and vout. The nets that the benches' rail check
# reads come from rail_nets with every tap at half of sense: VOUT does not
# follow the code, so the trim search predicts code 31 from the taps, as it
# finds by solving, and a net named by missing is left out.
proc level_standin {name points {resistance {}} {missing {}}} {
    global dc line ports title
    set pwl {}
    foreach point $points {
        lassign $point time volts
        if {[string match ramp* $time]} {
            set time "{$time}"
        }
        lappend pwl $time [format %.10g $volts]
    }
    set output [expr {$resistance eq {} ? "vout" : "drive"}]
    set lines [list ".subckt supply $ports" \
        "vlevel level gnd dc $dc pwl([join $pwl])" \
        "eline $output level vin gnd $line"]
    if {$resistance ne {}} {
        lappend lines "rout drive vout $resistance"
    }
    lappend lines ".ends supply"
    write $name $title [rail_nets $lines {} {} $missing]
}

# Write a settle stand-in from its excursions after the ramp
# Each excursion is a triangle {start width millivolts}, its times in ms
# after the ramp, from and back to the dc level.
proc settle_standin {name excursions {resistance {}} {missing {}}} {
    global dc
    set points [list {0 0} [list ramp $dc]]
    foreach excursion $excursions {
        lassign $excursion start width millivolts
        foreach {offset volts} [list $start $dc [expr {$start + $width / 2}] [expr {$dc + $millivolts / 1e3}] \
                [expr {$start + $width}] $dc] {
            lappend points [list [format ramp+%.10ge-3 $offset] $volts]
        }
    }
    lappend points [list ramp+3e-3 $dc]
    level_standin settle_$name $points $resistance $missing
}

# Place the worst point just past and just inside each side of the 12 mV row
settle_standin past_low {{1.4 0.2 -12.05}}
settle_standin past_high {{1.4 0.2 12.05}}
settle_standin inside_low {{1.4 0.2 -11.95}}
settle_standin inside_high {{1.4 0.2 11.95}}

# Put a rise and a dip in the window, each the larger in turn
settle_standin high_larger {{1.2 0.2 8} {1.6 0.2 -5}}
settle_standin low_larger {{1.2 0.2 5} {1.6 0.2 -8}}

# Put large excursions just ahead of the window and just after it
# Only the -3 mV dip lies from 1 ms to 2 ms after the ramp.
settle_standin outside_window {{0.93 0.06 -50} {1.4 0.2 -3} {2.01 0.1 50}}

# Put 1 ohm behind vout, so that the load moves every figure
settle_standin loaded {{1.4 0.2 4}} 1

# Spike a node past the deck's 1 V margin over the rails before the window,
# high and low, and once just inside that margin
# The window's figure is 0 in all three. Past the margin the deck must take
# the run as thrown into the model's false state and print nothing.
settle_standin spike_inside {{0.4 0.1 1300}}
settle_standin runaway_high {{0.4 0.1 1400}}
settle_standin runaway_low {{0.4 0.1 -2250}}

# End the transient 0.3 V above the rails on a rise that stays inside the 1 V
# margin, which the deck must also refuse
settle_standin ending_high {{1.9 0.3 1000}}

# Hold the running point away from regulation: dead, then just past and just
# inside the 60 mV from 1.2 V that the deck allows, with the line share's
# 15.5 mV at VIN 1.55 V on top of the level
foreach {name level} {dead 0.5 away_past 1.2446 away_inside 1.2444} {
    set regulating $dc
    set dc $level
    settle_standin $name {}
    set dc $regulating
}

# Write a start-up stand-in that rises to the dc level by 10 us, then
# makes one excursion that returns to it
# The return falls fast to 1 mV outside the 1 % band and then slowly across
# it, so that VOUT enters the band for good at the entry time on a slope of
# its own. The band is 1 % of the final value at 1.8 V, level plus line
# share, and the pwl alone must come within that band of the dc level.
proc startup_standin {name peak millivolts entry {missing {}}} {
    global dc line
    set band [expr {0.01 * ($dc + $line * 1.8)}]
    set sign [expr {$millivolts > 0 ? 1 : -1}]
    set knee [expr {$entry - 2}]
    set back [expr {$knee + 2 * ($band + 1e-3) / 1e-3}]
    level_standin startup_$name [list {0 0} [list 10e-6 $dc] [list 30e-6 $dc] \
        [list [format %.10ge-6 $peak] [expr {$dc + $millivolts / 1e3}]] \
        [list [format %.10ge-6 $knee] [expr {$dc + $sign * ($band + 1e-3)}]] \
        [list [format %.10ge-6 $back] $dc]] {} $missing
}

# Enter the band from above and from below
startup_standin above 35 30 42
startup_standin below 35 -40 44

# Enter it just past and just inside the 50 us row
startup_standin past_limit 40 30 50.05
startup_standin inside_limit 40 -30 49.95

# Sag out of the band for the last 100 us
level_standin startup_ending_outside [list {0 0} [list 10e-6 $dc] [list 300e-6 $dc] [list 400e-6 [expr {$dc - 0.03}]]]

# Spike VOUT past the deck's 1 V margin over the rails after it has settled
level_standin startup_runaway [list {0 0} [list 10e-6 $dc] [list 100e-6 $dc] [list 101e-6 [expr {$dc + 1.7}]] \
    [list 102e-6 $dc] [list 500e-6 $dc]]

# Lose the divider's last tap from a case of each deck that otherwise prints
# its figure, so that the rail check fails on it
settle_standin missing {{1.4 0.2 -11.95}} {} tap31
startup_standin missing 35 30 42 tap31

# Write a supply under another name, and a cut-off one
foreach prefix {settle startup} {
    write ${prefix}_misnamed "$title, with the wrong subcircuit name" [list \
        ".subckt other_supply $ports" \
        "vlevel vout gnd 1.2" \
        ".ends other_supply"]
    write ${prefix}_garbled "$title, cut off" [list \
        ".subckt supply $ports" \
        "vlevel level gnd dc 1.2 pwl(0 0"]
}
