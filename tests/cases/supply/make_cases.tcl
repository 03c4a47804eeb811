# Stand-in supply cells for the supply bench tests

set here [file dirname [file normalize [info script]]]
set pi [expr {acos(-1)}]

source [file join $here .. write_case.tcl]

# Set the stand-in values, which each case may override
# The reference is a level plus a share of vin, and a high-pass share that
# makes the 1 kHz figures differ from DC. The output is an amplified copy with
# its own line and well-select shares, behind rout and loaded by the divider.
# The pin resistors draw current from trim4 and wellsel, which iq_ua must not
# count, and gwell makes the VIN current depend on wellsel.
set defaults {
    supply 45k base 0.59 ref_gain 1e-3 ref_ripple 1e-3 amp_gain 2 line_gain 1e-3
    well_gain 0 well_conductance 0 out_resistor 0.4 divider 850k gate_gain 0.8
    ripple_capacitor 1n ripple_resistor 159.155k pin_resistor 100k
}

# Write one stand-in supply from its values, with tap lines and a lost net
# passed on to rail_nets
proc supply_standin {name values {special {}} {missing {}}} {
    global defaults
    set values [dict merge $defaults $values]
    dict with values {}
    write supply_$name "stand-in for the supply bench test, not a design" [rail_nets [list \
        ".param vdd=1.8" \
        ".subckt supply vin gnd vout sense trim0 trim1 trim2 trim3 trim4 wellsel" \
        "rsupply vin gnd $supply" \
        "gwell vin gnd wellsel gnd $well_conductance" \
        "chp vin hp $ripple_capacitor" \
        "rhp hp gnd $ripple_resistor" \
        "vbase base gnd $base" \
        "eref level base vin gnd $ref_gain" \
        "eripple vref level hp gnd $ref_ripple" \
        "eamp drive gnd vref gnd $amp_gain" \
        "eline line drive vin gnd $line_gain" \
        "ewell well line wellsel gnd $well_gain" \
        "rout well vout $out_resistor" \
        "rdivider sense gnd $divider" \
        "egate gate gnd vin gnd $gate_gain" \
        "rtrim4 trim4 gnd $pin_resistor" \
        "rwell wellsel gnd $pin_resistor" \
        ".ends supply"] {} $special $missing]
}

# Read a SPICE value with a scale suffix
proc value {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    set suffix [string index $text end]
    if {[dict exists $scales $suffix]} {
        return [expr {[string range $text 0 end-1] * [dict get $scales $suffix]}]
    }
    return $text
}

# Look up one value of a stand-in, default or given
proc get {values key} {
    global defaults
    value [dict get [dict merge $defaults $values] $key]
}

supply_standin nominal {}

# Raise VOUT with the load and at low VIN
supply_standin rising {out_resistor -0.4 line_gain -4e-3}

# Make VOUT and the VIN current follow the well select
supply_standin well {well_gain 0.01 well_conductance 5u}

# Place iq_ua at 60.05 uA, past the row's 60 uA
supply_standin iq_past [list supply [format %.8g [expr {1.8 / 60.05e-6}]]]

# Place regulation_mv at 4.002 mV: 5 mA times rout in parallel with the divider
set divider [get {} divider]
set parallel [expr {4.002e-3 / 5e-3}]
supply_standin regulation_past [list out_resistor [format %.8g [expr {$parallel * $divider / ($divider - $parallel)}]]]

# Place psrr_1k_db at 39.98 dB by the line share
# The high-pass share is (x^2 + jx) / (1 + x^2) of the ripple, with x = w R C.
set x [expr {2 * $pi * 1e3 * [get {} ripple_resistor] * [get {} ripple_capacitor]}]
set real [expr {$x ** 2 / (1 + $x ** 2)}]
set imaginary [expr {$x / (1 + $x ** 2)}]
set share [expr {$divider / ($divider + [get {} out_resistor])}]
set ripple [expr {[get {} amp_gain] * [get {} ref_ripple]}]
set target [expr {10 ** (-39.98 / 20) / $share}]
set flat [expr {sqrt($target ** 2 - ($ripple * $imaginary) ** 2) - $ripple * $real}]
supply_standin psrr_past [list line_gain [format %.8g [expr {$flat - [get {} amp_gain] * [get {} ref_gain]}]]]

# Place vout_shift_pct at 1.002 % by the line share
# VOUT is share (amp base + s vin - I rout), with s the whole line share, so a
# shift of p from 1.8 V to 1.55 V needs s = p (amp base - I rout) / (0.25 - 1.8 p).
set p 1.002e-2
set slope [expr {$p * ([get {} amp_gain] * [get {} base] - 5e-3 * [get {} out_resistor]) / (0.25 - 1.8 * $p)}]
supply_standin shift_past [list line_gain [format %.8g [expr {$slope - [get {} amp_gain] * [get {} ref_gain]}]]]

# Hold one divider tap above the rail, as a false operating point would
# Every deck must then try each solving method and print no figure.
supply_standin outside {} [list "etap5 tap5 gnd vin gnd 1.2"]

# Leave out one first-stage net, which the rail check must not pass over
supply_standin missing {} {} first_b

# Write a supply under another name, and a cut-off one
write supply_misnamed "the subcircuit has the wrong name" [list \
    ".param vdd=1.8" \
    ".subckt other_supply vin gnd vout sense trim0 trim1 trim2 trim3 trim4 wellsel" \
    "rsupply vin gnd 45k" \
    "rout vin vout 1k" \
    ".ends other_supply"]
write supply_garbled "the subcircuit is cut off" [list \
    ".param vdd=1.8" \
    ".subckt supply vin gnd vout sense trim0 trim1 trim2 trim3 trim4 wellsel" \
    "rsupply vin gnd"]
