# Shared test assertion

set pending [file join [file dirname [file normalize [info script]]] .. signoff pending]

set failures 0
set count 0

# Print one verdict line and count failures
proc check {name condition} {
    global failures count
    incr count
    if {[uplevel 1 [list expr $condition]]} {
        puts "  ok   $name"
    } else {
        puts "  FAIL $name"
        incr failures
    }
}

# Read the ids of the listed misses, the pending rows that begin with a prefix
proc listed_misses {prefix} {
    global pending
    set ids {}
    set channel [open $pending]
    foreach line [split [read $channel] \n] {
        if {[string match $prefix* $line]} {
            lappend ids [string range [lindex [split $line] 0] [string length $prefix] end]
        }
    }
    close $channel
    return $ids
}

# Start ngspice as signoff does
# The start-up file sets the HSPICE-compatible reading that signoff uses with
# this kit, so a deck that parses only without it fails here as it would there.
proc signoff_spiceinit {work} {
    global env
    set init [file join $work init]
    file mkdir $init
    set channel [open [file join $init .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
    close $channel
    set env(SPICE_USERINIT_DIR) $init
}

# Read every "name = number" line of a simulator log into a dict
proc printed_figures {output} {
    set result {}
    foreach {-> figure value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        if {[string is double -strict $value]} {
            dict set result $figure $value
        }
    }
    return $result
}

# Pick one figure from a dict of figures, or {} with none
proc pick {result figure} {
    expr {[dict exists $result $figure] ? [dict get $result $figure] : {}}
}
