* erramp: error amplifier of the regulator
.subckt erramp vin gnd vref fb gate nbias

* pmos bias from the reference
xbias_sink pbias nbias gnd gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xbias_diode pbias pbias vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=4

* level shifters, pmos followers in weak inversion
* Each follower has an n-well of its own tied to its source, because body
* effect would add about 0.1 V to a shift that the input chain cannot
* afford at VIN 1.55 V.
xshift_refsrc ref_shift pbias vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=4
xshift_ref1 gnd vref ref_shift ref_shift sky130_fd_pr__pfet_01v8_lvt w=2 l=1
xshift_ref2 gnd vref ref_shift ref_shift sky130_fd_pr__pfet_01v8_lvt w=2 l=1
xshift_ref3 gnd vref ref_shift ref_shift sky130_fd_pr__pfet_01v8_lvt w=2 l=1
xshift_ref4 gnd vref ref_shift ref_shift sky130_fd_pr__pfet_01v8_lvt w=2 l=1
xshift_ref5 gnd vref ref_shift ref_shift sky130_fd_pr__pfet_01v8_lvt w=2 l=1
xshift_ref6 gnd vref ref_shift ref_shift sky130_fd_pr__pfet_01v8_lvt w=2 l=1
xshift_ref7 gnd vref ref_shift ref_shift sky130_fd_pr__pfet_01v8_lvt w=2 l=1
xshift_ref8 gnd vref ref_shift ref_shift sky130_fd_pr__pfet_01v8_lvt w=2 l=1
xshift_fbsrc fb_shift pbias vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=4
xshift_fb1 gnd fb fb_shift fb_shift sky130_fd_pr__pfet_01v8_lvt w=2 l=1
xshift_fb2 gnd fb fb_shift fb_shift sky130_fd_pr__pfet_01v8_lvt w=2 l=1
xshift_fb3 gnd fb fb_shift fb_shift sky130_fd_pr__pfet_01v8_lvt w=2 l=1
xshift_fb4 gnd fb fb_shift fb_shift sky130_fd_pr__pfet_01v8_lvt w=2 l=1
xshift_fb5 gnd fb fb_shift fb_shift sky130_fd_pr__pfet_01v8_lvt w=2 l=1
xshift_fb6 gnd fb fb_shift fb_shift sky130_fd_pr__pfet_01v8_lvt w=2 l=1
xshift_fb7 gnd fb fb_shift fb_shift sky130_fd_pr__pfet_01v8_lvt w=2 l=1
xshift_fb8 gnd fb fb_shift fb_shift sky130_fd_pr__pfet_01v8_lvt w=2 l=1

* input pair and tail
xtail1 tail nbias gnd gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xtail2 tail nbias gnd gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xpair_ref1 first ref_shift tail gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xpair_ref2 first ref_shift tail gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xpair_fb1 first_b fb_shift tail gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xpair_fb2 first_b fb_shift tail gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1

* pmos loads with resistive common-mode feedback
xload1 first cm vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=4
xload2 first cm vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=4
xload3 first cm vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=4
xload4 first cm vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=4
xload_b1 first_b cm vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=4
xload_b2 first_b cm vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=4
xload_b3 first_b cm vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=4
xload_b4 first_b cm vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=4
xcmfb first cm gnd sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=272
xcmfb_b first_b cm gnd sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=272

* second stage, four times the tail current
* The drive units equal the load units, so at balance sixteen of them carry
* four times the tail current, which the four nbias copies sink. The sink is
* cascoded from ref_shift for gain. A cascode on xbias_sink from the same node
* closed a bias loop through pbias that ngspice's gmin stepping could not
* solve, so that copy runs about 20 % high and only sets the follower current.
xdrive1 gate first vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=4
xdrive2 gate first vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=4
xdrive3 gate first vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=4
xdrive4 gate first vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=4
xdrive5 gate first vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=4
xdrive6 gate first vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=4
xdrive7 gate first vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=4
xdrive8 gate first vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=4
xdrive9 gate first vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=4
xdrive10 gate first vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=4
xdrive11 gate first vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=4
xdrive12 gate first vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=4
xdrive13 gate first vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=4
xdrive14 gate first vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=4
xdrive15 gate first vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=4
xdrive16 gate first vin vin sky130_fd_pr__pfet_01v8_lvt w=4 l=4
xsink1 sink_mid nbias gnd gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xsink2 sink_mid nbias gnd gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xsink3 sink_mid nbias gnd gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xsink4 sink_mid nbias gnd gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xsink_casc1 gate ref_shift sink_mid gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xsink_casc2 gate ref_shift sink_mid gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xsink_casc3 gate ref_shift sink_mid gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1
xsink_casc4 gate ref_shift sink_mid gnd sky130_fd_pr__nfet_01v8_lvt w=2 l=1

* miller capacitor and nulling resistor
xmiller1 gate comp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xmiller2 gate comp sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xnull comp first gnd sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=5.5
.ends erramp
