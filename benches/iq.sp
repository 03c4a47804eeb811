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


* solve by source stepping alone, and check every point against the rails
* (benches/solve_setup.inc gives the reason), with the operating point kept
* beside every ac analysis so that the check can read it
.options noopiter gminsteps=0 rshunt=1e12 keepopinfo

.control
.include benches/solve_setup.inc

* read the VIN current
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
let iq_ua = -1e6*i(vsupply)
echo "iq_ua = $&iq_ua"
.endc

.end
