#!/usr/bin/env tclsh
# Extraction cost of the gallery benches

namespace eval cost {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable config signoff/tiles.toml
    variable corner tt

    # bench, cell and the figure that its log must print
    variable benches {
        {string gallery_string inl_lsb}
        {cout gallery_cout cap_pf}
    }
    variable modes {schematic extracted}
    variable number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}

    # ngspice's own split of a run, as rusage prints it
    variable usage_keys {
        equations "Circuit Equations"
        nonzeros "Circuit original non-zeroes"
        fillin "Circuit fill-in non-zeroes"
        load "Netlist loading time"
        analysis "Total analysis time (seconds)"
        iterations "Total iterations"
        matrix_load "Matrix load time"
        factor "Matrix factor time"
        solve "Matrix solve time"
    }
}

# Read a whole file, or fail naming what it should have held
proc cost::read_file {path what} {
    if {![file readable $path]} {
        error "no $what at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Count the devices, parasitics and nodes of every subcircuit in a netlist
proc cost::netlist_counts {path} {
    set text [read_file $path netlist]

    # join continuation lines
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set counts [dict create devices 0 resistors 0 capacitors 0 nodes 0 busiest {}]
    set nets {}
    set pieces {}
    set subcircuits 0
    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq "" || [string match {[*$;]*} $first]} {
            continue
        }
        if {$first eq ".subckt"} {
            incr subcircuits
            set inside 1
            foreach word [lrange $words 2 end] {
                if {![string match *=* $word]} {
                    lappend nets $word
                }
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [string match .* $first]} {
            continue
        }

        # take each element's nets by its kind
        switch -glob -- $first {
            r* - c* {
                set pins [lrange $words 1 2]
                set kind [expr {[string match r* $first] ? "resistors" : "capacitors"}]
                set least 4
            }
            x* {
                set model [lsearch -glob $words *=*]
                if {$model < 0} {
                    set model [llength $words]
                }
                set pins [lrange $words 1 $model-2]
                set kind devices
                set least 3
            }
            m* {
                set pins [lrange $words 1 4]
                set kind devices
                set least 6
            }
            d* {
                set pins [lrange $words 1 2]
                set kind devices
                set least 4
            }
            default {
                error "cannot count element [lindex $words 0] in $path"
            }
        }
        if {[llength $words] < $least || [llength $pins] == 0} {
            error "garbled element line in $path: $line"
        }
        dict incr counts $kind
        lappend nets {*}$pins

        # tally resistors between pieces of one net (NET and NET__*)
        if {$kind eq "resistors"} {
            lassign [lmap pin $pins {regsub {__.*} $pin {}}] from to
            if {$from eq $to} {
                dict incr pieces $from
            }
        }
    }
    if {$subcircuits == 0} {
        error "no subcircuit in $path"
    }
    if {[dict get $counts devices] == 0} {
        error "no device in $path"
    }
    dict set counts nodes [llength [lsort -unique $nets]]
    if {[dict size $pieces]} {
        set busiest [lrange [lsort -stride 2 -index 1 -integer -decreasing $pieces] 0 1]
        dict set counts busiest $busiest
    }
    return $counts
}

# Read the one figure that a bench prints from its log
proc cost::log_figure {path figure} {
    variable number
    set text [read_file $path log]
    if {![regexp -line "^$figure = ($number)\\s*$" $text -> value]} {
        error "log $path has no figure $figure"
    }
    return $value
}

# Read the wall, user and system seconds that the shell timed
proc cost::read_times {path} {
    set text [string trim [read_file $path "time record"]]
    set last [lindex [split $text \n] end]
    if {![regexp {^(\d+\.\d+) (\d+\.\d+) (\d+\.\d+)$} $last -> wall user system]} {
        error "garbled time record in $path: $last"
    }
    return [dict create wall $wall user $user system $system]
}

# Read ngspice's own split of a run from a log that ends in rusage
proc cost::read_usage {path} {
    variable usage_keys
    variable number
    set text [read_file $path log]
    set usage {}
    foreach {key label} $usage_keys {
        set pattern "^[string map {( \\( ) \\)} $label] = ($number)\\s*$"
        if {![regexp -line $pattern $text -> value]} {
            error "log $path has no \"$label\""
        }
        dict set usage $key $value
    }
    return $usage
}

# Return the milliseconds of one Newton iteration from a rusage row
# ngspice counts the first factorisation in the reorder time, so the factor time
# is spread over the later iterations only and the reordering is left out.
proc cost::iteration_cost {usage} {
    set iterations [dict get $usage iterations]
    if {$iterations < 2} {
        error "a run made $iterations Newton iterations, too few to time one"
    }
    set seconds [expr {([dict get $usage matrix_load] + [dict get $usage solve]) / $iterations
        + [dict get $usage factor] / ($iterations - 1)}]
    return [expr {1e3 * $seconds}]
}

# Return the median of a list of numbers
proc cost::median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    if {$count == 0} {
        error "no values"
    }
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# Format the median and the range of a list for a table cell
proc cost::summary {values format} {
    set sorted [lsort -real $values]
    format "$format ($format to $format)" [median $sorted] [lindex $sorted 0] [lindex $sorted end]
}

# Write a copy of a deck that prints ngspice's rusage before its last control block ends
proc cost::write_usage_deck {deck copy} {
    set lines [split [read_file $deck deck] \n]
    set end [lindex [lsearch -exact -all $lines .endc] end]
    if {$end eq ""} {
        error "deck $deck has no .endc"
    }
    set channel [open $copy w]
    puts -nonewline $channel [join [linsert $lines $end "rusage all"] \n]
    close $channel
}

# Run one deck with ngspice on one core: returns the shell's times
# The rerun must read the start-up file that signoff wrote beside the run, which
# sets its compatibility mode, so ngspice is pointed at that folder. The shell's
# timer is used because it reads the child's user time to the millisecond.
proc cost::time_deck {folder deck log core} {
    global env
    set env(SPICE_USERINIT_DIR) [file join [file dirname $folder] spice]
    set record [file join $folder [file rootname $deck].time]
    set script {cd "$1" && TIMEFORMAT='%3R %3U %3S' && time taskset -c "$2" ngspice -b "$3" > "$4" 2>&1}
    if {[catch {exec bash -c $script cost $folder $core $deck $log 2> $record} message]} {
        error "ngspice failed on [file join $folder $deck] (see [file join $folder $log])"
    }
    return [read_times $record]
}

# Run one bench through signoff and keep its run folder and start-up file
proc cost::signoff_run {bench mode core work} {
    variable root
    variable config
    variable corner
    set flags [list --corner $corner]
    if {$mode eq "schematic"} {
        lappend flags --schematic
    }
    set target [file join $work ${bench}_$mode]
    set output [file join $work ${bench}_$mode.signoff.log]
    puts "signoff sim $config $bench $flags"
    if {[catch {exec taskset -c $core signoff sim $config $bench {*}$flags > $output 2>@1}]} {
        error "signoff sim $bench $flags failed (see $output)"
    }
    set source [file join $root build signoff [file rootname [file tail $config]].sim.$bench]
    foreach part [list spec/$bench/$corner spice/.spiceinit] {
        if {![file exists [file join $source $part]]} {
            error "signoff left no [file join $source $part]"
        }
    }
    file mkdir $target
    file copy [file join $source spec $bench $corner] [file join $target run]
    file copy [file join $source spice] [file join $target spice]
    return [file join $target run]
}

# Check that a run simulated the netlist of its mode
proc cost::check_mode {netlist mode} {
    set extracted [regexp -line {^\* .*extracted by} [read_file $netlist netlist]]
    if {$extracted != ($mode eq "extracted")} {
        error "$netlist is not the $mode netlist"
    }
}

# Check the tools and the build, then measure
proc cost::main {argv} {
    variable root
    variable benches
    global env
    set work [file join $root build studies extraction_cost]
    set repeats 5
    set core 3
    if {[llength $argv] % 2} {
        set argv -help
    }
    foreach {option value} $argv {
        switch -- $option {
            -run {set work [file normalize $value]}
            -repeats {set repeats $value}
            -core {set core $value}
            default {
                puts stderr "usage: run_cost.tcl ?-run FOLDER? ?-repeats N? ?-core N?"
                exit 1
            }
        }
    }
    if {![string is integer -strict $repeats] || $repeats < 3} {
        puts stderr "error: at least 3 repeats are needed, not $repeats"
        exit 1
    }
    if {![string is integer -strict $core] || $core < 0} {
        puts stderr "error: bad core $core"
        exit 1
    }
    if {![info exists env(PDK_ROOT)]} {
        puts stderr "error: PDK_ROOT is not set"
        exit 1
    }
    foreach tool {signoff ngspice taskset bash} {
        if {[auto_execok $tool] eq ""} {
            puts stderr "error: $tool is not on PATH"
            exit 1
        }
    }
    foreach entry $benches {
        lassign $entry bench cell
        foreach path [list build/mag/$cell.mag build/netlist/$cell.spice] {
            if {![file readable [file join $root $path]]} {
                puts stderr "error: $path is missing, so run make first"
                exit 1
            }
        }
    }

    if {[catch {measure $work $repeats $core} message]} {
        puts "FAIL $message"
        puts "extraction cost: failed"
        exit 1
    }
    puts "extraction cost: passed"
}

# Measure both benches on both netlists and print the tables
proc cost::measure {work repeats core} {
    variable root
    variable benches
    variable modes
    variable config
    variable corner
    file delete -force $work
    file mkdir $work
    cd $root

    # make each deck and netlist with signoff, and count the netlist
    foreach entry $benches {
        lassign $entry bench cell figure
        foreach mode $modes {
            set folder [signoff_run $bench $mode $core $work]
            set netlist [file join $folder cells.spice]
            check_mode $netlist $mode
            set counts [netlist_counts $netlist]
            set value [log_figure [file join $folder run.log] $figure]
            puts "  $cell $mode: $figure = $value, [dict get $counts devices] devices,\
                [dict get $counts resistors] R, [dict get $counts capacitors] C, [dict get $counts nodes] nodes"
            write_usage_deck [file join $folder run.sp] [file join $folder usage.sp]
            set folders($bench,$mode) $folder
            set netlist_counts($bench,$mode) $counts
            set expected($bench,$mode) $value
            set timed($bench,$mode) {}
            set split($bench,$mode) {}
        }
    }

    # time each deck back to back, alternating which netlist goes first
    for {set repeat 1} {$repeat <= $repeats} {incr repeat} {
        set order [expr {$repeat % 2 ? $modes : [lreverse $modes]}]
        foreach entry $benches {
            lassign $entry bench cell figure
            foreach mode $order {
                set folder $folders($bench,$mode)
                set measured [time_deck $folder run.sp rerun.log $core]
                set value [log_figure [file join $folder rerun.log] $figure]
                if {$value != $expected($bench,$mode)} {
                    error "$cell $mode printed $figure = $value, not signoff's $expected($bench,$mode)"
                }
                lappend timed($bench,$mode) $measured
                puts [format "  repeat %d %s %s: wall %.3f s, user %.3f s" $repeat $cell $mode \
                    [dict get $measured wall] [dict get $measured user]]
            }
        }
    }

    # read ngspice's own split from the rusage copies in the same order
    for {set repeat 1} {$repeat <= $repeats} {incr repeat} {
        set order [expr {$repeat % 2 ? $modes : [lreverse $modes]}]
        foreach entry $benches {
            lassign $entry bench cell figure
            foreach mode $order {
                set folder $folders($bench,$mode)
                time_deck $folder usage.sp usage.log $core
                log_figure [file join $folder usage.log] $figure
                lappend split($bench,$mode) [read_usage [file join $folder usage.log]]
            }
        }
        puts "  rusage repeat $repeat done"
    }

    # add the cost of one Newton iteration to every rusage row
    foreach name [array names split] {
        set split($name) [lmap row $split($name) {
            dict set row iteration [iteration_cost $row]
        }]
    }

    # tabulate the netlists
    set table {}
    lappend table "| cell | netlist | devices | R | C | most R in one net | nodes | equations | non-zeroes + fill-in |"
    lappend table "|---|---|---|---|---|---|---|---|---|"
    foreach entry $benches {
        lassign $entry bench cell
        foreach mode $modes {
            set counts $netlist_counts($bench,$mode)
            set usage [lindex $split($bench,$mode) 0]
            set busiest [expr {[llength [dict get $counts busiest]] ? [join [dict get $counts busiest]] : "none"}]
            lappend table [format "| %s | %s | %d | %d | %d | %s | %d | %d | %d + %d |" \
                $cell $mode [dict get $counts devices] [dict get $counts resistors] \
                [dict get $counts capacitors] $busiest [dict get $counts nodes] \
                [dict get $usage equations] [dict get $usage nonzeros] [dict get $usage fillin]]
        }
    }

    # tabulate the times
    set columns {timed wall %.3f timed user %.3f split load %.3f split analysis %.5f split iteration %.4f}
    lappend table ""
    lappend table "| cell | netlist | wall (s) | user (s) | load (s) | analysis (s) | iteration (ms) |"
    lappend table "|---|---|---|---|---|---|---|"
    foreach entry $benches {
        lassign $entry bench cell
        foreach mode $modes {
            set cells [list $cell $mode]
            foreach {source key format} $columns {
                set values [lmap row [set ${source}($bench,$mode)] {dict get $row $key}]
                lappend cells [summary $values $format]
            }
            lappend table "| [join $cells { | }] |"
        }
    }

    # tabulate f from the pairs of each repeat
    lappend table ""
    lappend table "| cell | f, wall | f, user | f, analysis | f, iteration |"
    lappend table "|---|---|---|---|---|"
    foreach entry $benches {
        lassign $entry bench cell
        set cells [list $cell]
        foreach {source key format} $columns {
            if {$key eq "load"} {
                continue
            }
            set ratios [lmap plain [set ${source}($bench,schematic)] parasitic [set ${source}($bench,extracted)] {
                if {[dict get $plain $key] <= 0} {
                    error "$cell schematic took no measurable $key time"
                }
                expr {[dict get $parasitic $key] / [dict get $plain $key]}
            }]
            lappend cells [summary $ratios %.2f]
        }
        lappend table "| [join $cells { | }] |"
    }

    puts ""
    puts [join $table \n]
    set channel [open [file join $work cost.md] w]
    puts $channel "Generated by studies/extraction_cost/run_cost.tcl ($repeats repeats on core $core, $config at $corner)."
    puts $channel ""
    puts $channel [join $table \n]
    close $channel
    puts ""
    puts "table in [file join $work cost.md]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cost::main $argv
}
