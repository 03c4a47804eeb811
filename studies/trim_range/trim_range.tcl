#!/usr/bin/env tclsh
# Divider trim range

namespace eval trim {
    # reference at tt and its spread in percent
    variable vref 0.59577
    variable spread {-10.77 11.45}

    # chosen divider
    variable total 0.85e6
    variable segment 3.2e3

    # candidate totals for sizing
    variable candidates {0.60e6 1.40e6 0.05e6}

    variable target 1.2
    variable codes 32
    variable nominal_code 16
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

proc trim::top_resistance {} {
    variable total
    variable codes
    return [expr {$total - [below_tap [expr {$codes - 1}]]}]
}

proc trim::current {} {
    variable total
    variable target
    return [expr {$target / $total}]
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
# Fail rather than return the search limit when the range reaches past it.
proc trim::rule_edge {inside outside} {
    if {[decide [outputs $outside]] eq "trimmable"} {
        error "the trim range reaches past [percent $outside]"
    }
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

# step from a code to its neighbour with that code at the target
proc trim::step_at {code} {
    variable target
    set error [expr {$target / [lindex [outputs 0.0] $code] - 1.0}]
    set outputs [outputs $error]
    if {$code + 1 < [llength $outputs]} {
        return [expr {[lindex $outputs $code] - [lindex $outputs $code+1]}]
    }
    return [expr {[lindex $outputs $code-1] - [lindex $outputs $code]}]
}

# worst residual after trim, half the largest step
proc trim::residual {} {
    variable codes
    set largest 0.0
    for {set code 0} {$code < $codes} {incr code} {
        set largest [expr {max($largest, [step_at $code])}]
    }
    return [expr {$largest / 2.0}]
}

# measure the range's margin past each side of a spread
proc trim::coverage {low high} {
    lassign [rule_limits] rule_low rule_high
    set low_margin [expr {$low - $rule_low}]
    set high_margin [expr {$rule_high - $high}]
    return [list \
        [expr {$low_margin >= 0.0 ? "covered" : "not covered"}] $low_margin \
        [expr {$high_margin >= 0.0 ? "covered" : "not covered"}] $high_margin]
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

# find why the divider cannot be built, if it cannot
proc trim::misfit {} {
    if {[bottom_resistance] <= 0.0} {
        return "no resistance left below tap 0"
    }
    if {[top_resistance] <= 0.0} {
        return "no resistance left above the last tap"
    }
    return ""
}

# tabulate the candidate totals and pick one
# The largest total that covers the spread on both sides is picked, because it
# has the least step. Totals that leave no room for the string are skipped.
proc trim::sizing {low high} {
    variable total
    variable candidates
    set saved $total
    lassign $candidates first last increment
    set rows {}
    set chosen ""
    try {
        set count [expr {int(round(($last - $first) / $increment))}]
        for {set index 0} {$index <= $count} {incr index} {
            set total [expr {$first + $index * $increment}]
            if {[misfit] ne ""} {
                continue
            }
            lassign [rule_limits] rule_low rule_high
            lassign [coverage $low $high] low_verdict - high_verdict -
            set covers [expr {$low_verdict eq "covered" && $high_verdict eq "covered"}]
            lappend rows [dict create total $total current [current] \
                low $rule_low high $rule_high \
                steps [list [step_at 0] [step_at 16] [step_at 31]] \
                residual [residual] low_verdict $low_verdict high_verdict $high_verdict]
            if {$covers} {
                set chosen $total
            }
        }
    } finally {
        set total $saved
    }
    return [list $rows $chosen]
}

proc trim::percent {fraction} {
    return [format "%+.3f %%" [expr {100.0 * $fraction}]]
}

proc trim::millivolts {volts} {
    return [format "%.3f mV" [expr {1e3 * $volts}]]
}

proc trim::kilohms {ohms} {
    return [format "%.2f kohm" [expr {$ohms / 1e3}]]
}

proc trim::usage {} {
    puts stderr "usage: tclsh trim_range.tcl ?-error PERCENT? ?-margin LSB?\
        ?-reference VOLTS? ?-total OHMS? ?-segment OHMS? ?-cover LOW,HIGH?"
    exit 2
}

proc trim::positive {value name} {
    if {![string is double -strict $value] || $value <= 0.0} {
        puts stderr "bad $name: $value"
        usage
    }
    return $value
}

proc trim::main {arguments} {
    variable target
    variable total
    variable segment
    variable vref
    variable spread
    variable codes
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
            -reference {
                set vref [positive $value reference]
            }
            -total {
                set total [positive $value "total resistance"]
            }
            -segment {
                set segment [positive $value segment]
            }
            -cover {
                set bounds [split $value ,]
                if {[llength $bounds] != 2} {
                    puts stderr "bad spread, expected LOW,HIGH: $value"
                    usage
                }
                foreach bound $bounds {
                    if {![string is double -strict $bound] || abs($bound) >= 50.0} {
                        puts stderr "bad spread bound: $bound"
                        usage
                    }
                }
                if {[lindex $bounds 0] >= [lindex $bounds 1]} {
                    puts stderr "spread low bound must lie below the high bound: $value"
                    usage
                }
                set spread $bounds
            }
            default {
                puts stderr "unknown option: $option"
                usage
            }
        }
    }
    set reason [misfit]
    if {$reason ne ""} {
        puts stderr "divider does not fit: $reason"
        exit 2
    }
    set error [expr {$error_percent / 100.0}]
    lassign $spread spread_low spread_high
    set spread_low [expr {$spread_low / 100.0}]
    set spread_high [expr {$spread_high / 100.0}]
    set last [expr {$codes - 1}]

    # divider
    puts "Divider"
    puts ""
    puts "| item | value |"
    puts "|---|---|"
    puts "| reference at tt | $vref V, code $nominal_code gives $target V |"
    puts "| total resistance | [kilohms $total] |"
    puts "| segment | [kilohms $segment] |"
    puts "| string, tap 0 to tap $last | [kilohms [expr {$last * $segment}]] |"
    puts "| below tap 0 (bottom) | [kilohms [bottom_resistance]] |"
    puts "| above tap $last (top) | [kilohms [top_resistance]] |"
    puts "| current at $target V | [format %.3f [expr {1e6 * [current]}]] uA |"
    set nominal [outputs 0.0]
    foreach code [list 0 $last] {
        set output [lindex $nominal $code]
        puts "| code $code at zero error | [format %.5f $output] V,\
            [percent [expr {$output / $target - 1.0}]] of $target V |"
    }
    foreach code [list 0 $nominal_code $last] {
        puts "| step at code $code, with code $code at $target V | [millivolts [step_at $code]] |"
    }
    puts "| residual, half the largest step | [millivolts [residual]] |"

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
        puts "| $code | [kilohms [below_tap $code]]\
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
    puts "| item | low end (code 0) | high end (code $last) |"
    puts "|---|---|---|"
    puts "| end code gives exactly $target V | [percent $exact_low] | [percent $exact_high] |"
    puts "| end step with the end code at $target V | [millivolts $low_end_step] | [millivolts $high_end_step] |"
    puts "| untrimmable rule, half the end step | [percent $rule_low] | [percent $rule_high] |"

    # coverage of the spread
    lassign [coverage $spread_low $spread_high] low_verdict low_by high_verdict high_by
    puts ""
    puts "Spread [percent $spread_low] to [percent $spread_high]"
    puts ""
    puts "| side | spread | range | verdict | margin |"
    puts "|---|---|---|---|---|"
    puts "| low | [percent $spread_low] | [percent $rule_low] | $low_verdict | [percent $low_by] |"
    puts "| high | [percent $spread_high] | [percent $rule_high] | $high_verdict | [percent $high_by] |"

    # planted errors and their twins
    puts ""
    lassign [end_steps [outputs $rule_low]] low_edge_step -
    lassign [end_steps [outputs $rule_high]] - high_edge_step
    puts "Planted errors, $margin of the end step from each edge\
        ([millivolts [expr {$margin * $low_edge_step}]] low, [millivolts [expr {$margin * $high_edge_step}]] high)"
    puts ""
    puts "| case | reference error | decision | nearest code | residual |"
    puts "|---|---|---|---|---|"
    foreach {name planted_error} [planted $margin] {
        set outputs [outputs $planted_error]
        set best [best_code $outputs]
        puts "| $name | [percent $planted_error] | [decide $outputs] | $best\
            | [millivolts [expr {[lindex $outputs $best] - $target}]] |"
    }

    # sizing over candidate totals
    lassign [sizing $spread_low $spread_high] rows chosen
    puts ""
    puts "Sizing for a reference of $vref V and segments of [kilohms $segment]"
    puts ""
    puts "| total | current | low side | high side | step at 0 | step at 16 | step at 31 | residual | spread |"
    puts "|---|---|---|---|---|---|---|---|---|"
    foreach row $rows {
        lassign [dict get $row steps] step_low step_middle step_high
        set low_verdict [dict get $row low_verdict]
        set high_verdict [dict get $row high_verdict]
        if {$low_verdict eq "covered" && $high_verdict eq "covered"} {
            set verdict covered
        } elseif {$low_verdict eq "covered"} {
            set verdict "high short"
        } elseif {$high_verdict eq "covered"} {
            set verdict "low short"
        } else {
            set verdict "both short"
        }
        puts "| [format %.2f [expr {[dict get $row total] / 1e6}]] Mohm\
            | [format %.3f [expr {1e6 * [dict get $row current]}]] uA\
            | [percent [dict get $row low]] | [percent [dict get $row high]]\
            | [millivolts $step_low] | [millivolts $step_middle] | [millivolts $step_high]\
            | [millivolts [dict get $row residual]] | $verdict |"
    }
    puts ""
    if {$chosen eq ""} {
        puts "Sizing: no candidate covers the spread"
    } else {
        puts "Sizing: [format %.2f [expr {$chosen / 1e6}]] Mohm is the largest total that covers the spread"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    trim::main $argv
}
