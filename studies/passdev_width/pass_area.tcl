# Pass device outline from the kit's generator

snap internal
set scale [cif scale out]

# draw every row split of each finger count
foreach fingers $env(PASSDEV_FINGERS) {
    for {set rows 1} {$rows <= 8} {incr rows} {
        if {$fingers % $rows != 0} {
            continue
        }
        load pass_${fingers}_$rows -force
        box 0 0 0 0
        set parameters [dict merge [sky130::sky130_fd_pr__nfet_03v3_nvt_defaults] \
            [dict create w 10 l 0.5 nf [expr {$fingers / $rows}] m $rows guard 1]]
        sky130::sky130_fd_pr__nfet_03v3_nvt_draw $parameters

        # measure everything drawn, guard ring and implants included
        select top cell
        lassign [select bbox] left bottom right top
        puts [format "outline %d %d %.3f %.3f" $fingers $rows \
            [expr {($right - $left) * $scale}] [expr {($top - $bottom) * $scale}]]
    }
}

quit -noprompt
