* test input written for studies/passdev_width/test_width.tcl, not a simulation: cells.spice holding the pass device with m=30
.subckt passdev vin gnd gate vout wellsel nbias
xpass vin gate vout pwell sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 m=30
.ends
