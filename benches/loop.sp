Loop gain and phase margin by a Tian probe

* The block runs at trim code 16 until the trim search is in place.
.param iload=0
vsupply vin 0 dc {vdd}
xdut vin 0 vout sense 0 0 0 0 vin vin supply
isink vout 0 dc {iload}

* break the loop: sense sits vprobe above vout, and iprobe drives vout
vprobe sense vout dc 0 ac 1
iprobe 0 vout dc 0 ac 0


* solve by source stepping alone, and check every point against the rails
* (benches/solve_setup.inc gives the reason), with the operating point kept
* beside every ac analysis so that the check can read it
.options noopiter gminsteps=0 rshunt=1e12 keepopinfo

.control
.include benches/solve_setup.inc
let row_load = @isink[dc]

* Each pair of runs is combined as in M. Tian et al., "Striving for
* small-signal stability", IEEE Circuits and Devices Magazine, January 2001.
* Tv is -v(vout)/v(sense) with the voltage injected, and Ti is the current into
* the vout side over the current into the sense side with the current
* injected. The loop gain (Tv Ti - 1)/(Tv + Ti + 2) is positive at DC, and a
* loop with one pole has a margin of 90 deg.
*
* Each ac analysis solves its operating point from the state that the one
* before it left, and keepopinfo keeps that point in the plot before the ac
* plot, where the rail check reads it. While it fails, the analysis runs again
* on the circuit loaded afresh with its alters, then with a 1 ms transient,
* then with gmin stepping.

* inject voltage, then current, with the load
let method = 0
let outside = 1
while outside and method < 4
  if method > 0
    reset
  end
  alter isink dc = row_load
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  if method = 2
    optran 0 0 0 1u 1m 0
  end
  if method = 3
    optran 0 1 0 1u 1m 0
  end
  ac dec 100 10m 1g
  set analysis = $curplot
  setplot previous
  .include benches/rails.inc
  setplot $analysis
  let method = method + outside
end
if outside
  echo "no operating point with the divider and first stage inside the rails"
  quit
end
let tv = -v(vout)/v(sense)
set voltage = $curplot
let method = 0
let outside = 1
while outside and method < 4
  if method > 0
    reset
  end
  alter isink dc = row_load
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  if method = 2
    optran 0 0 0 1u 1m 0
  end
  if method = 3
    optran 0 1 0 1u 1m 0
  end
  ac dec 100 10m 1g
  set analysis = $curplot
  setplot previous
  .include benches/rails.inc
  setplot $analysis
  let method = method + outside
end
if outside
  echo "no operating point with the divider and first stage inside the rails"
  quit
end
let ti = (1 + i(vprobe))/(-i(vprobe))
let t = ({$voltage}.tv*ti - 1)/({$voltage}.tv + ti + 2)
set loaded = $curplot

* repeat both with the bleeder as the only load
let method = 0
let outside = 1
while outside and method < 4
  if method > 0
    reset
  end
  alter isink dc = 0
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  if method = 2
    optran 0 0 0 1u 1m 0
  end
  if method = 3
    optran 0 1 0 1u 1m 0
  end
  ac dec 100 10m 1g
  set analysis = $curplot
  setplot previous
  .include benches/rails.inc
  setplot $analysis
  let method = method + outside
end
if outside
  echo "no operating point with the divider and first stage inside the rails"
  quit
end
let tv = -v(vout)/v(sense)
set voltage = $curplot
let method = 0
let outside = 1
while outside and method < 4
  if method > 0
    reset
  end
  alter isink dc = 0
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  if method = 2
    optran 0 0 0 1u 1m 0
  end
  if method = 3
    optran 0 1 0 1u 1m 0
  end
  ac dec 100 10m 1g
  set analysis = $curplot
  setplot previous
  .include benches/rails.inc
  setplot $analysis
  let method = method + outside
end
if outside
  echo "no operating point with the divider and first stage inside the rails"
  quit
end
let ti = (1 + i(vprobe))/(-i(vprobe))
let t = ({$voltage}.tv*ti - 1)/({$voltage}.tv + ti + 2)
set bleeder = $curplot

* find every 0 dB crossing of each loop gain
* The margin is taken at the worst crossing, because a gain that comes back
* above 0 dB (a peak past the first crossover) can ring there with less phase
* left than at the first crossing. The crossover is the last fall through 0 dB.
* The crossings are found on whole vectors, each point paired with the next,
* because a while loop over the 1101 points took about 4.5 s of a 9 s run.
foreach name $loaded $bleeder
  setplot $name
  let gain = db(t)
  let phase = 180/pi*cph(t)
  let logf = log10(real(frequency))
  let points = length(gain)
  let low = gain[0,points-2]
  let high = gain[1,points-1]
  let fall = (low gt 0) and (high le 0)
  let cross = fall or ((low le 0) and (high gt 0))
  let crossings = mean(cross)*length(cross)
  let share = cross*low/(cross*(low - high) + 1 - cross)
  let at = logf[0,points-2] + share*(logf[1,points-1] - logf[0,points-2])
  let lag = phase[0,points-2] + share*(phase[1,points-1] - phase[0,points-2])
  let candidate = cross*(180 + lag) + (1 - cross)*1e6
  let margin = vecmin(candidate)
  let index = vector(points - 1)
  let first = vecmin((candidate eq margin)*index + (candidate ne margin)*points)
  let worst = 10^at[first]
  let last = vecmax(fall*(index + 1)) - 1
  let unity = 0
  if last >= 0
    let unity = 10^at[last]
  end
end

* report the loaded loop
* The sweep's first point, 10 mHz, stands for DC.
setplot $loaded
let loop_gain_dc_db = gain[0]
let k = vecmax((logf lt 3)*(vector(points) + 1))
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
