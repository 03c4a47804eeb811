# Stand-in supply cells for the trim search test

set here [file dirname [file normalize [info script]]]
set ports "vin gnd vout sense trim0 trim1 trim2 trim3 trim4 wellsel"

source [file join $here .. write_case.tcl]

# Set the divider: 0.85 Mohm in all, 31 segments of 3.2 kohm, and a bottom
# resistor that puts code 16 at exactly 1.2 V with the 595.77 mV reference
set vref 0.59577
set total 0.85e6
set segment 3.2e3
set bottom [expr {$total * $vref / 1.2 - 16 * $segment}]
set top [expr {$total - $bottom - 31 * $segment}]
set line_gain 2e-3
set out_resistor 0.5

# List the 31 segments, with changes given as pairs of index and resistance
proc segments {{changes {}}} {
    global segment
    set values [lrepeat 31 $segment]
    foreach {code value} $changes {
        lset values $code $value
    }
    return $values
}

# Work out the resistance below the tap of a code
proc below {segments code} {
    global bottom
    expr {$bottom + [tcl::mathop::+ 0.0 {*}[lrange $segments 0 $code-1]]}
}

# Work out VOUT at every code for a reference error
proc outputs {segments error} {
    global vref bottom top
    set whole [expr {$bottom + $top + [tcl::mathop::+ {*}$segments]}]
    set result {}
    for {set code 0} {$code < 32} {incr code} {
        lappend result [expr {$vref * (1 + $error) * $whole / [below $segments $code]}]
    }
    return $result
}

# Find the reference error that puts 1.2 V a fraction of the way down from
# the output of a code to the output of the next
proc placed {segments code fraction} {
    set values [outputs $segments 0]
    set high [lindex $values $code]
    set low [lindex $values $code+1]
    expr {1.2 / ($high - $fraction * ($high - $low)) - 1}
}

# Work out the tap weights of a divider, each tap's share of VOUT
proc weights {segments} {
    global bottom top
    set whole [expr {$bottom + $top + [tcl::mathop::+ {*}$segments]}]
    set result {}
    for {set code 0} {$code < 32} {incr code} {
        lappend result [expr {[below $segments $code] / $whole}]
    }
    return $result
}

# Write one stand-in supply from its segments and reference error
# A pin reads high above half of vin. The table holds VOUT at 1.8 V and no
# load, and a small line share and rout make the trimmed rows differ. The
# taps follow the stand-in's own divider unless other segments are given for
# them, which misleads the search's prediction, and a net named by missing is
# left out.
proc trim_standin {name segments error {tap_segments {}} {missing {}}} {
    global ports line_gain out_resistor
    if {$tap_segments eq {}} {
        set tap_segments $segments
    }
    set points {}
    set code 0
    foreach value [outputs $segments $error] {
        lappend points [format "+ %d, %.10f%s" $code $value [expr {$code < 31 ? "," : ")"}]]
        incr code
    }
    set decode {}
    foreach bit {0 1 2 3 4} {
        lappend decode "[expr {1 << $bit}]*u(v(trim$bit) - 0.5*v(vin))"
    }
    write trim_$name "stand-in for the trim test, not a design" [rail_nets [list \
        ".param vdd=1.8" \
        ".subckt supply $ports" \
        "bcode code gnd v = [join $decode { + }]" \
        "btable table gnd v = pwl(v(code)," \
        {*}$points \
        "bline level gnd v = v(table)*(1 + $line_gain*(v(vin) - 1.8))" \
        "rout level vout $out_resistor" \
        ".ends supply"] [weights $tap_segments] {} $missing]
}

# Move the reference by 2 % either way
trim_standin ref_high [segments] 0.02
trim_standin ref_low [segments] -0.02

# Short taps 16 and 17, with 1.2 V a third of a step below the tied output
# and then a third of a step above it
set shorted [segments {16 0}]
trim_standin short_above $shorted [placed $shorted 17 [expr {1 / 3.0}]]
trim_standin short_below $shorted [placed $shorted 15 [expr {2 / 3.0}]]

# Short taps 15, 16 and 17, with 1.2 V a third of a step below the tied output
set three [segments {15 0 16 0}]
trim_standin three_taps $three [placed $three 17 [expr {1 / 3.0}]]

# Shrink the segment above a code so that its output lies a mV above 1.2 V
# and the next code's d mV lower
# With A the resistance below the code's tap and W the string without the
# segment, the segment is d A / (1.2 + a - d) and the reference is set to
# (1.2 + a) A / (W + segment).
proc near_tie {name code a d} {
    set a [expr {$a * 1e-3}]
    set d [expr {$d * 1e-3}]
    set values [segments]
    set under [below $values $code]
    set resistance [expr {$d * $under / (1.2 + $a - $d)}]
    lset values $code $resistance
    set level [lindex [outputs $values 0] $code]
    trim_standin $name $values [expr {(1.2 + $a) / $level - 1}]
}

# Place codes 18 and 19 0.09 mV apart, then 0.11 mV apart, with 1.2 V 0.03 mV
# from the output of code 19 (19 best) or of code 18 (18 best)
near_tie tie_upper 18 0.06 0.09
near_tie tie_lower 18 0.03 0.09
near_tie apart_upper 18 0.08 0.11
near_tie apart_lower 18 0.03 0.11

# Place codes 17 and 18 0.09 mV apart with 18 best, so the tie reaches the
# lower neighbour of the code that the bits find
near_tie tie_under 17 0.12 0.09

# Place code 17 0.99 mV, then 1.01 mV, above code 18, which lies 0.05 mV
# above 1.2 V, either side of the 1 mV under which the search solves the
# code below the pair rather than take it from the taps
near_tie gap_inside 17 1.04 0.99
near_tie gap_past 17 1.06 1.01

# Place 1.2 V 30 % of a step below code 21, and 70 % below code 9
trim_standin closer_above [segments] [placed [segments] 21 0.3]
trim_standin closer_below [segments] [placed [segments] 9 0.7]

# Give the taps segments three times too long, so the prediction falls short
# of code 19 and then of code 13, and a third as long, so it overshoots code 13
set long [lrepeat 31 [expr {3 * $segment}]]
trim_standin taps_under [segments] 0.02 $long
trim_standin taps_over [segments] -0.02 $long
trim_standin taps_far [segments] -0.02 [lrepeat 31 [expr {$segment / 3}]]

# Leave out tap 20, which the rail check must report
trim_standin missing [segments] 0.02 {} tap20

# Keep every code above 1.2 V, then every code below it
trim_standin all_high [segments] 0.13
trim_standin all_low [segments] -0.14

# Hold every code just under 0.6 V, which the search takes for a dead state,
# then every code just over it
set nominal [outputs [segments] 0]
trim_standin dead_past [segments] [expr {0.599 / [lindex $nominal 0] - 1}]
trim_standin dead_inside [segments] [expr {0.601 / [lindex $nominal 31] - 1}]

# Write a supply under another name, and a cut-off one
write trim_misnamed "stand-in for the trim test with the wrong subcircuit name, not a design" [list \
    ".param vdd=1.8" \
    ".subckt other_supply $ports" \
    "rout vin vout 1k" \
    ".ends other_supply"]
write trim_garbled "stand-in for the trim test with the subcircuit cut off, not a design" [list \
    ".param vdd=1.8" \
    ".subckt supply $ports" \
    "bcode code gnd v = u(v(trim0) - 0.5*v(vin))" \
    "btable table gnd v = pwl(v(code),"]
