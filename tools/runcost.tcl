#!/usr/bin/env tclsh
# ngspice cost of a signoff run

set usage {usage: tclsh tools/runcost.tcl ?-csv? FOLDER

FOLDER is the output folder of one signoff run (build/signoff/NAME). Each
ngspice run of the spec check lies in a folder spec/BENCH/RUN. The spec check
of each fault is run again on a patched copy in faults/FAULT/run/spec/BENCH/RUN
and printed as "fault FAULT: BENCH". A clean rerun in faults/clean-spec, made
when the copies lack large files, is printed as "clean spec rerun: BENCH".
Rows are sorted by seconds, the largest first, and followed by the total.

  runs     run folders
  reloads  circuit loads: 1 for the first, plus each line of run.log that
           begins "Reset re-loads circuit" (one for each reset)
  solves   lines of run.log that begin "Doing analysis at TEMP". ngspice prints
           one for each op, dc, ac, tran or noise command, however many points
           it sweeps. The transient fallback that optran sets up for an op is
           part of that op and is not counted again.
  seconds  processor-seconds, taken as the wall time of the single-threaded
           ngspice run: modification time of run.log minus that of
           run.log.cmd, read by GNU stat to the nanosecond. The time spent
           waiting for I/O is included, so the figure is an upper bound.

-csv prints the same rows as CSV.
A missing folder, a run folder without run.log or run.log.cmd, a run.log
without any "Doing analysis" line, a negative duration or an ngspice command
outside these folders stops the tool with status 1.}

# Stop with a message
proc fail {message} {
    puts stderr "runcost: $message"
    exit 1
}

# Read the arguments
set csv 0
set folder {}
foreach word $argv {
    if {$word eq "-csv"} {
        set csv 1
    } elseif {[string match -* $word] || $folder ne {}} {
        puts stderr $usage
        fail "unexpected argument $word"
    } else {
        set folder $word
    }
}
if {$folder eq {}} {
    puts stderr $usage
    fail "no folder given"
}
if {![file isdirectory $folder]} {
    fail "no folder at $folder"
}

# Read modification times of files, in seconds with nanoseconds
proc mtimes {paths} {
    if {[catch {exec stat -c %.9Y {*}$paths} output]} {
        fail "stat failed: $output"
    }
    set times [split $output \n]
    if {[llength $times] != [llength $paths]} {
        fail "stat gave [llength $times] times for [llength $paths] files"
    }
    foreach time $times {
        if {![string is double -strict $time]} {
            fail "stat gave no time: $time"
        }
    }
    return $times
}

# Count loads and analyses of one run.log
proc counts {log} {
    set channel [open $log]
    set text [read $channel]
    close $channel
    set resets [regexp -all -line {^Reset re-loads circuit} $text]
    set solves [regexp -all -line {^Doing analysis at TEMP} $text]
    if {!$solves} {
        fail "$log has no \"Doing analysis\" line, so ngspice never solved"
    }
    return [list [expr {1 + $resets}] $solves]
}

# Add up the runs of one spec folder, one row for each bench
proc benches {spec prefix} {
    global rows counted
    set benches [lsort [glob -nocomplain -types d -directory $spec *]]
    if {![llength $benches]} {
        fail "$spec holds no bench folder"
    }
    foreach bench $benches {
        set runs [lsort [glob -nocomplain -types d -directory $bench *]]
        if {![llength $runs]} {
            fail "$bench holds no run folder"
        }
        set paths {}
        foreach run $runs {
            foreach name {run.log.cmd run.log} {
                if {![file isfile [file join $run $name]]} {
                    fail "$run has no $name"
                }
                lappend paths [file join $run $name]
            }
        }
        set reloads 0
        set solves 0
        set seconds 0.0
        foreach run $runs {start finish} [mtimes $paths] {
            set duration [expr {$finish - $start}]
            if {$duration < 0} {
                fail "$run/run.log is older than its run.log.cmd by [format %.3f [expr {-$duration}]] s"
            }
            lassign [counts [file join $run run.log]] loads analyses
            incr reloads $loads
            incr solves $analyses
            set seconds [expr {$seconds + $duration}]
            dict set counted [file normalize [file join $run run.log.cmd]] 1
        }
        lappend rows [list $prefix[file tail $bench] [llength $runs] $reloads $solves $seconds]
    }
}

# Read the clean run and every fault's run
set rows {}
set counted {}
if {![file isdirectory [file join $folder spec]]} {
    fail "$folder holds no spec folder"
}
benches [file join $folder spec] {}
foreach fault [lsort [glob -nocomplain -types d -directory [file join $folder faults] *]] {
    set spec [file join $fault run spec]
    if {[file isdirectory $spec]} {
        set name [file tail $fault]
        if {[string match clean-* $name]} {
            benches $spec "[string map {- { }} $name] rerun: "
        } else {
            benches $spec "fault $name: "
        }
    }
}

# Refuse ngspice runs in other places, which the table would leave out
proc commands {folder} {
    set found {}
    foreach path [glob -nocomplain -types f -directory $folder *.cmd] {
        lappend found $path
    }
    foreach child [glob -nocomplain -types d -directory $folder *] {
        lappend found {*}[commands $child]
    }
    return $found
}
foreach path [commands $folder] {
    set channel [open $path]
    set command [read $channel]
    close $channel
    if {[regexp {\mngspice\M} $command] && ![dict exists $counted [file normalize $path]]} {
        fail "$path runs ngspice outside spec/BENCH/RUN"
    }
}

# Sort by seconds, largest first, and by name among equals
set rows [lsort -real -decreasing -index 4 [lsort -index 0 $rows]]
set total {total 0 0 0 0.0}
foreach row $rows {
    foreach column {1 2 3 4} {
        lset total $column [expr {[lindex $total $column] + [lindex $row $column]}]
    }
}
set heading {bench runs reloads solves seconds}
set lines [lmap row [list {*}$rows $total] {lreplace $row 4 4 [format %.1f [lindex $row 4]]}]

# Print CSV
if {$csv} {
    proc field {text} {
        if {[regexp {[",\n]} $text]} {
            return "\"[string map {\" \"\"} $text]\""
        }
        return $text
    }
    foreach line [list $heading {*}$lines] {
        puts [join [lmap value $line {field $value}] ,]
    }
    exit 0
}

# Print the table
set width [string length [lindex $heading 0]]
foreach line $lines {
    set width [expr {max($width, [string length [lindex $line 0]])}]
}
set format "%-${width}s  %5s  %7s  %6s  %9s"
puts "ngspice runs of $folder"
puts "seconds are processor-seconds (run wall time of single-threaded ngspice)"
puts ""
puts [format $format {*}$heading]
foreach line [lrange $lines 0 end-1] {
    puts [format $format {*}$line]
}
puts [string repeat - [string length [format $format {*}$heading]]]
puts [format $format {*}[lindex $lines end]]
