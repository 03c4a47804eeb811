* passdev: native pass device with p-well select and bleeder
.subckt passdev vin gnd gate vout wellsel nbias

* pass device, 60 fingers of W 10 L 0.5
* The finger count goes in m, because with nf ngspice 45 bins the model on the
* total width and finds no bin for 600 um.
xpass vin gate vout pwell sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 m=60

* p-well select, to vout when wellsel is high and to gnd when low
* The p-well sits in a deep n-well that only the layout draws, so nothing is
* tied for it here.
xwell_invp wellsel_b wellsel vin vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xwell_invn wellsel_b wellsel gnd gnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xwell_source pwell wellsel_b vout vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xwell_ground pwell wellsel_b gnd gnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15

* bleeder, mirrored from nbias
xbleed1 vout nbias gnd gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xbleed2 vout nbias gnd gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xbleed3 vout nbias gnd gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xbleed4 vout nbias gnd gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xbleed5 vout nbias gnd gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xbleed6 vout nbias gnd gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xbleed7 vout nbias gnd gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xbleed8 vout nbias gnd gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xbleed9 vout nbias gnd gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xbleed10 vout nbias gnd gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xbleed11 vout nbias gnd gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xbleed12 vout nbias gnd gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xbleed13 vout nbias gnd gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xbleed14 vout nbias gnd gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xbleed15 vout nbias gnd gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xbleed16 vout nbias gnd gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xbleed17 vout nbias gnd gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xbleed18 vout nbias gnd gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xbleed19 vout nbias gnd gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
.ends passdev
