# Nodes that the regulator benches check after each operating point
#
# The rail check fails a point on a node that does not exist, so a list that
# names a renamed node would void every run. Every node of the list in
# benches/solve_setup.inc must be a net of the netlist, the list must hold
# every tap of the divider and the first stage's nodes, and every bench must
# check its points against that list.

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

# Nodes of every `foreach node` list of a deck, one list per check, with
# $rail_nodes read as the shared list
proc lists {text shared} {
    set result {}
    foreach {-> nodes} [regexp -all -inline -line {^\s*foreach node (.*)$} $text] {
        set nodes [string trim $nodes]
        lappend result [expr {$nodes eq {$rail_nodes} ? $shared : [split $nodes]}]
    }
    return $result
}

# The shared list of benches/solve_setup.inc, or {} when it has none
proc shared_list {text} {
    if {![regexp -line {^set rail_nodes = \( (.*) \)$} $text -> nodes]} {
        return {}
    }
    split $nodes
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
check "a deck's own list and the shared list are both read" \
    {[lists "foreach node vout xdut.fb\n  foreach node \$rail_nodes\n" {vout}] eq {{vout xdut.fb} vout}}
check "a set-up without the shared list gives none" {[shared_list "set rail_node = ( vout )\n"] eq {}}

# Check the shared list
puts "the shared list"
set shared [shared_list [slurp [file join $root benches solve_setup.inc]]]
set absent [missing $shared $known]
check "solve_setup.inc: [llength $shared] nodes, every one a net ([join $absent {, }])" {[llength $shared] > 0 && $absent eq {}}
set left {}
foreach node $required {
    if {[lsearch -exact $shared $node] < 0} {
        lappend left $node
    }
}
check "solve_setup.inc: the list holds every tap and first-stage node ([join $left {, }])" {$left eq {}}

# Check that every bench sets up the list and checks against it
puts "the benches"
foreach deck $decks {
    set text [slurp [file join $root benches $deck]]
    if {$deck ne "trim_search.inc"} {
        check "$deck: reads benches/solve_setup.inc" {[regexp -line {^\.include benches/solve_setup\.inc$} $text]}
    }
    set checks [regexp -all -line {^\s*\.include benches/rails\.inc$} $text]
    set found [lists $text $shared]
    check "$deck: $checks checked solves and [llength $found] own node lists" {$checks + [llength $found] > 0}
    set k 0
    foreach nodes $found {
        incr k
        set absent [missing $nodes $known]
        check "$deck, list $k: every node is a net ([join $absent {, }])" {$absent eq {}}
        set left {}
        foreach node $required {
            if {[lsearch -exact $nodes $node] < 0} {
                lappend left $node
            }
        }
        check "$deck, list $k: the list holds every tap and first-stage node ([join $left {, }])" {$left eq {}}
    }
}

puts "solve node tests: $failures of $count failed"
exit [expr {$failures ? 1 : 0}]
