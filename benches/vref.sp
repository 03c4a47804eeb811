Reference level, drift, line sensitivity and supply current

* supply with a 1 V AC part for the line transfer
vsupply vin 0 dc {vdd} ac 1
xdut vin 0 vref nbias vref

.control
set num_threads=1

* supply current at the corner's own supply and temperature
op
let iq_ua = -1e6*i(vsupply)
echo "iq_ua = $&iq_ua"

* drift over -20 to 85 degC in 5 degC steps
* ngspice solves every point of a temperature sweep afresh, by gmin stepping,
* so the step sets the run time. 5 degC steps gave the drift of 1 degC steps
* at every corner but fs_res_low, whose curve peaks inside the range and
* read 0.004 mV lower (doc/vref.rst, Benches).
dc temp -20 85 5
let drift_mv = 1000*(maximum(v(vref)) - minimum(v(vref)))
echo "drift_mv = $&drift_mv"

* level at 27 degC, a sweep of one point, read by mean because a single
* point can't be indexed
dc temp 27 27 1
let vref_mv = 1000*mean(v(vref))
echo "vref_mv = $&vref_mv"

* DC line sensitivity between the supply ends
dc vsupply 1.55 1.95 0.4
let line_dc_mv_per_v = 1000*abs(v(vref)[1] - v(vref)[0])/0.4
echo "line_dc_mv_per_v = $&line_dc_mv_per_v"

* line sensitivity at 1 kHz
ac lin 1 1k 1k
let line_1k_mv_per_v = 1000*mag(v(vref))
echo "line_1k_mv_per_v = $&line_1k_mv_per_v"
.endc

.end
