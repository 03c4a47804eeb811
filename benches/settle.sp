Start-up settling of the supply

* tie the p-well to the source unless a row says otherwise
.param wellsel=1
* the row's load, ramp and the code that the trim search replaces
.param iload=0
.param ramp=1e-6
.param trimcode=16

* ramp VIN from 0 V, and draw the load through a resistor
* A current source would pull VOUT below 0 V while VIN ramps, so the load is
* the resistor that draws {iload} at 1.2 V, and no load is 1.2e15 ohm.
vsupply vin 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vsense vout sense 0
rload vout 0 {1.2/max(iload, 1e-15)}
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
* The transient integrates by gear with trtol=1. With the trapezoidal rule
* and the default trtol of 7, a step just after the 1 us ramp threw the
* divider's taps to tens of volts at once (tt, -20 degC, no load, and ss,
* 27 degC, 5 mA), where the kit's xhigh_po model turns a segment's
* resistance negative and holds it there. The tighter truncation error
* check refuses such a step.
.options noopiter gminsteps=0 rshunt=1e12 method=gear trtol=1 keepopinfo

.control
.include benches/solve_setup.inc
let attempt = 0
let runaway = 1

* the trim search takes the load off by rload
set trim_rload
.endc

* search the code at VIN 1.8 V and no load
.include benches/trim_search.inc

.control
* solve the running point at the row's VIN and load with the code held, from
* the searched state, and while a node of the divider or of the first stage
* lies outside the rails, or VOUT lies more than 60 mV from 1.2 V, again on
* the circuit loaded afresh, by a 1 ms transient, then by gmin stepping
* A DC solution in a dead state would let a dead start-up pass, and source
* stepping found one with VOUT at 0 V on one of 30 samples at sf_res_high.
* The 60 mV is five times the row's band.
let method = 0
let outside = 1
let rail_vout_low = 1.14
let rail_vout_high = 1.26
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
let rail_vout_low = -1e3
let rail_vout_high = 1e3
if outside
  echo "no regulating operating point with the divider and first stage inside the rails"
  quit
end
let vout_running_v = v(vout)
set running = $curplot

* ramp from 0 V on every node, with no operating point and no nodesets
* A node more than 1 V outside the rails anywhere in the transient, or more
* than 0.2 V outside them at its end, marks a run that the integration threw
* into the model's false state. Before trtol was tightened, which runs landed
* there depended on the step sequence alone, so the transient is run with up
* to four step settings and the first that stays inside the rails is taken.
let window_end = @vsupply[pwl][2] + 2m
set window_end = "$&window_end"
let attempt = 0
let runaway = 1
while runaway and attempt < 4
  reset
  if attempt = 0
    tran 100n $window_end 0 10u uic
  end
  if attempt = 1
    tran 1u $window_end 0 2u uic
  end
  if attempt = 2
    tran 1u $window_end 0 5u uic
  end
  if attempt = 3
    tran 10n $window_end 0 1u uic
  end
  let runaway = 0
  foreach node $rail_nodes
    if vecmax(v($node)) > vecmax(v(vin)) + 1 or vecmin(v($node)) < -1
      let runaway = 1
    end
    if v($node)[length(time) - 1] > v(vin)[length(time) - 1] + 0.2 or v($node)[length(time) - 1] < -0.2
      let runaway = 1
    end
  end
  let attempt = attempt + 1
end
if runaway
  echo "a node left the rails by more than 1 V in every transient"
  quit
end
let window_start = @vsupply[pwl][2] + 1m
meas tran vout_high max v(vout) from=$&window_start to=$window_end
meas tran vout_low min v(vout) from=$&window_start to=$window_end
let vout_running_v = {$running}.vout_running_v
let high_mv = 1000*(vout_high - vout_running_v)
let low_mv = 1000*(vout_low - vout_running_v)
let vout_error_mv = high_mv
if abs(low_mv) > abs(high_mv)
  let vout_error_mv = low_mv
end
echo "vout_running_v = $&vout_running_v"
echo "vout_window_high_v = $&vout_high"
echo "vout_window_low_v = $&vout_low"
echo "tran_attempts = $&attempt"
echo "vout_error_mv = $&vout_error_mv"
.endc

.end
