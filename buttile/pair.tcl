# Common-centroid differential pair

# Build a cross-coupled pair: units per side, rows, one transistor leaf
proc buttile::pair {args} {
    set option [buttile::options pair {name "" leaf "" units 4 rows 2 outdir "" body ""} $args]
    dict with option {}

    buttile::cellname pair $name
    buttile::positive pair units $units
    buttile::positive pair rows $rows
    set family [buttile::leaf::family pair $leaf]
    set outdir [buttile::outdir pair $outdir]
    set ports [buttile::ports pair $family $body {da db ga gb s}]
    set body [lindex $ports end]
    set rowlist [buttile::pattern::pair pair $units $rows]

    set devices [dict create \
        A [dict create D da G ga S s] \
        B [dict create D db G gb S s]]
    return [buttile::grid::build $name $family $rowlist $devices $body $ports $outdir]
}
