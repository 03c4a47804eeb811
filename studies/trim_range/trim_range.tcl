#!/usr/bin/env tclsh
# Divider trim range

namespace eval trim {
    variable target 1.2
    variable codes 32
    variable nominal_code 16
    variable total 1.2e6
    variable segment 3.2e3
    variable vref 0.55
    variable tie 1e-4
}

# resistance below the tap that a code selects
proc trim::bottom_resistance {} {
    variable total
    variable segment
    variable vref
    variable target
    variable nominal_code
    return [expr {$total * $vref / $target - $nominal_code * $segment}]
}

proc trim::below_tap {code} {
    variable segment
    return [expr {[bottom_resistance] + $code * $segment}]
}

# output at every code for a reference error given as a fraction
proc trim::outputs {error} {
    variable codes
    variable total
    variable vref
    set result {}
    for {set code 0} {$code < $codes} {incr code} {
        lappend result [expr {$vref * (1.0 + $error) * $total / [below_tap $code]}]
    }
    return $result
}

# nearest code, and the lower one where two outputs lie within the tie band
proc trim::best_code {outputs} {
    variable target
    variable tie
    set best 0
    for {set code 1} {$code < [llength $outputs]} {incr code} {
        set output [lindex $outputs $code]
        set best_output [lindex $outputs $best]
        if {abs($output - $best_output) <= $tie} {
            continue
        }
        if {abs($output - $target) < abs($best_output - $target)} {
            set best $code
        }
    }
    return $best
}

# untrimmable when the target lies beyond an end code by more than half that end's step
proc trim::decide {outputs} {
    variable target
    set top [lindex $outputs 0]
    set top_step [expr {$top - [lindex $outputs 1]}]
    set low [lindex $outputs end]
    set low_step [expr {[lindex $outputs end-1] - $low}]
    if {$target - $top > $top_step / 2.0} {
        return "untrimmable low"
    }
    if {$low - $target > $low_step / 2.0} {
        return "untrimmable high"
    }
    return trimmable
}

proc trim::end_steps {outputs} {
    return [list [expr {[lindex $outputs 0] - [lindex $outputs 1]}] \
                 [expr {[lindex $outputs end-1] - [lindex $outputs end]}]]
}

# errors at which the end codes give exactly the target
proc trim::exact_limits {} {
    variable target
    set outputs [outputs 0.0]
    return [list [expr {$target / [lindex $outputs 0] - 1.0}] \
                 [expr {$target / [lindex $outputs end] - 1.0}]]
}

# edge of the trimmable range, found by bisection on the decision itself
proc trim::rule_edge {inside outside} {
    for {set iteration 0} {$iteration < 100} {incr iteration} {
        set middle [expr {($inside + $outside) / 2.0}]
        if {[decide [outputs $middle]] eq "trimmable"} {
            set inside $middle
        } else {
            set outside $middle
        }
    }
    return $inside
}

proc trim::rule_limits {} {
    return [list [rule_edge 0.0 -0.5] [rule_edge 0.0 0.5]]
}

# planted errors a margin past each edge, with twins the same margin inside
proc trim::planted {margin} {
    variable target
    lassign [rule_limits] low_edge high_edge
    lassign [end_steps [outputs $low_edge]] low_end_step -
    lassign [end_steps [outputs $high_edge]] - high_end_step
    set low_offset [expr {$margin * $low_end_step / $target}]
    set high_offset [expr {$margin * $high_end_step / $target}]
    return [list \
        "low past" [expr {$low_edge - $low_offset}] \
        "low inside" [expr {$low_edge + $low_offset}] \
        "high inside" [expr {$high_edge - $high_offset}] \
        "high past" [expr {$high_edge + $high_offset}]]
}

proc trim::percent {fraction} {
    return [format "%+.3f %%" [expr {100.0 * $fraction}]]
}

proc trim::millivolts {volts} {
    return [format "%.3f mV" [expr {1e3 * $volts}]]
}

