# Stand-in cells for the bench tests

set here [file dirname [file normalize [info script]]]
set unit 3200.0

source [file join $here .. write_case.tcl]

# Write one string: segment resistances in ohm, taps left open by index
proc string_standin {name segments {open {}}} {
    set ports {}
    for {set k 0} {$k <= 32} {incr k} {
        lappend ports t$k
    }
    set lines [list ".subckt gallery_string [join $ports] gnd"]
    set k 0
    foreach value $segments {
        set low [expr {$k in $open ? "n$k" : "t$k"}]
        lappend lines [format "r%d %s t%d %.6g" $k $low [expr {$k + 1}] $value]
        incr k
    }
    lappend lines ".ends gallery_string"
    write string_$name "stand-in for the string bench test, not a design" $lines
}

# Change some segments of a uniform string by a factor each
proc scaled {changes} {
    global unit
    set values [lrepeat 32 $unit]
    foreach {k factor} $changes {
        lset values $k [expr {$unit * $factor}]
    }
    return $values
}

string_standin uniform [scaled {}]
string_standin first_high [scaled {0 1.1}]
string_standin last_high [scaled {31 1.1}]
string_standin early_worse [scaled {3 1.1 20 0.95}]
string_standin late_worse [scaled {3 0.95 20 1.1}]

# Place the first segment's error just past 0.25 LSB: 31 d / (32 R + d) = 0.2502
set d [expr {0.2502 * 32 * $unit / (31 - 0.2502)}]
string_standin past_limit [scaled [list 0 [expr {1 + $d / $unit}]]]
string_standin open_tap [scaled {}] {5}

# Write a string under another name, and a cut-off one
write string_misnamed "the subcircuit has the wrong name" {".subckt other_string a b" "r0 a b 1k" ".ends other_string"}
write string_garbled "the subcircuit is cut off" {".subckt gallery_string t0 t1 t2" "r0 t0 t1"}

# Write two-capacitor arrays: capacitances of a and b in pF
proc mim_standin {name a b} {
    write mim_$name "stand-in for the MIM bench test, not a design" \
        [list ".subckt gallery_mim a b bot" "ca a bot ${a}p" "cb b bot ${b}p" ".ends gallery_mim"]
}
mim_standin equal 3.636 3.636
mim_standin a_high 3.67236 3.636
mim_standin b_high 3.636 3.67236
mim_standin past_limit 3.636 3.6365818
write mim_misnamed "the subcircuit has the wrong name" {".subckt other_mim a b bot" "ca a bot 1p" ".ends other_mim"}

# Write output capacitors: capacitance in pF
proc cout_standin {name value} {
    write cout_$name "stand-in for the output capacitor bench test, not a design" \
        [list ".subckt gallery_cout top bot" "c0 top bot ${value}p" ".ends gallery_cout"]
}
cout_standin hundred 100
cout_standin short 99.9
write cout_misnamed "the subcircuit has the wrong name" {".subckt other_cout top bot" "c0 top bot 1p" ".ends other_cout"}

# Write reference cells for the level, drift, line and current deck
# A current source drives the level resistor, so the level drifts as its tc1
# and tc2. A VCVS adds a share of vin, and a capacitor from vin lifts the
# 1 kHz line figure above the DC one. Note that the capacitor current returns
# through rline, the VCVS and rlevel, so the AC source resistance is their sum.
proc vref_standin {name values} {
    set defaults {supply 180k level_current 10u level_resistor 60k tc1 2e-4 tc2 0 gain 1e-3 line_resistor 1meg line_capacitor 0.1p}
    set values [dict merge $defaults $values]
    dict with values {}
    write vref_$name "stand-in for the reference bench test, not a design" [list \
        ".param vdd=1.8" \
        ".subckt vref vin gnd vref nbias" \
        "rsupply vin gnd $supply" \
        "ilevel gnd level $level_current" \
        "rlevel level gnd $level_resistor tc1=$tc1 tc2=$tc2" \
        "eline line level vin gnd $gain" \
        "rline line vref $line_resistor" \
        "cline vin vref $line_capacitor" \
        "rbias nbias gnd 1meg" \
        ".ends vref"]
}
vref_standin nominal {}
vref_standin falling {tc1 -2e-4 gain -1e-3}
vref_standin curved_down {tc1 0 tc2 -5e-6}
vref_standin curved_up {tc1 0 tc2 5e-6}

