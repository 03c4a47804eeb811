#!/usr/bin/env tclsh
# Solve scatter of the supply's difference figures

set study [file dirname [file normalize [info script]]]

# Read the path figures that a scatter log prints. Returns a list of
# figures, one for each path from 0 to count-1, or raises an error.
proc parse_paths {text count} {
    set figures [dict create]
    foreach line [split $text "\n"] {
        if {[string match "*no operating point*" $line]} {
            error "a solve left the rails: $line"
        }
        if {![string match "path *" $line]} {
            continue
        }
        if {![regexp {^path (\d+) figure (\S+)( fallbacks (\S+))?$} $line -> path value]} {
            error "unreadable path line: $line"
        }
        if {![string is double -strict $value] || [string match -nocase "*nan*" $value] || [string match -nocase "*inf*" $value]} {
            error "path $path printed no number: $value"
        }
        if {[dict exists $figures $path]} {
            error "path $path printed twice"
        }
        dict set figures $path $value
    }
    if {![regexp -line {^paths done$} $text]} {
        error "the log ends before the last path"
    }
    set result {}
    for {set path 0} {$path < $count} {incr path} {
        if {![dict exists $figures $path]} {
            error "path $path printed no figure"
        }
        lappend result [dict get $figures $path]
    }
    if {[dict size $figures] != $count} {
        error "[dict size $figures] paths printed, $count expected"
    }
    return $result
}

# Read a figure from the summary line of signoff sim.
proc parse_summary {text bench name} {
    if {![regexp -line "^$bench \[^:\]*:.*\\m$name=(\[-+0-9.eE\]+)" $text -> value]} {
        error "signoff sim printed no $bench.$name"
    }
    if {![string is double -strict $value]} {
        error "signoff sim printed $bench.$name = $value"
    }
    return $value
}

proc spread {values} {
    set sorted [lsort -real $values]
    return [expr {[lindex $sorted end] - [lindex $sorted 0]}]
}

# Supply paths: the four steps of each path as action, VIN, load, code offset.
# Pre-solves come from a fixed list and pair up as (i, i+5).
proc supply_paths {first second pre} {
    set skip {0 1.8 0 0}
    set paths [list \
        [list $skip [list 1 {*}$first] $skip [list 1 {*}$second]] \
        [list $skip [list 2 {*}$first] $skip [list 2 {*}$second]] \
        [list $skip [list 2 {*}$first] $skip [list 1 {*}$second]]]
    set count [llength $pre]
    for {set index 0} {$index < $count} {incr index} {
        set before_first [lindex $pre $index]
        set before_second [lindex $pre [expr {($index + 5) % $count}]]
        lappend paths [list [list 1 {*}$before_first] [list 1 {*}$first] \
            [list 1 {*}$before_second] [list 1 {*}$second]]
    }
    return $paths
}

