* vref: threshold-voltage reference with bias output
.subckt vref vin gnd vref nbias

* beta multiplier, input diode and 1:8 degenerated pair
xbeta_in beta_n beta_n gnd gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xbeta_out1 beta_mid beta_n beta_res gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xbeta_out2 beta_mid beta_n beta_res gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xbeta_out3 beta_mid beta_n beta_res gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xbeta_out4 beta_mid beta_n beta_res gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xbeta_out5 beta_mid beta_n beta_res gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xbeta_out6 beta_mid beta_n beta_res gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xbeta_out7 beta_mid beta_n beta_res gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xbeta_out8 beta_mid beta_n beta_res gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xbeta_casc1 beta_p beta_nc beta_mid gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xbeta_casc2 beta_p beta_nc beta_mid gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xbeta_casc3 beta_p beta_nc beta_mid gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xbeta_casc4 beta_p beta_nc beta_mid gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xbeta_casc5 beta_p beta_nc beta_mid gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xbeta_casc6 beta_p beta_nc beta_mid gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xbeta_casc7 beta_p beta_nc beta_mid gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xbeta_casc8 beta_p beta_nc beta_mid gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xbeta_r1 beta_res gnd gnd sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=56
xbeta_r2 beta_res gnd gnd sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=56
xbeta_r3 beta_res gnd gnd sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=56
xbeta_r4 beta_res gnd gnd sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=56

* beta multiplier pmos mirror, cascoded output
* The input is a plain diode, because a cascode inside the diode loop needs the
* diode's gate-source voltage to hold both saturation voltages. At fs and
* 85 degC that left 109 mV for the two margins together, and mismatch samples
* pushed one or the other into triode.
xbeta_pin beta_p beta_p vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=4
xbeta_pout beta_s2 beta_p vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=4
xbeta_pcout1 beta_n pcasc beta_s2 vin sky130_fd_pr__pfet_01v8_lvt w=2 l=1
xbeta_pcout2 beta_n pcasc beta_s2 vin sky130_fd_pr__pfet_01v8_lvt w=2 l=1
xbeta_pcout3 beta_n pcasc beta_s2 vin sky130_fd_pr__pfet_01v8_lvt w=2 l=1
xbeta_pcout4 beta_n pcasc beta_s2 vin sky130_fd_pr__pfet_01v8_lvt w=2 l=1

* nmos cascode bias, half current
xbeta_ncsrc beta_s3 beta_p vin vin sky130_fd_pr__pfet_01v8_lvt w=2 l=4
xbeta_ncsrcc1 beta_nc pcasc beta_s3 vin sky130_fd_pr__pfet_01v8_lvt w=2 l=1
xbeta_ncsrcc2 beta_nc pcasc beta_s3 vin sky130_fd_pr__pfet_01v8_lvt w=2 l=1
xbeta_ncdiode1 beta_nc beta_nc gnd gnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16
xbeta_ncdiode2 beta_nc beta_nc gnd gnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16

* pmos cascode bias, shared by every cascode
* The sink mirrors the long nmos diode in strong inversion, where threshold
* mismatch moves its current far less than in weak inversion. The earlier
* replica bias, fed by a weak-inversion sink off xbeta_in, spread the least
* saturation margin with an 18 mV sigma at fs and 85 degC.
xcasc_diode pcasc pcasc vin vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8
xcasc_sink pcasc beta_nc gnd gnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16

* gate-source voltage source: current is vgs_res over the resistor
* The follower is wide to keep its gate low, because the output cascode into
* vgs_drain has the least headroom of the cell at fs, -20 degC and VIN 1.55 V.
xvgs_sense vgs_drain vgs_res gnd gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xvgs_follow1 vgs_p vgs_drain vgs_res gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xvgs_follow2 vgs_p vgs_drain vgs_res gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xvgs_follow3 vgs_p vgs_drain vgs_res gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xvgs_follow4 vgs_p vgs_drain vgs_res gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xvgs_follow5 vgs_p vgs_drain vgs_res gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xvgs_follow6 vgs_p vgs_drain vgs_res gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xvgs_follow7 vgs_p vgs_drain vgs_res gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xvgs_follow8 vgs_p vgs_drain vgs_res gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xvgs_follow9 vgs_p vgs_drain vgs_res gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xvgs_follow10 vgs_p vgs_drain vgs_res gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xvgs_follow11 vgs_p vgs_drain vgs_res gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xvgs_follow12 vgs_p vgs_drain vgs_res gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xvgs_follow13 vgs_p vgs_drain vgs_res gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xvgs_follow14 vgs_p vgs_drain vgs_res gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xvgs_follow15 vgs_p vgs_drain vgs_res gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xvgs_r1 vgs_res gnd gnd sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=180
xvgs_r2 vgs_res gnd gnd sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=180

* gate-source voltage source pmos mirror, cascoded output
xvgs_pin vgs_p vgs_p vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=4
xvgs_pout vgs_s2 vgs_p vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=4
xvgs_pcout1 vgs_drain pcasc vgs_s2 vin sky130_fd_pr__pfet_01v8_lvt w=2 l=1
xvgs_pcout2 vgs_drain pcasc vgs_s2 vin sky130_fd_pr__pfet_01v8_lvt w=2 l=1
xvgs_pcout3 vgs_drain pcasc vgs_s2 vin sky130_fd_pr__pfet_01v8_lvt w=2 l=1
xvgs_pcout4 vgs_drain pcasc vgs_s2 vin sky130_fd_pr__pfet_01v8_lvt w=2 l=1

