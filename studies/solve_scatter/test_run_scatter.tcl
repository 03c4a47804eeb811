#!/usr/bin/env tclsh
# Parsing test of run_scatter.tcl

source [file join [file dirname [file normalize [info script]]] run_scatter.tcl]

set failures 0

proc expect_figures {label text count wanted} {
    global failures
    if {[catch {parse_paths $text $count} result]} {
        puts "FAIL $label: $result"
        incr failures
    } elseif {$result ne $wanted} {
        puts "FAIL $label: read $result, wanted $wanted"
        incr failures
    } else {
        puts "ok   $label"
    }
}

proc expect_error {label script} {
    global failures
    if {[catch {uplevel 1 $script} result]} {
        puts "ok   $label ($result)"
    } else {
        puts "FAIL $label: read $result without an error"
        incr failures
    }
}

# a complete log
set good "Circuit: * run at tt\npath 0 figure 0.218469 fallbacks 0\nNote: Starting source stepping\npath 1 figure 0.21863 fallbacks 0\npath 2 figure 1.4034e-01 fallbacks 1\npaths done\n"
expect_figures "complete log" $good 3 {0.218469 0.21863 1.4034e-01}
expect_figures "reference log" "path 0 figure 0.610325\npath 1 figure 0.610325\npaths done\n" 2 {0.610325 0.610325}

# logs that must fail
expect_error "missing figure" {
    parse_paths "path 0 figure 0.2\npath 2 figure 0.2\npaths done\n" 3
}
expect_error "garbled figure" {
    parse_paths "path 0 figure 0.2\npath 1 figure 0.2x1\npath 2 figure 0.2\npaths done\n" 3
}
expect_error "garbled line" {
    parse_paths "path 0 figure 0.2\npath 1 figure\npath 2 figure 0.2\npaths done\n" 3
}
expect_error "nan figure" {
    parse_paths "path 0 figure nan\npaths done\n" 1
}
expect_error "log cut short" {
    parse_paths "path 0 figure 0.2\npath 1 figure 0.2\n" 2
}
expect_error "solve outside the rails" {
    parse_paths "path 0 figure 0.2\npath 1 step 3: no operating point inside the rails\n" 2
}
expect_error "path printed twice" {
    parse_paths "path 0 figure 0.2\npath 0 figure 0.3\npaths done\n" 1
}
expect_error "extra path" {
    parse_paths "path 0 figure 0.2\npath 1 figure 0.3\npaths done\n" 1
}
expect_error "empty log" {
    parse_paths "" 1
}

# summary lines of signoff sim
set summary "load tt vdd=1.8: trim_code=16, trim_vout_v=1.2006, regulation_mv=0.21847\nrow load_regulation, met"
if {[parse_summary $summary load regulation_mv] == 0.21847} {
    puts "ok   summary figure"
} else {
    puts "FAIL summary figure"
    incr failures
}
expect_error "summary without the figure" {
    parse_summary "load tt vdd=1.8: trim_code=16\n" load regulation_mv
}

if {$failures} {
    puts "$failures parsing test(s) failed"
    exit 1
}
puts "all parsing tests passed"
