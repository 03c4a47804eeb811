# Gallery pair

# Exit non-zero on any error, because Magic would go on after one
if {[catch {
    lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
    package require buttile
    buttile::pair -name gallery_pair -leaf nfet_unit -units 4 -rows 2 -outdir build
} message]} {
    puts stderr $message
    exit 1
}
exit 0