* reference diode, fed four beta units and one gate-source unit
xsum_beta1 sum_s1 beta_p vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=4
xsum_betac1_1 vref pcasc sum_s1 vin sky130_fd_pr__pfet_01v8_lvt w=2 l=1
xsum_betac1_2 vref pcasc sum_s1 vin sky130_fd_pr__pfet_01v8_lvt w=2 l=1
xsum_betac1_3 vref pcasc sum_s1 vin sky130_fd_pr__pfet_01v8_lvt w=2 l=1
xsum_betac1_4 vref pcasc sum_s1 vin sky130_fd_pr__pfet_01v8_lvt w=2 l=1
xsum_beta2 sum_s2 beta_p vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=4
xsum_betac2_1 vref pcasc sum_s2 vin sky130_fd_pr__pfet_01v8_lvt w=2 l=1
xsum_betac2_2 vref pcasc sum_s2 vin sky130_fd_pr__pfet_01v8_lvt w=2 l=1
xsum_betac2_3 vref pcasc sum_s2 vin sky130_fd_pr__pfet_01v8_lvt w=2 l=1
xsum_betac2_4 vref pcasc sum_s2 vin sky130_fd_pr__pfet_01v8_lvt w=2 l=1
xsum_beta3 sum_s3 beta_p vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=4
xsum_betac3_1 vref pcasc sum_s3 vin sky130_fd_pr__pfet_01v8_lvt w=2 l=1
xsum_betac3_2 vref pcasc sum_s3 vin sky130_fd_pr__pfet_01v8_lvt w=2 l=1
xsum_betac3_3 vref pcasc sum_s3 vin sky130_fd_pr__pfet_01v8_lvt w=2 l=1
xsum_betac3_4 vref pcasc sum_s3 vin sky130_fd_pr__pfet_01v8_lvt w=2 l=1
xsum_beta4 sum_s4 beta_p vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=4
xsum_betac4_1 vref pcasc sum_s4 vin sky130_fd_pr__pfet_01v8_lvt w=2 l=1
xsum_betac4_2 vref pcasc sum_s4 vin sky130_fd_pr__pfet_01v8_lvt w=2 l=1
xsum_betac4_3 vref pcasc sum_s4 vin sky130_fd_pr__pfet_01v8_lvt w=2 l=1
xsum_betac4_4 vref pcasc sum_s4 vin sky130_fd_pr__pfet_01v8_lvt w=2 l=1
xsum_vgs sum_s5 vgs_p vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=4
xsum_vgsc1 vref pcasc sum_s5 vin sky130_fd_pr__pfet_01v8_lvt w=2 l=1
xsum_vgsc2 vref pcasc sum_s5 vin sky130_fd_pr__pfet_01v8_lvt w=2 l=1
xsum_vgsc3 vref pcasc sum_s5 vin sky130_fd_pr__pfet_01v8_lvt w=2 l=1
xsum_vgsc4 vref pcasc sum_s5 vin sky130_fd_pr__pfet_01v8_lvt w=2 l=1
xref vref vref gnd gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=4

* bias output diode, one gate-source unit
xbias_p bias_s vgs_p vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=4
xbias_pc1 nbias pcasc bias_s vin sky130_fd_pr__pfet_01v8_lvt w=2 l=1
xbias_pc2 nbias pcasc bias_s vin sky130_fd_pr__pfet_01v8_lvt w=2 l=1
xbias_pc3 nbias pcasc bias_s vin sky130_fd_pr__pfet_01v8_lvt w=2 l=1
xbias_pc4 nbias pcasc bias_s vin sky130_fd_pr__pfet_01v8_lvt w=2 l=1
xbias nbias nbias gnd gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1

* beta multiplier start-up
* The pull-up is four long devices in series because one device of the longest
* modelled length still draws about 2 uA with its gate at ground.
xbeta_up1 vin gnd beta_u1 vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
xbeta_up2 beta_u1 gnd beta_u2 vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
xbeta_up3 beta_u2 gnd beta_u3 vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
xbeta_up4 beta_u3 gnd beta_start vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
xbeta_detect beta_start beta_n gnd gnd sky130_fd_pr__nfet_01v8_lvt w=8 l=1
xbeta_kick beta_p beta_start beta_n gnd sky130_fd_pr__nfet_01v8_lvt w=1 l=1
xbeta_kickc pcasc beta_start gnd gnd sky130_fd_pr__nfet_01v8_lvt w=1 l=1

* resistor clamps
* The xhigh_po model turns negative past a few hundred volts across its body,
* and ngspice's Newton steps reached that and settled on false points at
* single sweep points. Each resistor is therefore made of long units in
* parallel, and the drain junctions of a dummy pfet and a dummy nfet hold each
* resistor node between a diode drop below gnd and a diode drop above vin. A
* mismatch sample at ff, resistors low, -20 degC settled with beta_res at
* -19 V while only the pfet clamp was there. A node between two units in
* series would have no clamp at all.
xbeta_clamp beta_res vin beta_res vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xvgs_clamp vgs_res vin vgs_res vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
xbeta_clampn beta_res gnd beta_res gnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
xvgs_clampn vgs_res gnd vgs_res gnd sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15

* gate-source voltage source start-up
xvgs_up1 vin gnd vgs_u1 vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
xvgs_up2 vgs_u1 gnd vgs_u2 vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
xvgs_up3 vgs_u2 gnd vgs_u3 vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
xvgs_up4 vgs_u3 gnd vgs_start vin sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20
xvgs_detect vgs_start vgs_res gnd gnd sky130_fd_pr__nfet_01v8_lvt w=8 l=1
xvgs_kick vgs_p vgs_start vgs_res gnd sky130_fd_pr__nfet_01v8_lvt w=1 l=1
xvgs_kickc pcasc vgs_start gnd gnd sky130_fd_pr__nfet_01v8_lvt w=1 l=1
.ends vref
