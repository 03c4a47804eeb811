* cout: output capacitor array
.subckt cout vout gnd

* MIM units, top plate c0 on vout
xcap1 vout gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap2 vout gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap3 vout gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap4 vout gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap5 vout gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap6 vout gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap7 vout gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap8 vout gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap9 vout gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap10 vout gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap11 vout gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap12 vout gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap13 vout gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap14 vout gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap15 vout gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap16 vout gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap17 vout gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap18 vout gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap19 vout gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap20 vout gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap21 vout gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap22 vout gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap23 vout gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap24 vout gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap25 vout gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap26 vout gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap27 vout gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap28 vout gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap29 vout gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap30 vout gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap31 vout gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap32 vout gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap33 vout gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap34 vout gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap35 vout gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap36 vout gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap37 vout gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap38 vout gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap39 vout gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap40 vout gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap41 vout gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap42 vout gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap43 vout gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap44 vout gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap45 vout gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap46 vout gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap47 vout gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap48 vout gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap49 vout gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap50 vout gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap51 vout gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap52 vout gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap53 vout gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap54 vout gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap55 vout gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcap56 vout gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends cout
