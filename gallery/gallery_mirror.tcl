# Gallery mirror, 1:4

# Exit non-zero on any error, because Magic would go on after one
if {[catch {
    lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
    package require buttile
    buttile::mirror -name gallery_mirror -leaf nfet_unit -ratio 4 -input 2 -rows 2 -outdir build
} message]} {
    puts stderr $message
    exit 1
}
exit 0
