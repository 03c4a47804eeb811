Output noise of the supply

* tie the p-well to the source unless a row says otherwise
.param wellsel=1
.param trimcode=16

* feed the block at 1.8 V and sink 5 mA from vout
* The noise analysis needs an AC value on its input source, though the
* output noise does not depend on it.
vsupply vin 0 dc 1.8 ac 1
vsense vout sense 0
iload vout 0 dc 5m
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
* take the output noise from 10 Hz to 100 kHz at 5 mA, on the circuit
* loaded afresh, and check the operating point that keepopinfo keeps two
* plots before the integrated noise; while it fails, again with a 1 ms
* transient, then with gmin stepping, for the point
* A noise analysis from the searched state failed to converge at tt, so this
* one starts afresh.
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
  noise v(vout) vsupply dec 50 10 100k
  set integrated = $curplot
  setplot previous
  setplot previous
  .include benches/rails.inc
  setplot $integrated
  let method = method + outside
end
if outside
  echo "no operating point with the divider and first stage inside the rails"
  quit
end

* read the total from the integrated plot
let vout_noise_uvrms = 1e6*onoise_total
echo "vout_noise_uvrms = $&vout_noise_uvrms"

* read the density at 1 kHz from the spectrum, the plot made before it
setplot previous
let k = 0
while frequency[k] < 999.999
  let k = k + 1
end
let noise_1k_nv_per_rthz = 1e9*onoise_spectrum[k]
echo "noise_1k_nv_per_rthz = $&noise_1k_nv_per_rthz"
.endc

.end
