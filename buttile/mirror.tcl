# Ratioed current mirror

# Build a 1:ratio mirror from input units, diode on the input, sources on the body net
proc buttile::mirror {args} {
    set option [buttile::options mirror {name "" leaf "" ratio "" input 2 rows 2 outdir "" body ""} $args]
    dict with option {}

    buttile::cellname mirror $name
    buttile::positive mirror ratio $ratio
    buttile::positive mirror input $input
    buttile::positive mirror rows $rows
    set family [buttile::leaf::family mirror $leaf]
    set outdir [buttile::outdir mirror $outdir]
    set ports [buttile::ports mirror $family $body {in out}]
    set body [lindex $ports end]
    set rowlist [buttile::pattern::mirror mirror $input $ratio $rows]

    set devices [dict create \
        A [dict create D in G in S $body] \
        B [dict create D out G in S $body]]
    return [buttile::grid::build $name $family $rowlist $devices $body $ports $outdir]
}
