Reference start-up from 0 V

* The DC value is the running supply, which the operating point uses. The
* transient starts from 0 V on every node and follows the ramp. The corner at
* ramp + 1 ms puts a time point exactly on the start of the window.
vsupply vin 0 dc {vdd} pwl(0 0 {ramp} {vdd} {ramp+1m} {vdd})
vramp ramp_time 0 {ramp}
xdut vin 0 vref nbias vref

* Trapezoidal integration rings by about 2 mV from step to step on the slow
* tail at a 2 us step, which would read as a settling error.
.options method=gear

.control
set num_threads=1

* running point of the same deck
op
let running = v(vref)
let rise = v(ramp_time)
let finish = rise + 2m
let settled = rise + 1m
let maxstep = 2u
if rise > 1m
  let maxstep = 10u
end
set running = "$&running"
set finish = "$&finish"
set settled = "$&settled"
set maxstep = "$&maxstep"

* power up from 0 V and take the worst deviation 1 to 2 ms after the ramp
tran 0.1u $finish 0 $maxstep uic
meas tran high max v(vref) from=$settled to=$finish
meas tran low min v(vref) from=$settled to=$finish
let above = high - $running
let below = low - $running
let worst = above
if abs(below) > abs(above)
  let worst = below
end
let vref_error_mv = 1000*worst
echo "vref_error_mv = $&vref_error_mv"
.endc

.end
