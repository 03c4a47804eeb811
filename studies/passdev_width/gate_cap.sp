Gate capacitance of the pass device

* tie the p-well to the source
.param wellsel=1
.param trimcode=16

* feed the block at VIN 1.8 V
vsupply vin 0 dc 1.8
vsense vout sense 0
iload vout 0 dc 0
xdut vin 0 vout sense trim0 trim1 trim2 trim3 trim4 wellsel supply

* drive the trim pins from vin by the bits of the code
etrim0 trim0 0 vin 0 {trimcode - 2*floor(trimcode/2)}
etrim1 trim1 0 vin 0 {floor(trimcode/2) - 2*floor(trimcode/4)}
etrim2 trim2 0 vin 0 {floor(trimcode/4) - 2*floor(trimcode/8)}
etrim3 trim3 0 vin 0 {floor(trimcode/8) - 2*floor(trimcode/16)}
etrim4 trim4 0 vin 0 {floor(trimcode/16) - 2*floor(trimcode/32)}
ewell wellsel 0 vin 0 {wellsel}

* Solve by source stepping alone and check every point against the rails, as
* the regulator's benches do, because the divider's resistors can settle on a
* false point with taps at tens of volts.
.options noopiter gminsteps=0 rshunt=1e12

.control
set num_threads=1
let method = 0
let outside = 1
.endc

* search the code at VIN 1.8 V and no load
.include benches/trim_search.inc

.control

* solve with the bleeder alone
let method = 0
let outside = 1
while outside and method < 3
  reset
  alter vsupply dc = 1.8
  alter iload dc = 0
  if method = 1
    optran 0 0 0 100n 1m 0
  end
  if method = 2
    optran 0 1 0 100n 1m 0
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

* read the pass device with the bleeder alone
* The kit device reports cgg without its overlap capacitances, and both scale
* with m, so the gate's total to fixed terminals is cgg plus cgso and cgdo.
let cgg_noload_pf = 1e12*@m.xdut.xpass.xpass.msky130_fd_pr__nfet_03v3_nvt[cgg]
let overlap_noload_pf = 1e12*(@m.xdut.xpass.xpass.msky130_fd_pr__nfet_03v3_nvt[cgso] + @m.xdut.xpass.xpass.msky130_fd_pr__nfet_03v3_nvt[cgdo])
let gm_noload_ms = 1e3*@m.xdut.xpass.xpass.msky130_fd_pr__nfet_03v3_nvt[gm]
let pass_noload_ua = 1e6*@m.xdut.xpass.xpass.msky130_fd_pr__nfet_03v3_nvt[id]
let gate_noload_v = v(xdut.gate)
let vout_noload_v = v(vout)
echo "cgg_noload_pf = $&cgg_noload_pf"
echo "overlap_noload_pf = $&overlap_noload_pf"
echo "gm_noload_ms = $&gm_noload_ms"
echo "pass_noload_ua = $&pass_noload_ua"
echo "gate_noload_v = $&gate_noload_v"
echo "vout_noload_v = $&vout_noload_v"

* solve at 5 mA
let method = 0
let outside = 1
while outside and method < 3
  reset
  alter vsupply dc = 1.8
  alter iload dc = 5m
  if method = 1
    optran 0 0 0 100n 1m 0
  end
  if method = 2
    optran 0 1 0 100n 1m 0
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

* read the pass device at 5 mA
let cgg_load_pf = 1e12*@m.xdut.xpass.xpass.msky130_fd_pr__nfet_03v3_nvt[cgg]
let overlap_load_pf = 1e12*(@m.xdut.xpass.xpass.msky130_fd_pr__nfet_03v3_nvt[cgso] + @m.xdut.xpass.xpass.msky130_fd_pr__nfet_03v3_nvt[cgdo])
let gm_load_ms = 1e3*@m.xdut.xpass.xpass.msky130_fd_pr__nfet_03v3_nvt[gm]
let pass_load_ua = 1e6*@m.xdut.xpass.xpass.msky130_fd_pr__nfet_03v3_nvt[id]
let gate_load_v = v(xdut.gate)
let vout_load_v = v(vout)
echo "cgg_load_pf = $&cgg_load_pf"
echo "overlap_load_pf = $&overlap_load_pf"
echo "gm_load_ms = $&gm_load_ms"
echo "pass_load_ua = $&pass_load_ua"
echo "gate_load_v = $&gate_load_v"
echo "vout_load_v = $&vout_load_v"
.endc

.end
