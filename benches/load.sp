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


* solve by source stepping alone, and check every point against the rails
* (benches/solve_setup.inc gives the reason), with the operating point kept
* beside every ac analysis so that the check can read it
.options noopiter gminsteps=0 rshunt=1e12 keepopinfo

.control
.include benches/solve_setup.inc
.endc

* search the code at VIN 1.8 V and no load
.include benches/trim_search.inc

.control
* solve at no load, then at 5 mA, each from the point before it, and while
* a point fails the rail check, again on the circuit loaded afresh, by a
* 1 ms transient, then by gmin stepping
let method = 0
let outside = 1
while outside and method < 4
  if method > 0
    reset
  end
  alter iload dc = 0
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
let vout_noload_v = v(vout)
set noload = $curplot
let method = 0
let outside = 1
while outside and method < 4
  if method > 0
    reset
  end
  alter iload dc = 5m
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
let vout_full_v = v(vout)
let vout_noload_v = {$noload}.vout_noload_v
let regulation_mv = 1000*abs(vout_full_v - vout_noload_v)
echo "vout_noload_v = $&vout_noload_v"
echo "vout_full_v = $&vout_full_v"
echo "regulation_mv = $&regulation_mv"
.endc

.end