proc trim::usage {} {
    puts stderr "usage: tclsh trim_range.tcl ?-error PERCENT? ?-margin LSB?"
    exit 2
}

proc trim::main {arguments} {
    variable target
    variable total
    variable segment
    variable vref
    variable nominal_code

    # parse the options
    set error_percent 0.0
    set margin 0.25
    if {[llength $arguments] % 2 != 0} {
        puts stderr "missing value for [lindex $arguments end]"
        usage
    }
    foreach {option value} $arguments {
        switch -- $option {
            -error {
                if {![string is double -strict $value] || abs($value) >= 50.0} {
                    puts stderr "bad reference error: $value"
                    usage
                }
                set error_percent $value
            }
            -margin {
                if {![string is double -strict $value] || $value <= 0.0 || $value > 1.0} {
                    puts stderr "bad margin: $value"
                    usage
                }
                set margin $value
            }
            default {
                puts stderr "unknown option: $option"
                usage
            }
        }
    }
    set error [expr {$error_percent / 100.0}]

    # string
    set bottom [bottom_resistance]
    puts "String"
    puts ""
    puts "| item | value |"
    puts "|---|---|"
    puts "| total resistance | [format %.1f [expr {$total / 1e3}]] kohm |"
    puts "| segment | [format %.2f [expr {$segment / 1e3}]] kohm |"
    puts "| below tap 0 | [format %.2f [expr {$bottom / 1e3}]] kohm |"
    puts "| above tap 31 | [format %.2f [expr {($total - [below_tap 31]) / 1e3}]] kohm |"
    puts "| nominal reference | $vref V, code $nominal_code gives $target V |"
    set nominal [outputs 0.0]
    foreach code [list 0 [expr {[llength $nominal] - 1}]] {
        set output [lindex $nominal $code]
        puts "| code $code at zero error | [format %.5f $output] V,\
            [percent [expr {$output / $target - 1.0}]] of $target V |"
    }

    # outputs for the requested error
    set outputs [outputs $error]
    puts ""
    puts "Outputs at a reference error of [percent $error]"
    puts ""
    puts "| code | below tap | output | step to the next code |"
    puts "|---|---|---|---|"
    for {set code 0} {$code < [llength $outputs]} {incr code} {
        set step [expr {$code + 1 < [llength $outputs]
            ? [millivolts [expr {[lindex $outputs $code] - [lindex $outputs $code+1]}]] : ""}]
        puts "| $code | [format %.2f [expr {[below_tap $code] / 1e3}]] kohm\
            | [format %.5f [lindex $outputs $code]] V | $step |"
    }
    set best [best_code $outputs]
    puts ""
    puts "Decision: [decide $outputs], nearest code $best,\
        residual [millivolts [expr {[lindex $outputs $best] - $target}]]"

    # ranges
    lassign [exact_limits] exact_low exact_high
    lassign [rule_limits] rule_low rule_high
    lassign [end_steps [outputs $exact_low]] low_end_step -
    lassign [end_steps [outputs $exact_high]] - high_end_step
    puts ""
    puts "Range"
    puts ""
    puts "| item | low end (code 0) | high end (code 31) |"
    puts "|---|---|---|"
    puts "| end code gives exactly $target V | [percent $exact_low] | [percent $exact_high] |"
    puts "| end step with the end code at $target V | [millivolts $low_end_step] | [millivolts $high_end_step] |"
    puts "| untrimmable rule, half the end step | [percent $rule_low] | [percent $rule_high] |"

    # planted errors and their twins
    puts ""
    puts "Planted errors, $margin of the end step from each edge"
    puts ""
    puts "| case | reference error | decision | nearest code | residual |"
    puts "|---|---|---|---|---|"
    foreach {name planted_error} [planted $margin] {
        set outputs [outputs $planted_error]
        set best [best_code $outputs]
        puts "| $name | [percent $planted_error] | [decide $outputs] | $best\
            | [millivolts [expr {[lindex $outputs $best] - $target}]] |"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    trim::main $argv
}
