Loop gain and phase margin by a Tian probe

* The block runs at trim code 16 until the trim search is in place.
.param iload=0
vsupply vin 0 dc {vdd}
xdut vin 0 vout sense 0 0 0 0 vin vin supply
isink vout 0 dc {iload}

* break the loop: sense sits vprobe above vout, and iprobe drives vout
vprobe sense vout dc 0 ac 1
iprobe 0 vout dc 0 ac 0


* solve by source stepping alone, and check the point
* The kit's xhigh_po model turns its resistance to zero and then negative some
* tens of volts across a body. Gmin stepping settles there often and voids
* runs with overflows in the model, and source stepping settles there on a
* few percent of mismatch samples (taps at tens of volts, cm at 1e8 V). Each
* operating point is therefore checked, and while any node of the divider or
* of the first stage lies outside the rails it is solved again, first by a
* transient whose end state after 1 ms is taken as the point, then by gmin
* stepping. ngspice solves the point again
* for each ac or tran analysis, and a second solve from a solved state can
* settle on a false point where the first did not (loop bench, tt, VIN 1.95 V,
* 200 uA: taps at 20 to 48 V, vout 0.33 V). A fresh solve repeats exactly, so
* every solve and every analysis runs on the circuit loaded afresh by reset,
* with its alters and the method that passed, and gets the point checked.
.options noopiter gminsteps=0 rshunt=1e12

.control
set num_threads=1

* the solve's counters live in the constants plot, made before any
* analysis, so that every plot sees them
let method = 0
let outside = 1

* Each pair of runs is combined as in M. Tian et al., "Striving for
* small-signal stability", IEEE Circuits and Devices Magazine, January 2001.
* Tv is -v(vout)/v(sense) with the voltage injected, and Ti is the current into
* the vout side over the current into the sense side with the current
* injected. The loop gain (Tv Ti - 1)/(Tv + Ti + 2) is positive at DC, and a
* loop with one pole has a margin of 90 deg.

* solve on the circuit loaded afresh by source stepping, and while a node
* of the divider or of the first stage lies outside the rails, again by a
* 1 ms transient, then by gmin stepping
let method = 0
let outside = 1
while outside and method < 3
  reset
  if method = 1
    optran 0 0 0 1u 1m 0
  end
  if method = 2
    optran 0 1 0 1u 1m 0
  end
  op
  let outside = 0
  foreach node vout xdut.fb xdut.gate xdut.xamp.cm xdut.xamp.comp xdut.xamp.first xdut.xamp.first_b xdut.xdiv.tap0 xdut.xdiv.tap1 xdut.xdiv.tap2 xdut.xdiv.tap3 xdut.xdiv.tap4 xdut.xdiv.tap5 xdut.xdiv.tap6 xdut.xdiv.tap7 xdut.xdiv.tap8 xdut.xdiv.tap9 xdut.xdiv.tap10 xdut.xdiv.tap11 xdut.xdiv.tap12 xdut.xdiv.tap13 xdut.xdiv.tap14 xdut.xdiv.tap15 xdut.xdiv.tap16 xdut.xdiv.tap17 xdut.xdiv.tap18 xdut.xdiv.tap19 xdut.xdiv.tap20 xdut.xdiv.tap21 xdut.xdiv.tap22 xdut.xdiv.tap23 xdut.xdiv.tap24 xdut.xdiv.tap25 xdut.xdiv.tap26 xdut.xdiv.tap27 xdut.xdiv.tap28 xdut.xdiv.tap29 xdut.xdiv.tap30 xdut.xdiv.tap31
    if v($node) > v(vin) + 0.2 or v($node) < -0.2
      let outside = 1
    end
  end
  let method = method + outside
end
if outside
  echo "no operating point with the divider and first stage inside the rails"
  quit
end

* inject voltage, then current, with the load
* load the circuit afresh for the analysis, with the method that passed
reset
if method = 1
  optran 0 0 0 1u 1m 0
end
if method = 2
  optran 0 1 0 1u 1m 0
end
ac dec 100 10m 1g
let tv = -v(vout)/v(sense)
set voltage = $curplot
* load the circuit afresh for the analysis, with the method that passed
reset
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
if method = 1
  optran 0 0 0 1u 1m 0
end
if method = 2
  optran 0 1 0 1u 1m 0
end
ac dec 100 10m 1g
let ti = (1 + i(vprobe))/(-i(vprobe))
let t = ({$voltage}.tv*ti - 1)/({$voltage}.tv + ti + 2)
set loaded = $curplot

