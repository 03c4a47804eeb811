* Trim search of the supply, shared by every bench that holds a trimmed output
*
* A bench includes this file between its control blocks, before its first
* analysis. The bench must hold:
*   .param trimcode=16 and the trim pins driven from vin by the bit of trimcode,
*     etrimK trimK 0 vin 0 {floor(trimcode/2^K) - 2*floor(trimcode/2^(K+1))}
*   vsupply, the VIN source, and iload, the load current source; a bench
*     whose load is the resistor rload sets the variable trim_rload first
*   the solve counters method and outside in the constants plot
*
* The search runs at VIN 1.8 V and no load, at the run's temperature. VOUT
* falls as the code rises, so MSB first each bit is set and kept while VOUT
* stays at or above 1.2 V. The code then found is compared with both of its
* neighbours, and the search returns the lowest of the three codes whose VOUT
* lies within 0.1 mV of the VOUT closest to 1.2 V. That is the tie rule of the
* exhaustive sweep too (tests/trim_search.tcl), so two shorted taps give the
* same code in both. Every code is solved on the circuit loaded afresh by
* reset and checked against the rails, as in every regulator bench, and a
* point with VOUT under 0.6 V, a dead state that the DC solution can find,
* is solved again in the same way.
*
* It leaves trimcode altered to the chosen code, so every later reset of the
* bench runs at it, and prints trim_code and trim_vout_v (VOUT of the chosen
* code at 1.8 V and no load).

.control
* the search's vectors live in the constants plot, made before any analysis
setplot const
let trim_vout = vector(32)*0 - 9
let trim_code = 0
let trim_bit = 16
let trim_trial = 0
let trim_low = 0
let trim_high = 0
let trim_best = 0
let trim_chosen = 0
let trim_error = 0
let trim_best_error = 0

* MSB first: keep each bit while VOUT stays at or above 1.2 V
while trim_bit >= 1
  let trim_trial = trim_code + trim_bit
  alterparam trimcode = $&trim_trial
  let method = 0
  let outside = 1
  while outside and method < 3
    reset
    alter vsupply dc = 1.8
    if $?trim_rload
      alter rload r = 1e15
    else
      alter iload dc = 0
    end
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
    if v(vout) < 0.6
      let outside = 1
    end
    let method = method + outside
  end
  if outside
    echo "trim search: no operating point with the divider and first stage inside the rails"
    quit
  end
  let trim_vout[trim_trial] = v(vout)
  if v(vout) >= 1.2
    let trim_code = trim_trial
  end
  let trim_bit = floor(trim_bit/2)
end

* solve the neighbours that the bits did not reach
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
  if trim_vout[trim_trial] < -1
    alterparam trimcode = $&trim_trial
    let method = 0
    let outside = 1
    while outside and method < 3
      reset
      alter vsupply dc = 1.8
      if $?trim_rload
        alter rload r = 1e15
      else
        alter iload dc = 0
      end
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
      if v(vout) < 0.6
        let outside = 1
      end
      let method = method + outside
    end
    if outside
      echo "trim search: no operating point with the divider and first stage inside the rails"
      quit
    end
    let trim_vout[trim_trial] = v(vout)
  end
  let trim_trial = trim_trial + 1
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
alterparam trimcode = $&trim_chosen
let trim_chosen_vout = trim_vout[trim_chosen]
echo "trim_code = $&trim_chosen"
echo "trim_vout_v = $&trim_chosen_vout"
.endc
