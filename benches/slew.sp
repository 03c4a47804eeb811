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


* solve by source stepping alone, and check every point against the rails
* (benches/solve_setup.inc gives the reason)
.options noopiter gminsteps=0 rshunt=1e12

.control
.include benches/solve_setup.inc

* run the steps and check their starting point against the rails; while it
* fails, again with a 1 ms transient, then with gmin stepping, for the point
* The first run is on the circuit just loaded, so the loop starts at the
* method that a reset would give. The step is held to 80 ns, a twenty-fifth
* of the 20 to 80 % window. At tt, ss, ff and sf_res_high it read both slews
* within 0.12 % of a 20 ns step, and the 20 ns step read them within 0.01 %
* of a 5 ns step at sf_res_high.
let method = 1
let outside = 1
let rail_start = 1
while outside and method < 4
  if method > 1
    reset
  end
  if method = 2
    optran 0 0 0 1u 1m 0
  end
  if method = 3
    optran 0 1 0 1u 1m 0
  end
  tran 10n 42u 0 80n
  .include benches/rails.inc
  let method = method + outside
end
if outside
  echo "no operating point with the divider and first stage inside the rails"
  quit
end
let rail_start = 0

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
