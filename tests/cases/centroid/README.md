# Centroid test layouts

Each layout places nfet_unit instances in one row at a 2.4 um pitch, with a labelled metal1 stub under every pin, so that Magic's extraction gives side A the nets da, ga and s and side B the nets db, gb and s. The stubs carry no routing, because Magic joins pieces that share a label. make_cases.tcl writes every file here, and each layout says so in its generated_by property. Coordinates are in Magic's internal units of 0.005 um, which is the grid step of the check.

| file | what it holds | verdict |
|---|---|---|
| quad.mag | ABBA | pass |
| step_one_x.mag | ABBA, last A moved 2 grid steps right, so side A's centroid is 1 step off | fail |
| step_half_x.mag | ABBA, last A moved 1 grid step right, so side A's centroid is half a step off | pass |
| step_one_y.mag | as step_one_x, moved up | fail |
| step_half_y.mag | as step_half_x, moved up | pass |
| a_left.mag | AABB | fail |
| b_left.mag | BBAA | fail |
| single.mag | one unit of side A | no proof |
| nounits.mag | two nfet_dummy instances | fail, no units |
| truncated.mag | quad.mag without its last three lines | fail |
| garbled.mag | quad.mag with one transform line cut to three numbers | fail |
| empty.mag | nothing | fail |
| pfet_flip.mag | ABBA of pfet_unit under one labelled n-well, the B units flipped in y; the gate sits 0.1 um below the middle of the unit's box, so side B's gates stand 0.2 um higher | fail, 0.2 um in y |
| off_mirror.mag | ABBA of the test leaf leaf/nfet_offset.mag, whose gate sits 0.5 um left of the middle of its box, the B units mirrored in x | fail, 1.0 um in x |
| ab_one.mag | two instances of the test leaf leaf/nfet_ab.mag, which holds one A and one B device | fail, refused: one device for each unit |
| stacked.mag | five B units drawn on one spot, which Magic merges into one device | fail, refused: devices overlap |
| eq_alias.mag | use ids a and a=, which the extraction both names Xa | fail, refused |
| lambda_step.mag | no magscale line (lambda units of 0.01 um), last A one lambda right, so side A's centroid is one 0.005 um step off | fail |
| quarter_step.mag | magscale 1 4 (0.0025 um units), last A 3 units right, so side A's centroid is 0.0037 um off | pass |
| trailing_blank.mag | quad.mag with a blank at the end of every line | pass |
| magscale_blank.mag | step_one_x.mag with a blank after the magscale line | fail |
| crlf.mag | quad.mag with CR LF line ends | pass |
| two_pairs_shared.mag | two ABBA pairs side by side, sharing the source net s | should pass; fails, listed miss buttile:test:centroid_two_pairs_shared |
| off_ends.mag | ABBA with one more unit on each end whose drain and source are da (left) or db (right) and whose gate is s | should pass; fails, listed miss buttile:test:centroid_off_ends |

The test leaf cells in leaf/ were drawn for these cases only, by editing nfet_unit.mag: nfet_offset.mag has a wider box with the device at its left, and nfet_ab.mag holds two devices side by side.
