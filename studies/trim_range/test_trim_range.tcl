#!/usr/bin/env tclsh
# Trim range tests

set here [file dirname [file normalize [info script]]]
source [file join $here trim_range.tcl]

source [file join $here .. .. tests check.tcl]

set script [file join $here trim_range.tcl]
set last [expr {$trim::codes - 1}]
set target $trim::target

# run the script and return its status and output
proc run_script {arguments} {
    global script
    set status [catch {exec [info nameofexecutable] $script {*}$arguments 2>@1} output]
    return [list $status $output]
}

# read the verdicts of the spread table from a run's output
proc printed_verdicts {output} {
    set verdicts {}
    foreach side {low high} {
        if {[regexp -line "^\\| $side \\| \[^|\]+\\| \[^|\]+\\| (\[^|\]+) \\|" $output -> verdict]} {
            lappend verdicts [string trim $verdict]
        } else {
            lappend verdicts missing
        }
    }
    return $verdicts
}

# check the divider against its closed form
set bottom [expr {$trim::total * $trim::vref / $target - $trim::nominal_code * $trim::segment}]
puts "divider [trim::kilohms $trim::total], bottom [trim::kilohms [trim::bottom_resistance]],\
    top [trim::kilohms [trim::top_resistance]]"
check "bottom resistance agrees with the closed form" {abs([trim::bottom_resistance] - $bottom) < 1e-6}
check "bottom, string and top add up to the total" \
    {abs([trim::bottom_resistance] + $last * $trim::segment + [trim::top_resistance] - $trim::total) < 1e-6}
check "code $trim::nominal_code gives exactly $target V at zero error" \
    {abs([lindex [trim::outputs 0.0] $trim::nominal_code] - $target) < 1e-12}
set step_zero [expr {$target * $trim::segment / ($bottom + $trim::segment)}]
check "step at code 0 agrees with the closed form" {abs([trim::step_at 0] - $step_zero) < 1e-12}
check "residual is half the step at code 0" {abs([trim::residual] - $step_zero / 2.0) < 1e-12}

# compute the edges a second way, in closed form from the end codes
set nominal [trim::outputs 0.0]
set low_edge [expr {$target / (1.5 * [lindex $nominal 0] - 0.5 * [lindex $nominal 1]) - 1.0}]
set high_edge [expr {$target / (1.5 * [lindex $nominal end] - 0.5 * [lindex $nominal end-1]) - 1.0}]
lassign [trim::rule_limits] rule_low rule_high
puts "rule edges [trim::percent $rule_low] and [trim::percent $rule_high],\
    closed form [trim::percent $low_edge] and [trim::percent $high_edge]"
check "low edge agrees with the closed form" {abs($rule_low - $low_edge) < 1e-9}
check "high edge agrees with the closed form" {abs($rule_high - $high_edge) < 1e-9}

# check just past and just inside each end, in both orders
set nudge 1e-4
set cases [list \
    [list "low end, just past" [expr {$rule_low - $nudge}] "untrimmable low" 0] \
    [list "low end, just inside" [expr {$rule_low + $nudge}] trimmable 0] \
    [list "high end, just inside" [expr {$rule_high - $nudge}] trimmable $last] \
    [list "high end, just past" [expr {$rule_high + $nudge}] "untrimmable high" $last]]
foreach order [list $cases [lreverse $cases]] {
    foreach case $order {
        lassign $case name error expected code
        set outputs [trim::outputs $error]
        check "$name ([trim::percent $error]) is $expected" {[trim::decide $outputs] eq $expected}
        check "$name picks code $code" {[trim::best_code $outputs] == $code}
    }
}

# check the residual against half the end step directly
set outputs [trim::outputs [expr {$rule_low + $nudge}]]
set half_step [expr {([lindex $outputs 0] - [lindex $outputs 1]) / 2.0}]
check "low inside case stays within half the end step" {$target - [lindex $outputs 0] < $half_step}
set outputs [trim::outputs [expr {$rule_high + $nudge}]]
set half_step [expr {([lindex $outputs end-1] - [lindex $outputs end]) / 2.0}]
check "high planted case lies beyond half the end step" {[lindex $outputs end] - $target > $half_step}

# check errors between the exact ends and the rule's edges
lassign [trim::exact_limits] exact_low exact_high
set between_low [expr {($exact_low + $rule_low) / 2.0}]
set between_high [expr {($exact_high + $rule_high) / 2.0}]
check "[trim::percent $between_low], past where code 0 gives $target V, still trims to code 0" \
    {[trim::decide [trim::outputs $between_low]] eq "trimmable" && [trim::best_code [trim::outputs $between_low]] == 0}
check "[trim::percent $between_high], past where code $last gives $target V, still trims to code $last" \
    {[trim::decide [trim::outputs $between_high]] eq "trimmable" && [trim::best_code [trim::outputs $between_high]] == $last}

# check the planted errors and their twins
foreach {name error} [trim::planted 0.25] {
    set decision [trim::decide [trim::outputs $error]]
    if {[string match "*past" $name]} {
        check "planted $name ([trim::percent $error]) is untrimmable" {[string match untrimmable* $decision]}
    } else {
        check "planted $name ([trim::percent $error]) trims" {$decision eq "trimmable"}
    }
}

