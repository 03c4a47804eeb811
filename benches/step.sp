Load step of the supply

* tie the p-well to the source unless a row says otherwise
.param wellsel=1
.param trimcode=16

* feed the block at 1.8 V and ramp the load from 0 to 5 mA from 5 to 6 us
* Every operating point, the trim search's too, sees the DC value of iload, 0.
vsupply vin 0 dc 1.8
vsense vout sense 0
iload vout 0 dc 0 pwl(0 0 5u 0 6u 5m)
xdut vin 0 vout sense trim0 trim1 trim2 trim3 trim4 wellsel supply

* Drive each trim pin from vin by its bit of the code, trim4 the MSB. The
* trim search (benches/trim_search.inc) sets the code; 16 is only its start.
etrim0 trim0 0 vin 0 {trimcode - 2*floor(trimcode/2)}
etrim1 trim1 0 vin 0 {floor(trimcode/2) - 2*floor(trimcode/4)}
etrim2 trim2 0 vin 0 {floor(trimcode/4) - 2*floor(trimcode/8)}
etrim3 trim3 0 vin 0 {floor(trimcode/8) - 2*floor(trimcode/16)}
etrim4 trim4 0 vin 0 {floor(trimcode/16) - 2*floor(trimcode/32)}
ewell wellsel 0 vin 0 {wellsel}

* solve by source stepping alone, and check every point against the rails
* (benches/solve_setup.inc gives the reason), with the operating point kept
* beside every ac and noise analysis so that the check can read it
.options noopiter gminsteps=0 rshunt=1e12 keepopinfo

.control
.include benches/solve_setup.inc
.endc

* search the code at VIN 1.8 V and no load
.include benches/trim_search.inc

.control
* run the step on the circuit loaded afresh, and check its starting point
* against the rails; while that fails, again with a 1 ms transient, then
* with gmin stepping, for the point
* The time step is held to 5 ns at most, because VOUT rings at about 11 MHz
* at the bottom of the dip. At tt a 20 ns step read the dip 1.4 mV deeper than a
* 1 ns step did, and a 5 ns step 0.14 mV deeper. The loop has recovered to
* within 0.1 mV some 5 us after the edge, so the run ends 19 us after it.
let method = 0
let outside = 1
let rail_start = 1
while outside and method < 3
  reset
  if method = 1
    optran 0 0 0 1u 1m 0
  end
  if method = 2
    optran 0 1 0 1u 1m 0
  end
  tran 5n 25u 0 5n
  .include benches/rails.inc
  let method = method + outside
end
if outside
  echo "no operating point with the divider and first stage inside the rails"
  quit
end
let rail_start = 0

* reject a run that the integration threw into the model's false state
* A node more than 1 V outside the rails anywhere in the transient means the
* divider's taps left for the region where the kit's xhigh_po model turns its
* resistance negative (benches/settle.sp shows the case).
let runaway = 0
foreach node $rail_nodes
  if vecmax(v($node)) > vecmax(v(vin)) + 1 or vecmin(v($node)) < -1
    let runaway = 1
  end
end
if runaway
  echo "a node left the rails by more than 1 V in the transient"
  quit
end

* find the lowest VOUT after the step starts, and when it falls
* Points before the step are lifted by 9 V, and every point but the lowest
* is pushed 1 s late, so that each minimum sees only the points it must.
let vout_before_v = v(vout)[0]
let before = time lt 5u
let vout_min_v = minimum(v(vout) + 9*before)
let lowest = (1 - before)*(v(vout) le vout_min_v)
let dip_time_us = 1e6*(minimum(time + 1*(1 - lowest)) - 5u)
let vout_after_v = v(vout)[length(time) - 1]
let undershoot_mv = 1000*(vout_before_v - vout_min_v)
echo "vout_before_v = $&vout_before_v"
echo "vout_min_v = $&vout_min_v"
echo "vout_after_v = $&vout_after_v"
echo "dip_time_us = $&dip_time_us"
echo "undershoot_mv = $&undershoot_mv"
.endc

.end
