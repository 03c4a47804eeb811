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

* drift over -20 to 85 degC in 1 degC steps, level at 27 degC
dc temp -20 85 1
let drift_mv = 1000*(maximum(v(vref)) - minimum(v(vref)))
let vref_mv = 1000*v(vref)[47]
echo "drift_mv = $&drift_mv"
echo "vref_mv = $&vref_mv"

* DC line sensitivity between the supply ends
dc vsupply 1.55 1.95 0.05
let line_dc_mv_per_v = 1000*abs(v(vref)[8] - v(vref)[0])/0.4
echo "line_dc_mv_per_v = $&line_dc_mv_per_v"

* line sensitivity at 1 kHz
ac lin 1 1k 1k
let line_1k_mv_per_v = 1000*mag(v(vref))
echo "line_1k_mv_per_v = $&line_1k_mv_per_v"
.endc

.end
