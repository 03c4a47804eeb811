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

# Read a whole text file
proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Read a SPICE number with its scale suffix
proc spice_number {text} {
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?$} $text -> mantissa suffix]} {
        error "not a number: $text"
    }
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    set scale [expr {$suffix eq {} ? 1.0 : [dict get $scales [string tolower $suffix]]}]
    return [expr {$mantissa * $scale}]
}

# Run a deck with lines put after its title and before its last line, where
# signoff puts its header and its parameters: writes NAME.sp and NAME.log in
# a folder and returns every printed figure as a dict
proc deck_figures {deck folder name ahead after} {
    set channel [open $deck]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts $channel [lindex $lines 0]
    puts $channel [join $ahead \n]
    puts $channel [join [lrange $lines 1 end-1] \n]
    puts $channel [join $after \n]
    puts $channel [lindex $lines end]
    close $channel
    catch {exec ngspice -b $path 2>@1} output
    set channel [open [file join $folder $name.log] w]
    puts $channel $output
    close $channel
    return [printed_figures $output]
}
