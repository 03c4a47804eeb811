Loop gain by a broken loop closed at DC

* The block runs at trim code 16 until the trim search is in place.
.param iload=1m
vsupply vin 0 dc {vdd}
xdut vin 0 vout sense 0 0 0 0 vin vin supply
isink vout 0 dc {iload}

* Close the loop at DC through lbreak and drive sense through cdrive.
* At 10 mHz lbreak is still 63 Mohm and cdrive 16 ohm, far from the output's
* own impedance and from the divider's 850 kohm.
lbreak vout sense 1g
cdrive drive sense 1
vdrive drive 0 dc 0 ac 1

.control
set num_threads=1
ac dec 200 10m 1g

* take the loop gain as the return at vout over the drive at sense
let loop = -v(vout)/v(sense)
let gain = db(loop)
let phase = 180/pi*cph(loop)

* take the margin at the last fall through 0 dB
* A failed measure leaves the vector as it was, so a gain that never falls
* through 0 dB keeps the crossover at 0 and prints no margin.
let unity = 0
meas ac unity when gain=0 fall=last
if unity > 0
  meas ac lag find phase at=unity
  let phase_margin_deg = 180 + lag
  echo "phase_margin_deg = $&phase_margin_deg"
  echo "crossover_hz = $&unity"
end
.endc

.end
