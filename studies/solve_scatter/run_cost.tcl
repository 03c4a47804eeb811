#!/usr/bin/env tclsh
# Processor time of the supply benches under each options setting

set study [file dirname [file normalize [info script]]]
source [file join $study run_scatter.tcl]

# Each bench at tt, alone on one core. The first four run every point of
# their rows at tt, the last three one point each.
proc cost_benches {} {
    return {
        {load {}}
        {dropout {}}
        {vref {}}
        {trim {}}
        {trim {vdd=1.55 iload=0}}
        {loop {vdd=1.55 iload=1e-3}}
        {settle {vdd=1.55 temp=27 iload=0 ramp=1e-6}}
    }
}

# Run one signoff sim on one core and return its processor seconds
proc timed_sim {work bench at setting core} {
    set tag [string map {= "" " " _} $setting]
    set label $bench[join [lmap point $at {string map {= ""} $point}] ""]
    set out [file join $work cost $label.$tag]
    set command [list /usr/bin/time -f "cpu %U %S" taskset -c $core \
        signoff sim signoff/supply.toml $bench --schematic \
        --corner tt --samples 0 -j 1 -D spice_options=$setting --out $out]
    foreach point $at {
        lappend command --at $point
    }
    puts "cost: $label $setting"
    set status [catch {exec {*}$command 2>@1} text]
    write_file $out.txt $text
    if {$status || ![regexp -line {^cpu ([0-9.]+) ([0-9.]+)$} $text -> user system]} {
        error "signoff sim failed for $label $setting"
    }
    if {![regexp -line "^$bench \[^:\]*: .*=" $text]} {
        error "$label $setting printed no figure"
    }
    return [list $label [expr {$user + $system}]]
}

proc main_cost {argv} {
    lassign [study_options $argv] root work settings
    cd $root
    file mkdir [file join $work cost]

    # time every bench and setting, one run after another on the last core
    set seconds [dict create]
    foreach setting $settings {
        foreach entry [cost_benches] {
            lassign $entry bench at
            lassign [timed_sim $work $bench $at $setting [expr {[exec nproc] - 1}]] label cpu
            dict set seconds $label $setting $cpu
        }
    }

    # tabulate against the first setting
    set reference [lindex $settings 0]
    set rows [list "| bench | [join $settings { | }] |" \
        "|---|[string repeat {---|} [llength $settings]]"]
    dict for {label times} $seconds {
        set base [dict get $times $reference]
        set cells [lmap setting $settings {
            format "%.1f s (%.2f)" [dict get $times $setting] [expr {[dict get $times $setting] / $base}]
        }]
        lappend rows "| $label | [join $cells { | }] |"
    }
    set table [join $rows "\n"]
    write_file [file join $work cost_table.md] "$table\n"
    puts $table
}

if {[catch {main_cost $argv} message]} {
    puts stderr $message
    exit 1
}
