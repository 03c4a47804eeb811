#!/usr/bin/env tclsh
# Trim range tests

set here [file dirname [file normalize [info script]]]
source [file join $here trim_range.tcl]

source [file join $here .. .. tests check.tcl]

# compute the edges a second way, in closed form from the end codes
set nominal [trim::outputs 0.0]
set low_edge [expr {1.2 / (1.5 * [lindex $nominal 0] - 0.5 * [lindex $nominal 1]) - 1.0}]
set high_edge [expr {1.2 / (1.5 * [lindex $nominal end] - 0.5 * [lindex $nominal end-1]) - 1.0}]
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
    [list "high end, just inside" [expr {$rule_high - $nudge}] trimmable 31] \
    [list "high end, just past" [expr {$rule_high + $nudge}] "untrimmable high" 31]]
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
check "low inside case stays within half the end step" {1.2 - [lindex $outputs 0] < $half_step}
set outputs [trim::outputs [expr {$rule_high + $nudge}]]
set half_step [expr {([lindex $outputs end-1] - [lindex $outputs end]) / 2.0}]
check "high planted case lies beyond half the end step" {[lindex $outputs end] - 1.2 > $half_step}

# check the cases of the second review under the rule
check "-9.4 % still trims to code 0" {[trim::decide [trim::outputs -0.094]] eq "trimmable"}
check "+8.8 % still trims to code 31" {[trim::decide [trim::outputs 0.088]] eq "trimmable"}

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
set error_ten [expr {1.2 / ($midpoint + 1e-3) - 1.0}]
set error_eleven [expr {1.2 / ($midpoint - 1e-3) - 1.0}]
check "target nearer code 10 picks 10" {[trim::best_code [trim::outputs $error_ten]] == 10}
check "target nearer code 11 picks 11" {[trim::best_code [trim::outputs $error_eleven]] == 11}

# check the tie rule on two outputs within 0.1 mV, in both orders
check "tie keeps the lower code" {[trim::best_code {1.21 1.20005 1.20000 1.19}] == 1}
check "tie keeps the lower code, reversed values" {[trim::best_code {1.21 1.20000 1.20005 1.19}] == 1}
check "outputs 0.2 mV apart are not a tie" {[trim::best_code {1.21 1.20020 1.20000 1.19}] == 2}

# check that garbled arguments fail
set script [file join $here trim_range.tcl]
foreach arguments {{-error abc} {-error} {-margin 0} {-margin x} {-bogus 1} {-error 5%}} {
    set status [catch {exec [info nameofexecutable] $script {*}$arguments 2>@1} message]
    check "arguments '$arguments' fail" {$status != 0}
}
set status [catch {exec [info nameofexecutable] $script -error -9.4} message]
check "plain run with -error -9.4 succeeds" {$status == 0}

puts "$count checks, $failures failed"
exit [expr {$failures > 0}]
