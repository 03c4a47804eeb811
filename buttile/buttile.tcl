# buttile tiler package

# Call Tcl's string command as ::string in this namespace, because buttile::string shadows it
namespace eval buttile {
    variable home [file dirname [file normalize [info script]]]
    variable leafdir [file join [file dirname $home] leaf]
    variable maxcolumns 12
    namespace export pair mirror ring string mimarray
}

# Report a parameter error
proc buttile::fail {proc message} {
    return -code error -errorcode {BUTTILE PARAM} "buttile::$proc: $message"
}

# Parse -key value options against defaults
proc buttile::options {proc defaults arguments} {
    if {[llength $arguments] % 2} {
        fail $proc "options must come in -name value pairs"
    }
    set result $defaults
    foreach {key value} $arguments {
        set name [::string range $key 1 end]
        if {[::string index $key 0] ne "-" || ![dict exists $defaults $name]} {
            fail $proc "unknown option $key (known: [join [lmap k [dict keys $defaults] {::string cat - $k}] {, }])"
        }
        dict set result $name $value
    }
    dict for {name value} $result {
        if {$value eq "" && $name ni {body}} {
            fail $proc "option -$name is required"
        }
    }
    return $result
}

# Check a count parameter
proc buttile::positive {proc name value} {
    if {![::string is entier -strict $value]} {
        fail $proc "$name must be a positive integer, got '$value'"
    }
    if {$value <= 0} {
        fail $proc "$name must be a positive integer, got $value"
    }
    return $value
}

# Check a cell name
proc buttile::cellname {proc value} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
        fail $proc "cell name '$value' must start with a letter and hold only letters, digits and _"
    }
    return $value
}

# Check the output folder
proc buttile::outdir {proc value} {
    if {![file isdirectory $value]} {
        fail $proc "output folder '$value' does not exist"
    }
    if {![file writable $value]} {
        fail $proc "output folder '$value' is not writable"
    }
    return [file normalize $value]
}

# Choose the body net and append it to the cell's ports
proc buttile::ports {proc family body names} {
    if {$body eq ""} {
        set body [expr {[dict get $family unit well] eq "none" ? "gnd" : "vdd"}]
    }
    if {$body in $names} {
        fail $proc "body net '$body' clashes with a $proc port"
    }
    return [concat $names [list $body]]
}

source [file join $buttile::home leaf.tcl]
source [file join $buttile::home pattern.tcl]
source [file join $buttile::home grid.tcl]
source [file join $buttile::home spice.tcl]
source [file join $buttile::home pair.tcl]
source [file join $buttile::home mirror.tcl]
source [file join $buttile::home ring.tcl]
source [file join $buttile::home string.tcl]
source [file join $buttile::home mimarray.tcl]

package provide buttile 0.1
