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

* solve by source stepping alone, with the operating point kept beside every
* ac analysis so that the rail check can read it (benches/solve_setup.inc)
.options noopiter gminsteps=0 rshunt=1e12 keepopinfo

.control
.include benches/solve_setup.inc
.endc

* search the code at VIN 1.8 V and no load
.include benches/trim_search.inc

.control
* hold the code, and solve at the row's VIN and load from the searched
* state, and while the point fails the rail check, again on the circuit
* loaded afresh, by a 1 ms transient, then by gmin stepping
let method = 0
let outside = 1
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
