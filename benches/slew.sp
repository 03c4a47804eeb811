Gate slew rate for a step in the feedback path

* The block runs at trim code 16 until the trim search is in place.
.param iload=1m
vsupply vin 0 dc {vdd}
xdut vin 0 vout sense 0 0 0 0 vin vin supply
isink vout 0 dc {iload}

* Lift sense 0.6 V above vout for 20 us, then drop it back, so the loop
* moves vout down to 0.6 V and up again. A step this large keeps the input
* pair switched over most of the 20 to 80 % window. With a smaller one the
* loop takes over early in the move and the slope reads low.
vstep sense vout dc 0 pwl(0 0 1u 0 1.01u 0.6 21u 0.6 21.01u 0 42u 0)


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
* load the circuit afresh for the analysis, with the method that passed
reset
if method = 1
  optran 0 0 0 1u 1m 0
end
if method = 2
  optran 0 1 0 1u 1m 0
end
* The step is held to 20 ns, a hundredth of the 20 to 80 % window. At
* sf_res_high it reads both slews within 0.01 % of a 5 ns step.
tran 10n 42u 0 20n

* read the levels before each edge
meas tran before find v(xdut.gate) at=1u
meas tran stepped find v(xdut.gate) at=21u
meas tran after find v(xdut.gate) at=41u

* find the 20 and 80 % points of each move
* Each slew is the slope between 20 % and 80 % of the gate's move from its
* level before an edge to its level just before the next one.
let drop = before - stepped
let lift = after - stepped
let fall20 = before - 0.2*drop
let fall80 = before - 0.8*drop
let rise20 = stepped + 0.2*lift
let rise80 = stepped + 0.8*lift
meas tran down20 when v(xdut.gate)=$&fall20 fall=1 from=1u to=21u
meas tran down80 when v(xdut.gate)=$&fall80 fall=1 from=1u to=21u
meas tran up20 when v(xdut.gate)=$&rise20 rise=1 from=21u to=41u
meas tran up80 when v(xdut.gate)=$&rise80 rise=1 from=21u to=41u

* print the slopes in V/us
let gate_slew_down_v_per_us = 0.6e-6*drop/(down80 - down20)
let gate_slew_up_v_per_us = 0.6e-6*lift/(up80 - up20)
echo "gate_slew_up_v_per_us = $&gate_slew_up_v_per_us"
echo "gate_slew_down_v_per_us = $&gate_slew_down_v_per_us"
.endc

.end