* repeat both with the bleeder as the only load
* solve on the circuit loaded afresh by source stepping, and while a node
* of the divider or of the first stage lies outside the rails, again by a
* 1 ms transient, then by gmin stepping
let method = 0
let outside = 1
while outside and method < 3
  reset
  alter isink dc = 0
  if method = 1
    optran 0 0 0 1u 1m 0
  end
  if method = 2
    optran 0 1 0 1u 1m 0
  end
  op
  let outside = 0
  foreach node vout xdut.fb xdut.gate xdut.xamp.cm xdut.xamp.comp xdut.xamp.first xdut.xamp.first_b xdut.xdiv.tap0 xdut.xdiv.tap1 xdut.xdiv.tap2 xdut.xdiv.tap3 xdut.xdiv.tap4 xdut.xdiv.tap5 xdut.xdiv.tap6 xdut.xdiv.tap7 xdut.xdiv.tap8 xdut.xdiv.tap9 xdut.xdiv.tap10 xdut.xdiv.tap11 xdut.xdiv.tap12 xdut.xdiv.tap13 xdut.xdiv.tap14 xdut.xdiv.tap15 xdut.xdiv.tap16 xdut.xdiv.tap17 xdut.xdiv.tap18 xdut.xdiv.tap19 xdut.xdiv.tap20 xdut.xdiv.tap21 xdut.xdiv.tap22 xdut.xdiv.tap23 xdut.xdiv.tap24 xdut.xdiv.tap25 xdut.xdiv.tap26 xdut.xdiv.tap27 xdut.xdiv.tap28 xdut.xdiv.tap29 xdut.xdiv.tap30 xdut.xdiv.tap31
    if v($node) > v(vin) + 0.2 or v($node) < -0.2
      let outside = 1
    end
  end
  let method = method + outside
end
if outside
  echo "no operating point with the divider and first stage inside the rails"
  quit
end
* load the circuit afresh for the analysis, with the method that passed
reset
alter isink dc = 0
if method = 1
  optran 0 0 0 1u 1m 0
end
if method = 2
  optran 0 1 0 1u 1m 0
end
ac dec 100 10m 1g
let tv = -v(vout)/v(sense)
set voltage = $curplot
* load the circuit afresh for the analysis, with the method that passed
reset
alter isink dc = 0
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
if method = 1
  optran 0 0 0 1u 1m 0
end
if method = 2
  optran 0 1 0 1u 1m 0
end
ac dec 100 10m 1g
let ti = (1 + i(vprobe))/(-i(vprobe))
let t = ({$voltage}.tv*ti - 1)/({$voltage}.tv + ti + 2)
set bleeder = $curplot

* find every 0 dB crossing of each loop gain
* The margin is taken at the worst crossing, because a gain that comes back
* above 0 dB (a peak past the first crossover) can ring there with less phase
* left than at the first crossing. The crossover is the last fall through 0 dB.
foreach name $loaded $bleeder
  setplot $name
  let gain = db(t)
  let phase = 180/pi*cph(t)
  let logf = log10(real(frequency))
  let points = length(gain)
  let crossings = 0
  let margin = 1e6
  let unity = 0
  let k = 1
  while k < points
    let low = gain[k-1]
    let high = gain[k]
    if (low > 0 and high <= 0) or (low <= 0 and high > 0)
      let share = low/(low - high)
      let at = logf[k-1] + share*(logf[k] - logf[k-1])
      let lag = phase[k-1] + share*(phase[k] - phase[k-1])
      let crossings = crossings + 1
      if 180 + lag < margin
        let margin = 180 + lag
        let worst = 10^at
      end
      if low > 0
        let unity = 10^at
      end
    end
    let k = k + 1
  end
end

* report the loaded loop
* The sweep's first point, 10 mHz, stands for DC.
setplot $loaded
let loop_gain_dc_db = gain[0]
let k = 1
while logf[k] < 3
  let k = k + 1
end
let share = (3 - logf[k-1])/(logf[k] - logf[k-1])
let loop_gain_1k_db = gain[k-1] + share*(gain[k] - gain[k-1])
echo "loop_gain_dc_db = $&loop_gain_dc_db"
echo "loop_gain_1k_db = $&loop_gain_1k_db"

* A loop that never crosses 0 dB prints no margin, so the row fails.
if crossings > 0
  echo "phase_margin_deg = $&margin"
  echo "least margin at $&worst Hz of $&crossings crossings"
else
  echo "the loaded loop gain never crosses 0 dB"
end
if unity > 0
  echo "crossover_hz = $&unity"
end

* report the bleeder alone
setplot $bleeder
if crossings > 0
  echo "bleeder_phase_margin_deg = $&margin"
  echo "least bleeder margin at $&worst Hz of $&crossings crossings"
else
  echo "the bleeder loop gain never crosses 0 dB"
end
.endc

.end
