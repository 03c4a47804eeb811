Gallery pfet mirror ratio

* feed supply and draw input current
vsupply vdd 0 {vdd}
iinput input_drain 0 10u
vinput_sense in input_drain 0

* place mirror
xdut in out vdd gallery_mirror_p

* hold output drain at input voltage
eoutput hold 0 in 0 1
voutput_sense out hold 0

.control
set num_threads=1
op

* compare ratio with 4
let ratio = i(voutput_sense)/i(vinput_sense)
let error_pct = 100*abs(ratio/4 - 1)

* Round to 1 ppm before printing, as in mirror.sp, so solver noise on matched
* units does not read as a figure missing its unit prefix.
let ratio_error_pct = floor(1e4*error_pct + 0.5)/1e4
echo "ratio_error_pct = $&ratio_error_pct"
.endc

.end
