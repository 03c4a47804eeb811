AC gate capacitance of the 600 um pass device

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* bias the lone pass device with its p-well on the source
vdrain drain 0 dc 1.8 ac 0
vsource source 0 dc 1.2 ac 0
vgate gate 0 dc 1.15 ac 1
xpass drain gate source source sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5 m=60

.control
set num_threads=1

* find the gate for 5 mA
dc vgate 0.5 1.6 0.1m
meas dc gate_load find v(gate) when i(vdrain)=-5e-3
alter vgate dc = $&gate_load

* read the operating point at 5 mA
op
let gate_load_v = v(gate)
let pass_load_ua = -1e6*i(vdrain)
let cgg_load_pf = 1e12*@m.xpass.msky130_fd_pr__nfet_03v3_nvt[cgg]
let overlap_load_pf = 1e12*(@m.xpass.msky130_fd_pr__nfet_03v3_nvt[cgso] + @m.xpass.msky130_fd_pr__nfet_03v3_nvt[cgdo])
echo "gate_load_v = $&gate_load_v"
echo "pass_load_ua = $&pass_load_ua"
echo "cgg_load_pf = $&cgg_load_pf"
echo "overlap_load_pf = $&overlap_load_pf"

* probe the gate at 5 mA
* Drive 1 V at 1 MHz into the gate, so the gate current is the admittance. The
* source delivers the current, so its branch current is the negative of it.
ac lin 1 1meg 1meg
let ac_load_pf = 1e12*(-imag(i(vgate)))/(2*pi*frequency)
let ac_real_load_ps = 1e12*(-real(i(vgate)))
let ac_imag_load_us = 1e6*(-imag(i(vgate)))
echo "ac_load_pf = $&ac_load_pf"
echo "ac_real_load_ps = $&ac_real_load_ps"
echo "ac_imag_load_us = $&ac_imag_load_us"

* find the gate for the bleeder alone
* The 16.73 uA is the pass current of the gate_cap bench at 600 um and no load.
dc vgate 0.5 1.6 0.1m
meas dc gate_noload find v(gate) when i(vdrain)=-16.73e-6
alter vgate dc = $&gate_noload

* read the operating point with the bleeder alone
op
let gate_noload_v = v(gate)
let pass_noload_ua = -1e6*i(vdrain)
let cgg_noload_pf = 1e12*@m.xpass.msky130_fd_pr__nfet_03v3_nvt[cgg]
let overlap_noload_pf = 1e12*(@m.xpass.msky130_fd_pr__nfet_03v3_nvt[cgso] + @m.xpass.msky130_fd_pr__nfet_03v3_nvt[cgdo])
echo "gate_noload_v = $&gate_noload_v"
echo "pass_noload_ua = $&pass_noload_ua"
echo "cgg_noload_pf = $&cgg_noload_pf"
echo "overlap_noload_pf = $&overlap_noload_pf"

* probe the gate with the bleeder alone
ac lin 1 1meg 1meg
let ac_noload_pf = 1e12*(-imag(i(vgate)))/(2*pi*frequency)
let ac_real_noload_ps = 1e12*(-real(i(vgate)))
let ac_imag_noload_us = 1e6*(-imag(i(vgate)))
echo "ac_noload_pf = $&ac_noload_pf"
echo "ac_real_noload_ps = $&ac_real_noload_ps"
echo "ac_imag_noload_us = $&ac_imag_noload_us"
.endc

.end