# Place each figure just past its row: drift 30.3 mV, line 1.42 mV/V, current 12.1 uA
vref_standin drift_past [list level_current 20u tc1 [format %.6e [expr {0.0303 / (1.2 * 105)}]]]
vref_standin line_dc_past {gain 1.42e-3 line_capacitor 0.01p}
set x [expr {sqrt((1.42e-3 ** 2 - 1e-6) / (1 - 1.42e-3 ** 2))}]
vref_standin line_1k_past [list line_capacitor [format %.6gp [expr {1e12 * $x / (2 * acos(-1) * 1e3 * 1.06e6)}]]]
vref_standin current_past [list supply [format %.6e [expr {1.8 / 12.1e-6}]]]
write vref_misnamed "the subcircuit has the wrong name" {".param vdd=1.8" ".subckt other_vref vin gnd vref nbias" "r0 vin gnd 1meg" ".ends other_vref"}
write vref_garbled "the subcircuit is cut off" {".param vdd=1.8" ".subckt vref vin gnd vref nbias" "rsupply vin gnd"}

# Write reference cells for the start-up deck
# The undershoot is a vin-derived target through an RC low-pass. The overshoot
# couples the ramp into vref through a capacitor, with a resistor to a fixed
# level. That capacitor starts at the fixed level, so only the ramp moves vref.
proc undershoot_standin {name vdd ramp gain resistor capacitor} {
    write vref_startup_$name "stand-in for the reference start-up bench test, not a design" [list \
        ".param vdd=$vdd ramp=$ramp" \
        ".subckt vref vin gnd vref nbias" \
        "etarget target gnd vin gnd $gain" \
        "rfilter target vref $resistor" \
        "cfilter vref gnd $capacitor" \
        "rbias nbias gnd 1meg" \
        ".ends vref"]
}
proc overshoot_standin {name vdd ramp level resistor capacitor} {
    write vref_startup_$name "stand-in for the reference start-up bench test, not a design" [list \
        ".param vdd=$vdd ramp=$ramp" \
        ".subckt vref vin gnd vref nbias" \
        "vlevel level gnd $level" \
        "rhold level vref $resistor" \
        "ckick vin vref $capacitor ic=-$level" \
        "rbias nbias gnd 1meg" \
        ".ends vref"]
}
undershoot_standin under 1.55 1e-4 0.01 1meg 1n
undershoot_standin under_slow 1.55 1e-2 0.1 1meg 1n
overshoot_standin over 1.55 1e-3 0.6 250k 1n

# Place the error just past 1 mV either way
# The undershoot at 1 ms after the ramp is a fixed share of the target here,
# and the overshoot time constant is found by bisection.
set share [expr {10 * (exp(0.1) - 1) * exp(-1.1)}]
undershoot_standin under_past 1.55 1e-4 [format %.6g [expr {1.05e-3 / (1.55 * $share)}]] 1meg 1n
proc overshoot_error {tau ramp} {
    expr {1.55 * $tau / $ramp * (1 - exp(-$ramp / $tau)) * exp(-1e-3 / $tau)}
}
set low 0.1e-3
set high 0.3e-3
for {set k 0} {$k < 60} {incr k} {
    set middle [expr {($low + $high) / 2}]
    if {[overshoot_error $middle 1e-3] < 1.05e-3} {
        set low $middle
    } else {
        set high $middle
    }
}
overshoot_standin over_past 1.55 1e-3 0.6 [format %.6g [expr {$middle / 1e-9}]] 1n
write vref_startup_misnamed "the subcircuit has the wrong name" {".param vdd=1.55 ramp=1e-4" ".subckt other_vref vin gnd vref nbias" "r0 vin gnd 1meg" ".ends other_vref"}
write vref_startup_garbled "the subcircuit is cut off" {".param vdd=1.55 ramp=1e-4" ".subckt vref vin gnd vref nbias" "rfilter target vref"}
