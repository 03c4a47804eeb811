# Own test runner

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
if {![info exists env(PDK_ROOT)]} {
    puts "own tests: PDK_ROOT is not set"
    exit 1
}
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
file mkdir build/tests

# Run one test script under Magic, echoing its own lines
proc magictest {name} {
    global magicrc
    puts "test $name"
    set log build/tests/$name.log
    if {![file readable $magicrc]} {
        puts "  FAIL no Magic start-up file at $magicrc"
        return 1
    }
    set status [catch {exec magic -dnull -noconsole -rcfile $magicrc tests/$name.tcl < /dev/null > $log 2>@1} message]
    set channel [open $log]
    set ours 0
    foreach line [split [read $channel] \n] {
        if {[regexp "^(  \\S|$name: )" $line]} {
            puts $line
            incr ours
        }
    }
    close $channel
    if {$status} {
        puts "  FAIL $name exited with an error (log in $log): [lindex [split $message \n] end]"
        return 1
    }
    if {!$ours} {
        puts "  FAIL $name printed no results (log in $log)"
        return 1
    }
    return 0
}

# Run one test script under tclsh
proc tcltest {name script} {
    puts "test $name"
    if {[catch {exec tclsh $script 2>@1} output]} {
        puts $output
        puts "  FAIL $name exited with an error"
        return 1
    }
    puts $output
    return 0
}

set failures 0
foreach name {params} {
    incr failures [magictest $name]
}
incr failures [tcltest original tests/original.tcl]
incr failures [tcltest trim_range studies/trim_range/test_trim_range.tcl]
incr failures [tcltest divider_points studies/divider_points/test_divider_points.tcl]
incr failures [tcltest passdev_width studies/passdev_width/test_width.tcl]
incr failures [tcltest centroid tests/centroid.tcl]
incr failures [tcltest benches tests/benches.tcl]
incr failures [tcltest vref_op tests/vref_op.tcl]
incr failures [tcltest supply_benches tests/supply_benches.tcl]
incr failures [tcltest start_benches tests/start_benches.tcl]
incr failures [tcltest trim_search tests/trim_search.tcl]
incr failures [tcltest loop_benches tests/loop_benches.tcl]
incr failures [tcltest stretch_benches tests/stretch_benches.tcl]
incr failures [tcltest amp_saturation tests/amp_saturation.tcl]
incr failures [tcltest solve_nodes tests/solve_nodes.tcl]
incr failures [tcltest runcost tests/runcost.tcl]
incr failures [tcltest solve_scatter studies/solve_scatter/test_run_scatter.tcl]
incr failures [tcltest extraction_cost studies/extraction_cost/test_run_cost.tcl]
puts [expr {$failures ? "own tests: $failures failed" : "own tests: passed"}]
exit [expr {$failures ? 1 : 0}]
