# Gallery cells

set cells {
    gallery_pair      {pair -name gallery_pair -leaf nfet_unit -units 4 -rows 2}
    gallery_mirror    {mirror -name gallery_mirror -leaf nfet_unit -ratio 4 -input 2 -rows 2}
    gallery_mirror_p  {mirror -name gallery_mirror_p -leaf pfet_unit -ratio 4 -input 2 -rows 2}
    gallery_string    {string -name gallery_string -leaf res_unit -segments 32 -tile ptap_ring -body gnd}
    gallery_mim       {mimarray -name gallery_mim -leaf mim_unit -caps {a 2 b 2} -rows 2 -columns 2 -dummies 1}
    gallery_cout      {mimarray -name gallery_cout -leaf mim_unit -caps {top 56} -rows 8 -columns 7 -dummies 0}
    gallery_pair_ring {ring -name gallery_pair_ring -cell gallery_pair -tile ptap_ring -net gnd}
}

# Build the cell that GALLERY_CELL names, exiting non-zero on any error because Magic would go on
if {[catch {
    lappend auto_path [file normalize [file join [file dirname [info script]] ..]]
    package require buttile
    set cell $env(GALLERY_CELL)
    if {![dict exists $cells $cell]} {
        error "no gallery cell '$cell' (known: [join [dict keys $cells] {, }])"
    }
    set call [dict get $cells $cell]
    buttile::[lindex $call 0] {*}[lrange $call 1 end] -outdir build
} message]} {
    puts stderr $message
    exit 1
}
exit 0
