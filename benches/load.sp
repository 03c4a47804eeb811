Load regulation of the supply

* tie the p-well to the source unless a row says otherwise
.param wellsel=1
.param trimcode=16

* feed the block and sink the load from vout
vsupply vin 0 dc {vdd}
vsense vout sense 0
iload vout 0 dc 0
xdut vin 0 vout sense trim0 trim1 trim2 trim3 trim4 wellsel supply

* Drive each trim pin from vin by its bit of the code, trim4 the MSB. The
* trim search (benches/trim_search.inc) sets the code; 16 is only its start.
etrim0 trim0 0 vin 0 {trimcode - 2*floor(trimcode/2)}
etrim1 trim1 0 vin 0 {floor(trimcode/2) - 2*floor(trimcode/4)}
etrim2 trim2 0 vin 0 {floor(trimcode/4) - 2*floor(trimcode/8)}
etrim3 trim3 0 vin 0 {floor(trimcode/8) - 2*floor(trimcode/16)}
etrim4 trim4 0 vin 0 {floor(trimcode/16) - 2*floor(trimcode/32)}
ewell wellsel 0 vin 0 {wellsel}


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
.endc

* search the code at VIN 1.8 V and no load
.include benches/trim_search.inc

.control

* solve at no load, then at 5 mA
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
let vout_noload_v = v(vout)
set noload = $curplot
* solve on the circuit loaded afresh by source stepping, and while a node
* of the divider or of the first stage lies outside the rails, again by a
* 1 ms transient, then by gmin stepping
let method = 0
let outside = 1
while outside and method < 3
  reset
  alter iload dc = 5m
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
let vout_full_v = v(vout)
let vout_noload_v = {$noload}.vout_noload_v
let regulation_mv = 1000*abs(vout_full_v - vout_noload_v)
echo "vout_noload_v = $&vout_noload_v"
echo "vout_full_v = $&vout_full_v"
echo "regulation_mv = $&regulation_mv"
.endc

.end
