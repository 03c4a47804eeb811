# Nodes that the regulator benches check after each operating point
#
# ngspice reads a node that does not exist as a warning and skips its test,
# so a check list that names a renamed node would pass a false point. Every
# node of each bench's list must be a net of the netlist, and the list must
# hold every tap of the divider and the first stage's nodes.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests check.tcl]

set decks {iq.sp load.sp dropout.sp psrr.sp loop.sp slew.sp trim.sp settle.sp startup.sp step.sp noise.sp trim_search.inc}
set cells {supply erramp divider}

# Read a whole file, or stop the test when it can't be read
proc slurp {path} {
    if {![file readable $path]} {
        puts "solve_nodes: FAIL cannot read $path"
        exit 1
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Nets of one subcircuit: its pins and every word of its element lines
# but the element's name and, for a subcircuit call, the cell's name and
# parameters
proc nets {text cell} {
    if {![regexp -line "^\\.subckt $cell (.*)$" $text -> pins]} {
        error "no subcircuit $cell"
    }
    set body [lindex [regexp -inline "\\.subckt $cell \[^\n\]*\n(.*?)\n\\.ends" $text] 1]
    set result [split $pins]
    foreach line [split $body \n] {
        if {![regexp {^x} $line]} {
            continue
        }
        foreach word [lrange [split $line] 1 end-1] {
            if {![string match *=* $word]} {
                lappend result $word
            }
        }
    }
    return [lsort -unique $result]
}

# Nodes of every `foreach node` list of a deck, one list per solve
proc lists {text} {
    set result {}
    foreach {-> nodes} [regexp -all -inline -line {^\s*foreach node (.*)$} $text] {
        lappend result [split [string trim $nodes]]
    }
    return $result
}

# The nodes of a list that name no net, given the nets by path
proc missing {nodes known} {
    set result {}
    foreach node $nodes {
        set parts [split $node .]
        set path [expr {[llength $parts] == 1 ? "top" : [join [lrange $parts 0 end-1] .]}]
        if {![dict exists $known $path] || [lsearch -exact [dict get $known $path] [lindex $parts end]] < 0} {
            lappend result $node
        }
    }
    return $result
}

set known [dict create top {vin vout sense}]
dict set known xdut [nets [slurp [file join $root netlist supply.spice]] supply]
dict set known xdut.xamp [nets [slurp [file join $root netlist erramp.spice]] erramp]
dict set known xdut.xdiv [nets [slurp [file join $root netlist divider.spice]] divider]
set required {vout xdut.fb xdut.gate xdut.xamp.cm xdut.xamp.comp xdut.xamp.first xdut.xamp.first_b}
for {set tap 0} {$tap < 32} {incr tap} {
    lappend required xdut.xdiv.tap$tap
}

# Show that the test itself sees a wrong name and a missing tap
puts "the test's own cases"
check "a misspelt node is missing" {[missing {vout xdut.xamp.cmx xdut.xdiv.tap3} $known] eq {xdut.xamp.cmx}}
check "a node of an unknown cell is missing" {[missing {xdut.xref.cm} $known] eq {xdut.xref.cm}}
check "a tap past the string is missing" {[missing {xdut.xdiv.tap32} $known] eq {xdut.xdiv.tap32}}
check "the real names are found" {[missing $required $known] eq {}}
check "a garbled netlist stops the reading" {[catch {nets "* nothing here\n" supply}]}

# Check every list of every deck
puts "the benches"
foreach deck $decks {
    set found [lists [slurp [file join $root benches $deck]]]
    check "$deck: [llength $found] checked solves" {[llength $found] > 0}
    set k 0
    foreach nodes $found {
        incr k
        set absent [missing $nodes $known]
        check "$deck, solve $k: every node is a net ([join $absent {, }])" {$absent eq {}}
        set left {}
        foreach node $required {
            if {[lsearch -exact $nodes $node] < 0} {
                lappend left $node
            }
        }
        check "$deck, solve $k: the list holds every tap and first-stage node ([join $left {, }])" {$left eq {}}
    }
}

puts "solve node tests: $failures of $count failed"
exit [expr {$failures ? 1 : 0}]
