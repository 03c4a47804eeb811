* Rail check of the present plot
*
* Checks every point of the current plot: an operating point, the operating
* point that keepopinfo keeps beside an ac or noise analysis, or, with
* rail_start set, only the first point of a transient, its operating point.
* Every net of rail_nodes must exist and lie between 0.2 V below gnd and
* 0.2 V above vin, and VOUT between rail_vout_low and rail_vout_high, or
* outside is set. ngspice only warns when a listed net is missing, so the
* check asks for the vector's length first, and a missing net leaves
* rail_seen at 0 and fails the point.

let outside = 0
foreach node $rail_nodes
  let rail_seen = 0
  let rail_seen = length(v($node))
  if rail_seen = 0
    echo "rail check: no net $node"
    let outside = 1
  else
    if rail_start
      if v($node)[0] > v(vin)[0] + 0.2 or v($node)[0] < -0.2
        let outside = 1
      end
    else
      if vecmax(v($node)) > vecmin(v(vin)) + 0.2 or vecmin(v($node)) < -0.2
        let outside = 1
      end
    end
  end
end
if outside = 0
  if rail_start
    if v(vout)[0] < rail_vout_low or v(vout)[0] > rail_vout_high
      let outside = 1
    end
  else
    if vecmin(v(vout)) < rail_vout_low or vecmax(v(vout)) > rail_vout_high
      let outside = 1
    end
  end
end
