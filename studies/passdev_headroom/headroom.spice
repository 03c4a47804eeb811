Native pass device gate voltage at 5 mA
* corner, temperature, finger count and p-well tie
.include point.spice

* bias at VIN 1.55 V with VOUT held at 1.2 V
vdrain drain 0 1.55
vsource source 0 1.2
vgate gate 0 1.3

* p-well follows the source (well_tie 1) or sits at gnd (well_tie 0)
ewell well 0 source 0 {well_tie}

* pass device of 10 um fingers
xpass drain gate source well sky130_fd_pr__nfet_03v3_nvt l=0.5 w=10 m={fingers}

* single finger, to check that m scales the kit device
vfinger finger_drain 0 1.55
xfinger finger_drain gate source well sky130_fd_pr__nfet_03v3_nvt l=0.5 w=10

.control
set num_threads=1

* gate needed for 5 mA
dc vgate 0.5 3.3 0.5m
meas dc vgate_needed find v(gate) when i(vdrain)=-5m
meas dc finger_current find i(vfinger) when i(vdrain)=-5m
echo "result vgate $&vgate_needed finger_current $&finger_current"

* output reached with the gate pulled to the rail
alter vgate dc = 1.55
dc vsource 0.9 1.55 0.1m
meas dc vout_at_rail find v(source) when i(vdrain)=-5m
echo "result vout_at_rail $&vout_at_rail"
quit
.endc
.end
