Quiescent current of the supply

* tie the p-well to the source unless a row says otherwise
.param wellsel=1

* feed the block with no load
vsupply vin 0 dc {vdd}
vsense vout sense 0
xdut vin 0 vout sense trim0 trim1 trim2 trim3 trim4 wellsel supply

* hold trim code 16 and the well select
* The trim search comes with a later bench, and code 16 stands until then.
* trim4 and wellsel follow vin through controlled sources, as logic on vin
* would, but take nothing from vsupply, so iq_ua is the VIN pin alone. The
* control pins draw only gate leakage.
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
etrim4 trim4 0 vin 0 1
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

* read the VIN current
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
let iq_ua = -1e6*i(vsupply)
echo "iq_ua = $&iq_ua"
.endc

.end
