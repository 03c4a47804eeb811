# Ratioed current mirror

# Build a 1:ratio mirror from input units, diode on the input, sources on the body net
proc buttile::mirror {args} {
    set option [buttile::options mirror {name "" leaf "" ratio "" input 2 rows 2 outdir "" body ""} $args]
    dict with option {}

    buttile::cellname mirror $name
    if {![string is entier -strict $ratio] || $ratio <= 0} {
        buttile::fail mirror "ratio must be a positive integer, got '$ratio'"
    }
    buttile::positive mirror input $input
    buttile::positive mirror rows $rows
    set family [buttile::leaf::family mirror $leaf]
    set outdir [buttile::outdir mirror $outdir]
    if {$body eq ""} {
        set body [expr {[dict get $family unit well] eq "none" ? "gnd" : "vdd"}]
    }
    set ports [list in out $body]
    if {[llength [lsort -unique $ports]] != 3} {
        buttile::fail mirror "body net '$body' clashes with a mirror port"
    }
    set rowlist [buttile::pattern::mirror mirror $input $ratio $rows]

    set devices [dict create \
        A [dict create D in G in S $body] \
        B [dict create D out G in S $body]]
    return [buttile::grid::build $name $family $rowlist $devices $body $ports $outdir]
}