proc supply_preamble {paths kind} {
    foreach name {action vin load code} {
        set $name {}
    }
    foreach path $paths {
        foreach step $path {
            lassign $step step_action step_vin step_load step_code
            lappend action $step_action
            lappend vin $step_vin
            lappend load $step_load
            lappend code $step_code
        }
    }
    set lines [list ".control" "setplot const" \
        "let path_count = [llength $paths]" "let figure_kind = $kind"]
    # nutmeg reads "0 -2" as one difference, so a negative value is bracketed
    foreach name {action vin load code} {
        set values [lmap value [set $name] {
            expr {$value < 0 ? "($value)" : $value}
        }]
        lappend lines "compose path_$name values $values"
    }
    lappend lines ".endc"
    return [join $lines "\n"]
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Inline the .include lines of a control block, as signoff does.
proc inline_includes {text root} {
    set result {}
    foreach line [split $text "\n"] {
        if {[regexp {^\s*\.include\s+(\S+)\s*$} $line -> included]} {
            lappend result [string trimright [read_file [file join $root $included]] "\n"]
        } else {
            lappend result $line
        }
    }
    return [join $result "\n"]
}

# Replace the bench's control block number `block` (from 0) with `paths`.
proc splice_deck {deck block paths} {
    set lines [split $deck "\n"]
    set starts [lsearch -all -regexp $lines {^\.control}]
    set ends [lsearch -all -regexp $lines {^\.endc}]
    if {[llength $starts] <= $block || [llength $ends] <= $block} {
        error "the deck has no control block $block"
    }
    set head [lrange $lines 0 [expr {[lindex $starts $block] - 1}]]
    set tail [lrange $lines [expr {[lindex $ends $block] + 1}] end]
    return [join [concat $head [list $paths] $tail] "\n"]
}

# Run signoff sim for one bench, corner and setting; return its folder and output.
proc run_sim {root work bench corner setting at} {
    set tag [string map {= "" " " _} $setting]
    set out [file join $work sim $bench.$corner.$tag]
    set command [list signoff sim signoff/supply.toml $bench \
        --schematic --corner $corner --samples 0 -j 2 -D spice_options=$setting --out $out]
    foreach point $at {
        lappend command --at $point
    }
    puts "sim: $bench $corner $setting"
    if {[catch {exec {*}$command 2>@1} text]} {
        error "signoff sim failed for $bench $corner $setting:\n$text"
    }
    write_file $out.txt $text
    return [list $out $text]
}

# Run up to two ngspice decks at a time
proc run_decks {decks} {
    global running finished
    set slots {0 1}
    set running [dict create]
    set finished 0
    set queue $decks
    while {[llength $queue] > 0 || [dict size $running] > 0} {
        while {[llength $queue] > 0 && [dict size $running] < [llength $slots]} {
            set deck [lindex $queue 0]
            set queue [lrange $queue 1 end]
            set free [lindex [lmap slot $slots {
                if {$slot in [dict values $running]} continue
                set slot
            }] 0]
            set here [pwd]
            cd [file dirname $deck]
            set channel [open "|ngspice -b [file tail $deck] 2>@1" r]
            cd $here
            dict set running $channel $free
            fconfigure $channel -blocking 0
            fileevent $channel readable [list deck_done $channel $deck]
            puts "ngspice: $deck in slot $free"
        }
        vwait finished
    }
}

proc deck_done {channel deck} {
    global running finished output
    append output($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    catch {close $channel}
    write_file [file rootname $deck].log $output($channel)
    unset output($channel)
    dict unset running $channel
    incr finished
}

# Cases: bench, figure, corner, --at points, and the control block replaced.
proc cases {} {
    set supply_at {vdd=1.8 temp=27 wellsel=1}
    return [list \
        [list load regulation_mv tt $supply_at 2] \
        [list load regulation_mv fs_res_low $supply_at 2] \
        [list dropout vout_shift_pct tt $supply_at 2] \
        [list dropout vout_shift_pct fs_res_low $supply_at 2] \
        [list vref line_dc_mv_per_v tt {vdd=1.8 temp=27} 0] \
        [list vref line_dc_mv_per_v fs {vdd=1.8 temp=27} 0]]
}

proc paths_of {bench study root} {
    set load_pre {
        {1.8 0 -2} {1.8 0 -1} {1.8 0 1} {1.8 0 2} {1.55 0 0}
        {1.95 0 0} {1.8 1e-3 0} {1.8 2.5e-3 0} {1.55 5e-3 0} {1.95 5e-3 0}
    }
    set dropout_pre {
        {1.8 5e-3 -2} {1.8 5e-3 -1} {1.8 5e-3 1} {1.8 5e-3 2} {1.8 0 0}
        {1.8 1e-3 0} {1.95 5e-3 0} {1.7 5e-3 0} {1.55 0 0} {1.95 0 0}
    }
    switch $bench {
        load {
            set paths [supply_paths {1.8 0 0} {1.8 5e-3 0} $load_pre]
            set text "[supply_preamble $paths 0]\n[read_file [file join $study supply_paths.ctl]]"
            return [list [llength $paths] [inline_includes $text $root]]
        }
        dropout {
            set paths [supply_paths {1.8 5e-3 0} {1.55 5e-3 0} $dropout_pre]
            set text "[supply_preamble $paths 1]\n[read_file [file join $study supply_paths.ctl]]"
            return [list [llength $paths] [inline_includes $text $root]]
        }
        vref {
            return [list 13 [read_file [file join $study vref_paths.ctl]]]
        }
    }
}

# Read --work and --options; returns the repository root, the work folder and
# the list of settings
proc study_options {argv} {
    global study
    set root [file dirname [file dirname $study]]
    set work [file join $root build studies solve_scatter]
    set settings {reltol=1e-3 reltol=1e-4 reltol=1e-5 gmin=1e-15 gmin=1e-13}
    foreach {option value} $argv {
        switch -- $option {
            --work {set work [file normalize $value]}
            --options {set settings $value}
            default {error "unknown option $option"}
        }
    }
    return [list $root $work $settings]
}

proc main {argv} {
    global study
    lassign [study_options $argv] root work settings
    cd $root
    file mkdir [file join $work sim]

    # make each case's deck through signoff, then splice in the paths
    set jobs {}
    foreach case [cases] {
        lassign $case bench name corner at block
        lassign [paths_of $bench $study $root] count paths
        foreach setting $settings {
            lassign [run_sim $root $work $bench $corner $setting $at] out text
            set figure [parse_summary $text $bench $name]
            set decks [glob -nocomplain [file join $out spec $bench * run.sp]]
            if {[llength $decks] != 1} {
                error "expected one run.sp for $bench $corner, found [llength $decks]"
            }
            set folder [file join $work $bench.$corner.[string map {= "" " " _} $setting]]
            file mkdir $folder
            set source [file dirname [lindex $decks 0]]
            file copy -force [file join $source cells.spice] $folder
            file copy -force [file join $out spice .spiceinit] $folder
            set deck [splice_deck [read_file [lindex $decks 0]] $block $paths]
            write_file [file join $folder scatter.sp] $deck
            lappend jobs [list $bench $name $corner $setting $figure $count [file join $folder scatter.sp]]
        }
    }

    # run the scatter decks
    run_decks [lmap job $jobs {lindex $job 6}]

    # tabulate
    set failed 0
    set rows [list "| figure | corner | options | bench's figure | paths | min | max | spread | spread / figure |" \
        "|---|---|---|---|---|---|---|---|---|"]
    foreach job $jobs {
        lassign $job bench name corner setting figure count deck
        set log [file rootname $deck].log
        if {[catch {parse_paths [read_file $log] $count} figures]} {
            puts "FAIL $bench $corner $setting: $figures"
            incr failed
            continue
        }
        set sorted [lsort -real $figures]
        set width [spread $figures]
        set ratio [expr {$width / $figure}]
        lappend rows [format "| %s.%s | %s | %s | %.6g | %d | %.6g | %.6g | %.2g | %.2g |" \
            $bench $name $corner $setting $figure $count [lindex $sorted 0] [lindex $sorted end] $width $ratio]
        puts "$bench.$name $corner $setting: paths [join $figures { }]"
    }
    set table [join $rows "\n"]
    write_file [file join $work scatter_table.md] "$table\n"
    puts $table
    if {$failed} {
        puts "$failed case(s) printed no figure"
        exit 1
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
