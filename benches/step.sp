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

* solve by source stepping alone, and check every point (benches/load.sp
* gives the reason)
.options noopiter gminsteps=0 rshunt=1e12

.control
set num_threads=1

* the solve's counters live in the constants plot, made before any
* analysis, so that every plot sees them
let method = 0
let outside = 1
let runaway = 0
.endc

* search the code at VIN 1.8 V and no load
.include benches/trim_search.inc

.control

* solve at no load on the circuit loaded afresh by source stepping, and
* while a node of the divider or of the first stage lies outside the rails,
* again by a 1 ms transient, then by gmin stepping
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
let vout_before_v = v(vout)
set settled = $curplot

* run the step on the circuit loaded afresh, with the method that passed
* The time step is held to 5 ns at most, because VOUT rings at about 11 MHz
* at the bottom of the dip. At tt a 20 ns step read the dip 1.4 mV deeper than a
* 1 ns step did, and a 5 ns step 0.14 mV deeper. The loop has recovered to
* within 0.1 mV some 5 us after the edge, so the run ends 19 us after it.
reset
if method = 1
  optran 0 0 0 1u 1m 0
end
if method = 2
  optran 0 1 0 1u 1m 0
end
tran 5n 25u 0 5n

* reject a run that the integration threw into the model's false state
* A node more than 1 V outside the rails anywhere in the transient means the
* divider's taps left for the region where the kit's xhigh_po model turns its
* resistance negative (benches/settle.sp shows the case).
let runaway = 0
foreach node vout xdut.fb xdut.gate xdut.xamp.cm xdut.xamp.comp xdut.xamp.first xdut.xamp.first_b xdut.xdiv.tap0 xdut.xdiv.tap1 xdut.xdiv.tap2 xdut.xdiv.tap3 xdut.xdiv.tap4 xdut.xdiv.tap5 xdut.xdiv.tap6 xdut.xdiv.tap7 xdut.xdiv.tap8 xdut.xdiv.tap9 xdut.xdiv.tap10 xdut.xdiv.tap11 xdut.xdiv.tap12 xdut.xdiv.tap13 xdut.xdiv.tap14 xdut.xdiv.tap15 xdut.xdiv.tap16 xdut.xdiv.tap17 xdut.xdiv.tap18 xdut.xdiv.tap19 xdut.xdiv.tap20 xdut.xdiv.tap21 xdut.xdiv.tap22 xdut.xdiv.tap23 xdut.xdiv.tap24 xdut.xdiv.tap25 xdut.xdiv.tap26 xdut.xdiv.tap27 xdut.xdiv.tap28 xdut.xdiv.tap29 xdut.xdiv.tap30 xdut.xdiv.tap31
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
let vout_before_v = {$settled}.vout_before_v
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
