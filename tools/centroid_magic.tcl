# Device boxes for the centroid check, run inside Magic

# Extract a loaded cell hierarchically into NAME.spice in the current folder
proc centroid_extract {cell} {
    extract no all
    extract do local
    extract all
    ext2spice hierarchy on
    ext2spice subcircuit top on
    ext2spice format ngspice
    ext2spice scale off
    ext2spice cthresh infinite
    ext2spice -o $cell.spice
}

# Write the lambda in um and the box of every device of every subcell, in um
#   Magic's .ext files give one corner of each device. The device layer is the
#   smallest layer under that corner, because wells and implants under a gate
#   always reach further than the gate.
proc centroid_devices {top path} {
    set out [open $path w]
    units lambda
    box values 0 0 100 100
    units microns
    puts $out "lambda [expr {[lindex [box values] 2] / 100.0}]"

    foreach ext [lsort [glob -nocomplain *.ext]] {
        set cell [file rootname [file tail $ext]]
        if {$cell eq $top} continue

        # Read the device corners in internal units
        set corners {}
        set channel [open $ext]
        foreach line [split [read $channel] \n] {
            if {[regexp {^device \S+ \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) } $line -> x1 y1 x2 y2]} {
                lappend corners [list $x1 $y1 $x2 $y2]
            }
        }
        close $channel
        if {![llength $corners]} continue

        load $cell
        foreach corner $corners {
            units internal
            box values {*}$corner
            select clear
            select area
            set best {}
            foreach layer [lindex [what -list] 0] {
                select top cell
                select clear
                select area $layer
                units microns
                lassign [select bbox] x1 y1 x2 y2
                units internal
                set area [expr {($x2 - $x1) * ($y2 - $y1)}]
                if {$best eq {} || $area < [lindex $best 0]} {
                    set best [list $area $layer $x1 $y1 $x2 $y2]
                }
            }
            if {$best eq {}} {
                puts $out "device $cell none"
            } else {
                puts $out "device $cell [lrange $best 1 end]"
            }
        }
    }
    close $out
}
