Start-up time of the supply

* tie the p-well to the source unless a row says otherwise
.param wellsel=1
* the code that the trim search replaces
.param trimcode=16

* ramp VIN from 0 V to 1.8 V in 1 us, and draw 5 mA through a resistor
* A current source would pull VOUT below 0 V while VIN ramps, so the load is
* the resistor that draws 5 mA at 1.2 V.
vsupply vin 0 dc 1.8 pwl(0 0 1u 1.8)
vsense vout sense 0
rload vout 0 240
xdut vin 0 vout sense trim0 trim1 trim2 trim3 trim4 wellsel supply

* drive each trim pin from vin by its bit of the code, trim4 the MSB
etrim0 trim0 0 vin 0 {trimcode - 2*floor(trimcode/2)}
etrim1 trim1 0 vin 0 {floor(trimcode/2) - 2*floor(trimcode/4)}
etrim2 trim2 0 vin 0 {floor(trimcode/4) - 2*floor(trimcode/8)}
etrim3 trim3 0 vin 0 {floor(trimcode/8) - 2*floor(trimcode/16)}
etrim4 trim4 0 vin 0 {floor(trimcode/16) - 2*floor(trimcode/32)}
ewell wellsel 0 vin 0 {wellsel}

* solve by source stepping alone, and check every point (benches/load.sp
* gives the reason)
* The transient integrates by gear with trtol=1, as in benches/settle.sp,
* whose comments give the reason.
.options noopiter gminsteps=0 rshunt=1e12 method=gear trtol=1 keepopinfo

.control
.include benches/solve_setup.inc
let attempt = 0
let runaway = 1

* the trim search takes the load off by rload
set trim_rload
.endc

* search the code at VIN 1.8 V and no load
.include benches/trim_search.inc

.control
* solve the final point at VIN 1.8 V and 5 mA with the code held, from the
* searched state, and while a node of the divider or of the first stage lies
* outside the rails, or VOUT lies more than 60 mV from 1.2 V (benches/settle.sp
* gives the reason), again on the circuit loaded afresh, by a 1 ms transient,
* then by gmin stepping
let method = 0
let outside = 1
let rail_vout_low = 1.14
let rail_vout_high = 1.26
while outside and method < 4
  if method > 0
    reset
  end
  if method = 2
    optran 0 0 0 1u 1m 0
  end
  if method = 3
    optran 0 1 0 1u 1m 0
  end
  op
  .include benches/rails.inc
  let method = method + outside
end
let rail_vout_low = -1e3
let rail_vout_high = 1e3
if outside
  echo "no regulating operating point with the divider and first stage inside the rails"
  quit
end
let vout_final_v = v(vout)
set final = $curplot

* ramp from 0 V on every node, with no operating point and no nodesets
* A node more than 1 V outside the rails anywhere in the transient, or more
* than 0.2 V outside them at its end, marks a run that the integration threw
* into the false state of the kit's xhigh_po model (benches/settle.sp), so
* the transient is run with up to three step settings and the first that
* stays inside the rails is taken.
let attempt = 0
let runaway = 1
while runaway and attempt < 3
  reset
  if attempt = 0
    tran 10n 500u 0 500n uic
  end
  if attempt = 1
    tran 100n 500u 0 1u uic
  end
  if attempt = 2
    tran 10n 500u 0 100n uic
  end
  let runaway = 0
  foreach node $rail_nodes
    if vecmax(v($node)) > vecmax(v(vin)) + 1 or vecmin(v($node)) < -1
      let runaway = 1
    end
    if v($node)[length(time) - 1] > v(vin)[length(time) - 1] + 0.2 or v($node)[length(time) - 1] < -0.2
      let runaway = 1
    end
  end
  let attempt = attempt + 1
end
if runaway
  echo "a node left the rails by more than 1 V in every transient"
  quit
end
let vout_final_v = {$final}.vout_final_v
let band = 0.01*vout_final_v
let distance = abs(v(vout) - vout_final_v)

* find the last sample outside the 1 % band, from the end back
let last = length(time) - 1
let sample = last
while sample >= 0
  if distance[sample] > band
    break
  end
  let sample = sample - 1
end
if sample = last
  echo "VOUT is outside 1 % of its final value at the end of the transient"
  quit
end

* interpolate the time at which VOUT enters the band for good
let next = sample + 1
let entry = time[sample] + (time[next] - time[sample])*(distance[sample] - band)/(distance[sample] - distance[next])
let time_us = 1e6*entry
echo "vout_final_v = $&vout_final_v"
echo "tran_attempts = $&attempt"
echo "time_us = $&time_us"
.endc

.end
