* Trim search of the supply, shared by every bench that holds a trimmed output
*
* A bench includes this file between its control blocks, before its first
* analysis, after benches/solve_setup.inc. The bench must hold:
*   .param trimcode=16 and the trim pins driven from vin by the bit of trimcode,
*     etrimK trimK 0 vin 0 {floor(trimcode/2^K) - 2*floor(trimcode/2^(K+1))}
*   vsupply, the VIN source, and iload, the load current source; a bench
*     whose load is the resistor rload sets the variable trim_rload first
*
* The search runs at VIN 1.8 V and no load, at the run's temperature, and
* returns the code that a binary search MSB first returns: VOUT falls as the
* code rises, so that is the highest code whose VOUT is at or above 1.2 V
* (code 0 when none is). It then compares that code with both neighbours and
* returns the lowest of the three codes whose VOUT lies within 0.1 mV of the
* VOUT closest to 1.2 V, which is the tie rule of the exhaustive sweep too
* (tests/trim_search.tcl).
*
* Instead of five solves bit by bit, one solve at code 16 predicts the code
* from the tap voltages: the loop holds the selected tap at one level, so
* VOUT at code c is VOUT times tap16 over tapc. The search then solves the
* predicted code and its upper neighbour, and walks one code at a time until
* the two straddle 1.2 V, so a wrong prediction costs solves but never the
* result. The code just below the pair, whose VOUT is higher still, is
* solved only where the taps put its VOUT less than 1 mV above that of the
* pair's lower code. Further up it can be neither the closest to 1.2 V nor
* within 0.1 mV of the closest, and its VOUT is taken from the taps. The
* prediction solve starts from the freshly loaded circuit, and its VOUT stands
* for code 16, so code 16 is not solved again where the pair or its lower
* neighbour holds it. Every other code is solved from the state that the
* last solve left, with the trim pins set by alter. Every solve is checked
* against the rails; VOUT under 0.6 V, a dead state that the DC solution can
* find, fails the check too.
*
* It leaves trimcode altered to the chosen code, so every later reset of the
* bench runs at it, leaves the trim pins, VIN and the load as the bench had
* them, and prints trim_code and trim_vout_v (VOUT of the chosen code at 1.8 V
* and no load) and trim_solves.

.control
* keep the row's VIN and load for the end of the search
setplot const
let trim_row_vin = @vsupply[dc]
if $?trim_rload
  let trim_row_load = @rload[r]
else
  let trim_row_load = @iload[dc]
end
let trim_vout = vector(32)*0 - 9
let trim_tap = vector(32)*0
let trim_code = 16
let trim_want = 16
let trim_found = 0
let trim_solves = 0
let trim_trial = 0
let trim_low = 0
let trim_high = 0
let trim_best = 0
let trim_chosen = 0
let trim_error = 0
let trim_best_error = 0
let trim_bit = 0
let trim_predicted = 0
let trim_level = 0
let trim_gap = 0
let rail_vout_low = 0.6

