Gallery mirror ratio

* feed supply and input current
vsupply vdd 0 {vdd}
iinput vdd in 10u
vinput_sense in input_drain 0

* place mirror
xdut input_drain out 0 gallery_mirror

* hold output drain at input voltage
eoutput hold 0 in 0 1
voutput_sense hold out 0

.control
set num_threads=1
op

* compare ratio with 4
let ratio = i(voutput_sense)/i(vinput_sense)
let error_pct = 100*abs(ratio/4 - 1)

* Round to 1 ppm before printing. Identical units give an error of about 1e-10 %,
* which is solver noise and would read as a figure missing its unit prefix.
let ratio_error_pct = floor(1e4*error_pct + 0.5)/1e4
echo "ratio_error_pct = $&ratio_error_pct"
.endc

.end