# check the nearest code with the target nearer either neighbour
set outputs [trim::outputs 0.0]
set midpoint [expr {([lindex $outputs 10] + [lindex $outputs 11]) / 2.0}]
set error_ten [expr {$target / ($midpoint + 1e-3) - 1.0}]
set error_eleven [expr {$target / ($midpoint - 1e-3) - 1.0}]
check "target nearer code 10 picks 10" {[trim::best_code [trim::outputs $error_ten]] == 10}
check "target nearer code 11 picks 11" {[trim::best_code [trim::outputs $error_eleven]] == 11}

# check the tie rule on two outputs within 0.1 mV, in both orders
check "tie keeps the lower code" {[trim::best_code {1.21 1.20005 1.20000 1.19}] == 1}
check "tie keeps the lower code, reversed values" {[trim::best_code {1.21 1.20000 1.20005 1.19}] == 1}
check "outputs 0.2 mV apart are not a tie" {[trim::best_code {1.21 1.20020 1.20000 1.19}] == 2}

# check spreads just inside and just past each side, in both orders
set cases [list \
    [list "spread just inside both sides" [expr {$rule_low + $nudge}] [expr {$rule_high - $nudge}] covered covered] \
    [list "spread just past the low side" [expr {$rule_low - $nudge}] [expr {$rule_high - $nudge}] "not covered" covered] \
    [list "spread just past the high side" [expr {$rule_low + $nudge}] [expr {$rule_high + $nudge}] covered "not covered"]]
foreach order [list $cases [lreverse $cases]] {
    foreach case $order {
        lassign $case name low high low_expected high_expected
        lassign [trim::coverage $low $high] low_verdict - high_verdict -
        check "$name ([trim::percent $low] to [trim::percent $high]) is $low_expected low, $high_expected high" \
            {$low_verdict eq $low_expected && $high_verdict eq $high_expected}
    }
}
foreach case $cases {
    lassign $case name low high low_expected high_expected
    set spread [format "%.6f,%.6f" [expr {100.0 * $low}] [expr {100.0 * $high}]]
    lassign [run_script [list -cover $spread]] status output
    check "$name, as printed by -cover $spread" \
        {$status == 0 && [printed_verdicts $output] eq [list $low_expected $high_expected]}
}

# check the chosen divider against the default spread
lassign $trim::spread spread_low spread_high
set spread_low [expr {$spread_low / 100.0}]
set spread_high [expr {$spread_high / 100.0}]
lassign [trim::coverage $spread_low $spread_high] low_verdict low_margin high_verdict high_margin
puts "default spread [trim::percent $spread_low] to [trim::percent $spread_high],\
    margins [trim::percent $low_margin] and [trim::percent $high_margin]"
check "chosen divider covers the default spread on the low side" {$low_verdict eq "covered"}
check "chosen divider covers the default spread on the high side" {$high_verdict eq "covered"}
set total_before $trim::total
lassign [trim::sizing $spread_low $spread_high] rows chosen
check "default total is the sizing's choice" {$chosen ne "" && abs($chosen - $trim::total) < 1e-3}
set larger {}
foreach row $rows {
    if {[dict get $row total] > $trim::total + 1e-3 && $larger eq ""} {
        set larger $row
    }
}
check "next larger candidate falls short of the spread" \
    {$larger ne "" && ([dict get $larger low_verdict] ne "covered" || [dict get $larger high_verdict] ne "covered")}
check "sizing leaves the divider's total in place" {$trim::total == $total_before}

# check that the options reach the figures, on the first string
lassign [run_script {-reference 0.55 -total 1.2e6 -segment 3.2e3}] status output
check "first string gives -9.597 % and +9.021 % under the rule" \
    {$status == 0 && [regexp -line {^\| untrimmable rule, half the end step \| -9\.597 % \| \+9\.021 % \|$} $output]}

# check that garbled arguments fail
set garbled {
    {-error abc} {-error} {-margin 0} {-margin x} {-bogus 1} {-error 5%}
    {-reference abc} {-reference 0} {-reference -0.6} {-reference 1.3}
    {-total x} {-total 0} {-total -9e5} {-total 900k}
    {-segment y} {-segment 0} {-segment -3200} {-segment 1e5}
    {-cover -10.5} {-cover 11.0,-10.5} {-cover 5,5} {-cover a,b} {-cover -10.5,11,12} {-cover -10.5,} {-cover ""}
}
foreach arguments $garbled {
    lassign [run_script $arguments] status output
    check "arguments '$arguments' fail" {$status != 0}
}

# check that plain runs succeed
lassign [run_script {-error -9.4}] status output
check "plain run with -error -9.4 succeeds" {$status == 0}
lassign [run_script {-cover -10.5,11.0 -reference 0.5982}] status output
check "run with -cover -10.5,11.0 -reference 0.5982 succeeds and covers" \
    {$status == 0 && [printed_verdicts $output] eq {covered covered}}

puts "$count checks, $failures failed"
exit [expr {$failures > 0}]
