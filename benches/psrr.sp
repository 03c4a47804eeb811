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
* take the output and reference ripple at 1 kHz
* The ac analysis solves its operating point from the searched state, and
* keepopinfo keeps that point in the plot before the ac plot, where the rail
* check reads it. While it fails, the analysis runs again on the circuit
* loaded afresh, then with a 1 ms transient, then with gmin stepping.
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
  ac lin 1 1k 1k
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
let psrr_1k_db = -db(v(vout)/v(vin))
let vref_1k_db = -db(v(xdut.vref)/v(vin))
echo "psrr_1k_db = $&psrr_1k_db"
echo "vref_1k_db = $&vref_1k_db"
.endc

.end
