Trimmed output of the supply

* tie the p-well to the source unless a row says otherwise
.param wellsel=1
* the load that the row holds after the trim, and the code that the trim
* search replaces
.param iload=0
.param trimcode=16

* feed the block and sink the load from vout
vsupply vin 0 dc {vdd}
vsense vout sense 0
iload vout 0 dc {iload}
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
* hold the code, and solve at the row's VIN and load on the circuit loaded
* afresh by source stepping, and while a node of the divider or of the first
* stage lies outside the rails, again by a 1 ms transient, then by gmin
* stepping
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
let vout_trimmed_v = v(vout)
let vout_error_mv = 1000*(v(vout) - 1.2)
echo "vout_trimmed_v = $&vout_trimmed_v"
echo "vout_error_mv = $&vout_error_mv"
.endc

.end