* Solve codes until the two that straddle 1.2 V and both neighbours are known.
* The first pass solves code 16 for the prediction; each later pass solves
* trim_want, or moves trim_code by one when both codes it needs are solved.
while trim_found = 0
  if trim_want >= 0
    alterparam trimcode = $&trim_want
    let method = 0
    let outside = 1
    while outside and method < 4
      if method > 0
        reset
      end
      alter vsupply dc = 1.8
      if $?trim_rload
        alter rload r = 1e15
      else
        alter iload dc = 0
      end
      let trim_bit = trim_want - 2*floor(trim_want/2)
      alter @etrim0[gain] = trim_bit
      let trim_bit = floor(trim_want/2) - 2*floor(trim_want/4)
      alter @etrim1[gain] = trim_bit
      let trim_bit = floor(trim_want/4) - 2*floor(trim_want/8)
      alter @etrim2[gain] = trim_bit
      let trim_bit = floor(trim_want/8) - 2*floor(trim_want/16)
      alter @etrim3[gain] = trim_bit
      let trim_bit = floor(trim_want/16) - 2*floor(trim_want/32)
      alter @etrim4[gain] = trim_bit
      if method = 2
        optran 0 0 0 1u 1m 0
      end
      if method = 3
        optran 0 1 0 1u 1m 0
      end
      op
      let trim_solves = trim_solves + 1
      .include benches/rails.inc
      let method = method + outside
    end
    if outside
      echo "trim search: no operating point with the divider and first stage inside the rails"
      quit
    end
    if trim_predicted = 0
      * predict from the taps of the first solve, and keep its VOUT for code 16
      let trim_trial = 0
      while trim_trial < 32
        set trim_net = xdut.xdiv.tap{$&trim_trial}
        let trim_tap[trim_trial] = v($trim_net)
        let trim_trial = trim_trial + 1
      end
      let trim_code = 0
      let trim_trial = 0
      while trim_trial < 32
        if trim_tap[trim_trial] > 0
          if v(vout)*trim_tap[16]/trim_tap[trim_trial] >= 1.2
            let trim_code = trim_trial
          end
        end
        let trim_trial = trim_trial + 1
      end
      let trim_level = v(vout)*trim_tap[16]
      let trim_vout[16] = v(vout)
      let trim_predicted = 1
      echo "trim search: code $&trim_code predicted"
    else
      let trim_vout[trim_want] = v(vout)
    end
  end

  * find the next code to solve, or walk, or stop with both straddling codes
  let trim_want = -1
  if trim_vout[trim_code] < -1
    let trim_want = trim_code
  else
    if trim_vout[trim_code] >= 1.2
      if trim_code = 31
        let trim_found = 1
      else
        if trim_vout[trim_code + 1] < -1
          let trim_want = trim_code + 1
        else
          if trim_vout[trim_code + 1] >= 1.2
            let trim_code = trim_code + 1
          else
            let trim_found = 1
          end
        end
      end
    else
      if trim_code = 0
        let trim_found = 1
      else
        let trim_code = trim_code - 1
      end
    end
  end

  * then the neighbours that the walk did not reach
  if trim_found
    let trim_low = trim_code - 1
    if trim_low < 0
      let trim_low = 0
    end
    let trim_high = trim_code + 1
    if trim_high > 31
      let trim_high = 31
    end
    let trim_trial = trim_low
    while trim_trial <= trim_high
      if trim_vout[trim_trial] < -1 and trim_want < 0
        let trim_gap = 0
        if trim_trial = trim_code - 1 and trim_vout[trim_code] >= 1.2 and trim_tap[trim_trial] > 0 and trim_tap[trim_code] > 0
          let trim_gap = trim_level/trim_tap[trim_trial] - trim_level/trim_tap[trim_code]
        end
        if trim_gap >= 1m
          let trim_vout[trim_trial] = trim_vout[trim_code] + trim_gap
          echo "trim search: code $&trim_trial taken from the taps"
        else
          let trim_want = trim_trial
          let trim_found = 0
        end
      end
      let trim_trial = trim_trial + 1
    end
  end
end

* the best of the three, the one closest to 1.2 V, the lower code on a tie
let trim_best = trim_low
let trim_trial = trim_low + 1
while trim_trial <= trim_high
  let trim_error = abs(trim_vout[trim_trial] - 1.2)
  let trim_best_error = abs(trim_vout[trim_best] - 1.2)
  if trim_error < trim_best_error
    let trim_best = trim_trial
  end
  let trim_trial = trim_trial + 1
end

* the lowest of the three within 0.1 mV of the best output
let trim_chosen = trim_high
let trim_trial = trim_high
while trim_trial >= trim_low
  if abs(trim_vout[trim_trial] - trim_vout[trim_best]) <= 1e-4
    let trim_chosen = trim_trial
  end
  let trim_trial = trim_trial - 1
end

* hold the chosen code, and give the bench back its VIN and load
alterparam trimcode = $&trim_chosen
let trim_bit = trim_chosen - 2*floor(trim_chosen/2)
alter @etrim0[gain] = trim_bit
let trim_bit = floor(trim_chosen/2) - 2*floor(trim_chosen/4)
alter @etrim1[gain] = trim_bit
let trim_bit = floor(trim_chosen/4) - 2*floor(trim_chosen/8)
alter @etrim2[gain] = trim_bit
let trim_bit = floor(trim_chosen/8) - 2*floor(trim_chosen/16)
alter @etrim3[gain] = trim_bit
let trim_bit = floor(trim_chosen/16) - 2*floor(trim_chosen/32)
alter @etrim4[gain] = trim_bit
alter vsupply dc = trim_row_vin
if $?trim_rload
  alter rload r = trim_row_load
else
  alter iload dc = trim_row_load
end
let rail_vout_low = -1e3
let trim_chosen_vout = trim_vout[trim_chosen]
echo "trim_code = $&trim_chosen"
echo "trim_vout_v = $&trim_chosen_vout"
echo "trim_solves = $&trim_solves"
.endc
