# Tests of the ngspice cost tool

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root tests check.tcl]
set cases tests/cases/runcost
set work build/tests/runcost
file delete -force $work
file mkdir $work

# Stop on a missing case file
foreach name {trim vref stopped} {
    if {![file readable $cases/$name.txt]} {
        puts "runcost: FAIL cannot read $cases/$name.txt"
        exit 1
    }
}

# Write one run folder: its log is a case file, run from START for SECONDS
# Either file may be left out to make a garbled run.
proc run_folder {folder log start seconds {leave {}}} {
    global cases
    file mkdir $folder
    set deck [file join $folder run.sp]
    set channel [open $deck w]
    puts $channel "* run at tt, 1.8 v, 27 c\n.end"
    close $channel
    if {$leave ne "run.log.cmd"} {
        set channel [open [file join $folder run.log.cmd] w]
        puts $channel "cd $folder && stdbuf -oL ngspice -b $deck"
        close $channel
        exec touch -d @$start [file join $folder run.log.cmd]
    }
    if {$leave ne "run.log"} {
        file copy -force $cases/$log.txt [file join $folder run.log]
        exec touch -d @[format %.3f [expr {$start + $seconds}]] [file join $folder run.log]
    }
}

# Run the tool, returning {STATUS OUTPUT}
proc runcost {args} {
    set status [catch {exec tclsh tools/runcost.tcl {*}$args 2>@1} output]
    return [list $status $output]
}

# Read the CSV rows of a good folder as a dict by bench
proc rows {folder} {
    lassign [runcost -csv $folder] status output
    if {$status} {
        puts [join [lmap line [split $output \n] {string cat "       " $line}] \n]
        return {}
    }
    set result {}
    foreach line [lrange [split $output \n] 1 end] {
        set fields [split $line ,]
        dict set result [lindex $fields 0] [lrange $fields 1 end]
    }
    return $result
}

# Pick one bench's fields, or {} with none
proc row {rows bench} {
    expr {[dict exists $rows $bench] ? [dict get $rows $bench] : {}}
}

# Check that a folder is refused with a message
proc refused {name folder pattern} {
    lassign [runcost $folder] status output
    set ok [expr {$status == 1 && [string match "runcost: *$pattern*" $output] && ![string match *total* $output]}]
    check "$name fails, says '$pattern'" {$ok}
    if {!$ok} {
        puts [join [lmap line [split $output \n] {string cat "       " $line}] \n]
    }
}

# Sort two benches in both orders
# Each run starts late in its second, so whole seconds would read 1 s for both.
foreach {case first second} {forward 1.6 0.4 backward 0.4 1.6} {
    puts "case $case: alpha $first s, beta $second s"
    set folder $work/$case
    run_folder $folder/spec/alpha/tt trim 1000.7 $first
    run_folder $folder/spec/beta/tt trim 2000.7 $second
    lassign [runcost $folder] status output
    set lines [split $output \n]
    set alpha [lsearch -regexp $lines {^alpha }]
    set beta [lsearch -regexp $lines {^beta }]
    set larger [expr {$first > $second ? "alpha" : "beta"}]
    check "$case: exits 0" {$status == 0}
    check "$case: $larger comes first" {$alpha >= 0 && $beta >= 0 && ($larger eq "alpha" ? $alpha < $beta : $beta < $alpha)}
    check "$case: says what the seconds are" {[string match "*processor-seconds (run wall time of single-threaded ngspice)*" $output]}
    set rows [rows $folder]
    check "$case: alpha took $first s" {[lindex [row $rows alpha] 3] eq $first}
    check "$case: beta took $second s" {[lindex [row $rows beta] 3] eq $second}
    check "$case: total 2.0 s" {[lindex [row $rows total] 3] eq "2.0"}
}

# Count reloads and solves
puts "case counts: trim and vref logs, a fault's rerun and a clean rerun"
set folder $work/counts
run_folder $folder/spec/trim/tt_a trim 3000.1 2.5
run_folder $folder/spec/trim/tt_b trim 3000.2 2.5
run_folder $folder/spec/vref/tt vref 3000.3 1.2
run_folder $folder/faults/mim_quarter/run/spec/loop/tt trim 4000.0 3.0
run_folder $folder/faults/clean-spec/run/spec/vref/tt vref 5000.0 0.5
set channel [open $folder/faults/mim_quarter/run.log.cmd w]
puts $channel "cd /tmp/copy && signoff run signoff/supply.toml --only =spec --out $folder/faults/mim_quarter/run"
close $channel
set rows [rows $folder]
check "trim: 2 runs, 8 reloads, 6 solves, 5.0 s" {[row $rows trim] eq {2 8 6 5.0}}
check "vref: 1 run, 1 reload, 4 solves, 1.2 s" {[row $rows vref] eq {1 1 4 1.2}}
check "fault row: 1 run, 4 reloads, 3 solves, 3.0 s" {[row $rows "fault mim_quarter: loop"] eq {1 4 3 3.0}}
check "clean rerun row: 1 run, 1 reload, 4 solves, 0.5 s" {[row $rows "clean spec rerun: vref"] eq {1 1 4 0.5}}
check "total: 5 runs, 14 reloads, 17 solves, 9.7 s" {[row $rows total] eq {5 14 17 9.7}}
check "rows come largest first" {[dict keys $rows] eq {trim {fault mim_quarter: loop} vref {clean spec rerun: vref} total}}

# Refuse missing and garbled folders
puts "case refusals"
refused "a missing folder" $work/absent "no folder"
file mkdir $work/bare
refused "a folder without spec" $work/bare "no spec folder"
file mkdir $work/empty/spec
refused "a spec folder without benches" $work/empty "no bench folder"
file mkdir $work/idle/spec/alpha
refused "a bench without runs" $work/idle "no run folder"
run_folder $work/nolog/spec/alpha/tt trim 1000.0 1.0 run.log
refused "a run without run.log" $work/nolog "has no run.log"
run_folder $work/nocmd/spec/alpha/tt trim 1000.0 1.0 run.log.cmd
refused "a run without run.log.cmd" $work/nocmd "has no run.log.cmd"
run_folder $work/stopped/spec/alpha/tt trim 1000.0 1.0
run_folder $work/stopped/spec/alpha/ff stopped 1000.0 1.0
refused "a run.log without an analysis" $work/stopped "no \"Doing analysis\" line"
run_folder $work/backward/spec/alpha/tt trim 1000.5 -0.1
refused "a run.log older than its command" $work/backward "older than"
run_folder $work/stray/spec/alpha/tt trim 1000.0 1.0
run_folder $work/stray/rig/alpha trim 1000.0 1.0
refused "an ngspice run outside spec" $work/stray "outside spec"

# Pass a run of no length, the edge of the negative limit
run_folder $work/instant/spec/alpha/tt vref 1000.5 0.0
check "a run of 0.0 s passes" {[row [rows $work/instant] alpha] eq {1 1 4 0.0}}

puts "runcost tests: $failures of $count failed"
exit [expr {$failures ? 1 : 0}]
