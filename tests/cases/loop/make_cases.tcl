# Stand-in cells for the loop and slew bench tests

set here [file dirname [file normalize [info script]]]
set pi [expr {acos(-1)}]
set ports "vin gnd vout sense trim0 trim1 trim2 trim3 trim4 wellsel"

source [file join $here .. write_case.tcl]

# Write one loop: amplifier stages from fb to gate, then an exponential pass stage
# The nets that the benches' rail check reads come from rail_nets, the taps at
# half of sense, since the loop bench holds the code; a net named by missing
# is left out.
# Each stage is a VCVS of its gain followed by one passive section:
#   pole FREQUENCY RESISTANCE
#   peak FREQUENCY Q INDUCTANCE
#   notch FREQUENCY DEPTH INDUCTANCE
# The pass current is is exp(vgs/vt), so its gm is the DC current over vt and
# the output pole moves with the load as a real follower's does. The relative
# tolerance is tightened because at the default 1e-3 the operating point stops
# up to 0.5 mV short in vgs, which leaves gm 1 % off the hand figure.
proc loop_standin {name stages {cout 100p} {missing {}}} {
    global pi ports
    set lines [list ".param vdd=1.8" ".options reltol=1e-6" ".subckt supply $ports" \
        "vreference ref gnd 0.6" "rtop sense fb 400k" "rbottom fb gnd 400k"]
    set count [llength $stages]
    set input "ref fb"
    set k 0
    foreach stage $stages {
        incr k
        lassign $stage gain type frequency a b
        set output [expr {$k == $count ? "gate" : "n$k"}]
        lappend lines "e$k x$k gnd $input $gain"
        set w [expr {2 * $pi * $frequency}]
        switch $type {
            pole {
                lappend lines [format "rpole%d x%d %s %.6g" $k $k $output $a]
                lappend lines [format "cpole%d %s gnd %.6g" $k $output [expr {1 / ($w * $a)}]]
            }
            peak {
                set capacitance [expr {1 / ($w * $w * $b)}]
                lappend lines [format "rpeak%d x%d m%d %.6g" $k $k $k [expr {sqrt($b / $capacitance) / $a}]]
                lappend lines [format "lpeak%d m%d %s %.6g" $k $k $output $b]
                lappend lines [format "cpeak%d %s gnd %.6g" $k $output $capacitance]
            }
            notch {
                set capacitance [expr {1 / ($w * $w * $b)}]
                set impedance [expr {sqrt($b / $capacitance)}]
                lappend lines [format "rseries%d x%d %s %.6g" $k $k $output [expr {(1 - $a) * $impedance}]]
                lappend lines [format "rnotch%d %s m%d %.6g" $k $output $k [expr {$a * $impedance}]]
                lappend lines [format "lnotch%d m%d k%d %.6g" $k $k $k $b]
                lappend lines [format "cnotch%d k%d gnd %.6g" $k $k $capacitance]
            }
        }
        set input "$output gnd"
    }
    lappend lines "bpass vin vout i=4.54e-8*exp(min(v(gate)-v(vout),1)/0.05)" \
        "cout vout gnd $cout" "ibleed vout gnd 15u" ".ends supply"
    write loop_$name "stand-in for the loop bench test, not a design" [rail_nets $lines {} {} $missing]
}

# Place the second pole for about 60 deg, then for 44 deg, at 1 mA
loop_standin nominal {{100 pole 10 1e6} {20 pole 14976 1e3}}
loop_standin past_row {{100 pole 10 1e6} {20 pole 6689.2 1e3}}

# Put the output pole second, so the bleeder alone has less margin
loop_standin bleeder_worse {{100 pole 600 1e6} {10 pole 1e8 1e3}}

# Make the output pole dominant, so a load pushes the crossover into the amplifier pole
loop_standin bleeder_better {{20 pole 2e6 1e3}} 1n

# Bring the gain back above 0 dB with a peak past the first crossover
loop_standin late_peak {{200 pole 1000 1e6} {1 peak 300e3 4 1e-3}}

# Dip below 0 dB in a notch ahead of the last crossover
loop_standin early_dip {{600 pole 1000 1e6} {1 notch 100e3 0.1 1e-3} {1 pole 1e6 1e3}}

# Keep the gain below 0 dB, then above it up to 1 GHz
loop_standin below {{1 pole 1000 1e3}}
loop_standin above {{100 pole 1e10 1e3}} 1f

# Lose the first stage's first_b, so that each bench's rail check fails on a
# loop that otherwise solves as the nominal one does
loop_standin missing {{100 pole 10 1e6} {20 pole 14976 1e3}} 100p first_b

# Write a loop under another name, and a cut-off one
write loop_misnamed "the subcircuit has the wrong name" [list ".param vdd=1.8" ".subckt other_supply $ports" "rload vout gnd 1k" ".ends other_supply"]
write loop_garbled "the subcircuit is cut off" [list ".param vdd=1.8" ".subckt supply $ports" "vreference ref gnd 0.6" "rtop sense fb"]

# Write one slew stand-in: a switched current into the gate capacitance, with
# the rail check's nets from rail_nets and the one named by missing left out
# The gate follows the sign of the error at fb with a current of up or down,
# and vout follows the gate. The tanh is fully switched for any error over
# 5 mV, so the ramp is straight from 20 to 80 % of a move of a few hundred mV.
proc slew_standin {name up down {missing {}}} {
    global ports
    write slew_$name "stand-in for the slew bench test, not a design" [rail_nets [list \
        ".param vdd=1.8" ".subckt supply $ports" \
        "vreference ref gnd 0.6" "rtop sense fb 400k" "rbottom fb gnd 400k" \
        "bslew gnd gate i=${up}*(1+tanh(1000*(v(ref)-v(fb))))/2-${down}*(1-tanh(1000*(v(ref)-v(fb))))/2" \
        "cgate gate gnd 10p" "efollow vout gnd gate gnd 1" ".ends supply"] {} {} $missing]
}

# Set unequal rates both ways, and each just under the row's 0.2 V/us
slew_standin up_faster 5e-6 3e-6
slew_standin down_faster 3e-6 5e-6
slew_standin up_slow 1.98e-6 5e-6
slew_standin down_slow 5e-6 1.98e-6

# Lose first_b from the faster rise, so that the deck's rail check fails
slew_standin missing 5e-6 3e-6 first_b

# Hold the gate still, so the deck finds no edge to time
write slew_stuck "the gate is held at 1.2 V" [rail_nets [list ".param vdd=1.8" ".subckt supply $ports" \
    "vhold gate gnd 1.2" "efollow vout gnd gate gnd 1" ".ends supply"]]

# Write a slew stand-in under another name, and a cut-off one
write slew_misnamed "the subcircuit has the wrong name" [list ".param vdd=1.8" ".subckt other_supply $ports" "rload vout gnd 1k" ".ends other_supply"]
write slew_garbled "the subcircuit is cut off" [list ".param vdd=1.8" ".subckt supply $ports" "vreference ref gnd 0.6" "bslew gnd gate i="]
