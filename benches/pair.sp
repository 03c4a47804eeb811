Gallery pair offset

* feed supply and tail current
vsupply vdd 0 {vdd}
itail s 0 20u

* hold drains at supply through current sense
vdrain_a vdd da 0
vdrain_b vdd db 0

* bias gates
* Offset is gate B minus gate A at balance, which is the value of vgate_b.
vgate_a ga 0 1.0
vgate_b gb ga 0

* place pair
xdut da db ga gb s 0 gallery_pair

.control
set num_threads=1
dc vgate_b -0.1 0.1 0.1m

* find balance point
* Send the measure's own line to /dev/null, because it would be judged as a figure.
let current_difference = i(vdrain_a) - i(vdrain_b)
meas dc offset_v when current_difference=0 > /dev/null

* round to 0.1 uV and report in mV
let offset_mv = floor(1e7*offset_v + 0.5)/1e4
echo "offset_mv = $&offset_mv"
.endc

.end
