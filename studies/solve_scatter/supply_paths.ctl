* Solve paths of a two-solve figure of the supply
*
* Each path has four steps: a solve before the first point, the first point,
* a solve before the second point, the second point. path_action holds 0 to
* skip a step, 1 to solve it from the state that the last solve left, and 2
* to solve it on the circuit loaded afresh by reset. path_vin, path_load and
* path_code (offset from the trimmed code) give the step's values. The deck
* that includes this block sets them, with path_count and figure_kind.

.control
setplot const
let path = 0
let step = 0
let entry = 0
let step_action = 0
let step_code = 0
let step_bit = 0
let base_code = trim_chosen
let path_methods = 0
let vout_first = 0
let vout_second = 0
let figure = 0

while path < path_count
  let path_methods = 0
  let step = 0
  while step < 4
    let entry = 4*path + step
    let step_action = path_action[entry]
    if step_action > 0
      * hold the step's code in trimcode as well, for any reset
      let step_code = base_code + path_code[entry]
      if step_code < 0
        let step_code = 0
      end
      if step_code > 31
        let step_code = 31
      end
      alterparam trimcode = $&step_code

      * solve as the benches do, with the same fallbacks
      let method = 0
      let outside = 1
      while outside and method < 4
        if method > 0 or step_action > 1
          reset
        end
        alter vsupply dc = path_vin[entry]
        alter iload dc = path_load[entry]
        let step_bit = step_code - 2*floor(step_code/2)
        alter @etrim0[gain] = step_bit
        let step_bit = floor(step_code/2) - 2*floor(step_code/4)
        alter @etrim1[gain] = step_bit
        let step_bit = floor(step_code/4) - 2*floor(step_code/8)
        alter @etrim2[gain] = step_bit
        let step_bit = floor(step_code/8) - 2*floor(step_code/16)
        alter @etrim3[gain] = step_bit
        let step_bit = floor(step_code/16) - 2*floor(step_code/32)
        alter @etrim4[gain] = step_bit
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
        echo "path $&path step $&step: no operating point inside the rails"
        quit
      end
      let path_methods = path_methods + method

      * keep the two points
      if step = 1
        let vout_first = v(vout)
      end
      if step = 3
        let vout_second = v(vout)
      end
    end
    let step = step + 1
  end

  * load.regulation_mv or dropout.vout_shift_pct
  if figure_kind = 0
    let figure = 1000*abs(vout_second - vout_first)
  else
    let figure = 100*abs(vout_second - vout_first)/vout_first
  end
  echo "path $&path figure $&figure fallbacks $&path_methods"
  let path = path + 1
end
echo "paths done"
.endc
