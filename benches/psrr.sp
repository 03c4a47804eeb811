Supply rejection of the supply at 1 kHz

* tie the p-well to the source unless a row says otherwise
.param wellsel=1
.param trimcode=16

* feed the block with a 1 V AC part and sink 5 mA from vout
vsupply vin 0 dc {vdd} ac 1
vsense vout sense 0
iload vout 0 dc 5m
xdut vin 0 vout sense trim0 trim1 trim2 trim3 trim4 wellsel supply

* Drive each trim pin from vin by its bit of the code, trim4 the MSB. The
* trim search (benches/trim_search.inc) sets the code; 16 is only its start.
* The trim pins and wellsel carry the ripple, as logic on vin would.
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

* take the output and reference ripple at 1 kHz
* load the circuit afresh for the analysis, with the method that passed
reset
if method = 1
  optran 0 0 0 1u 1m 0
end
if method = 2
  optran 0 1 0 1u 1m 0
end
ac lin 1 1k 1k
let psrr_1k_db = -db(v(vout)/v(vin))
let vref_1k_db = -db(v(xdut.vref)/v(vin))
echo "psrr_1k_db = $&psrr_1k_db"
echo "vref_1k_db = $&vref_1k_db"
.endc

.end
