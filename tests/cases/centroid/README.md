# Centroid test layouts

Each transistor layout places nfet_unit instances in one row at a 2.4 um pitch, with a labelled metal1 stub under every pin, so that Magic's extraction gives side A the nets da, ga and s and side B the nets db, gb and s. The stubs carry no routing, because Magic joins pieces that share a label. The resistor, capacitor and ring layouts use the test leaves in leaf/ in the same way, with stubs of local interconnect on the resistor heads and of metal3 and metal4 on the capacitor plates. make_cases.tcl writes every layout here, and each says so in its generated_by property, except the test leaves in leaf/, the hand-drawn ring in hand/, and ring_cut_tile.mag and ring_bare_tile.mag, which are damaged copies of leaf/test_ring.mag. Coordinates are in Magic's internal units of 0.005 um, which is the grid step of the check.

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

## Strings, capacitor arrays and rings

The string layouts place test_resistor units at a 0.7 um pitch with a dummy at each end, whose heads are both on gnd. In a correct string of four segments, segment k is made of the units at positions k and 7-k, joined through the net mk at their top heads, and runs from tap tk to tap tk+1. The taps t0 to t4 are declared as ports. The capacitor layouts place test_mim units at a 3.2 um pitch, every bottom plate on bot, with a dummy at each end whose top plate is on bot as well. The ring layouts place test_ring tiles of 1 um edge to edge around a field, counted anticlockwise from the bottom left corner.

| file | what it holds | verdict |
|---|---|---|
| string_four.mag | four segments, half units at k and 7-k | pass, every segment at 2.8 um, 3.16 um |
| string_swap_left.mag | string_four with the units at positions 0 and 1 swapped | fail, 0.7 um in x |
| string_swap_right.mag | string_four with the units at positions 6 and 7 swapped | fail, 0.7 um in x |
| string_single.mag | four segments of one unit each | fail, 2.1 um in x |
| string_port_mid.mag | string_four with m0 declared as a port, so segment 0 is not joined | fail |
| string_third.mag | string_four with the left dummy's lower head on m0, so m0 touches three heads and segment 0 is not joined | fail |
| mim_quad.mag | capacitors ca and cb as ABBA | pass, both at 6.4 um, 1.6 um |
| mim_step.mag | mim_quad, last A unit 2 grid steps right | fail, 0.005 um in x |
| mim_step_b.mag | mim_quad, first B unit 2 grid steps left | fail, 0.005 um in x |
| mim_half.mag | mim_quad, last A unit 1 grid step right | pass, 0.0025 um in x |
| ring_closed.mag | ring of 4 by 3 tiles | pass, no units |
| ring_gap.mag | ring_closed, tile 1 moved right by 1 grid step, which leaves a gap of 0.005 um | fail, open |
| ring_edge.mag | ring_closed, tile 1 moved down by 0.995 um, which still shares 0.005 um of edge with each neighbour | pass |
| ring_corner.mag | ring_closed, tile 1 moved down by 1 um, which touches its neighbours at a corner only | fail, two open pieces |
| ring_u.mag | ring_closed without the two middle tiles of the top side | fail, open |
| ring_eight.mag | ring of 5 by 3 tiles with one more tile in the middle | fail, 2 holes |
| ring_two.mag | two closed rings side by side | pass |
| ring_closed_open.mag | a closed ring left of the ring of ring_u | fail |
| ring_open_closed.mag | the ring of ring_u left of a closed ring | fail |
| ring_cut.mag | ring_closed with tile 5 drawn from ring_cut_tile.mag, a copy of test_ring whose first psubdiff rect has lost a number | fail, refused |
| ring_quad.mag | ring of 12 by 7 tiles around a use of quad | pass |
| ring_step.mag | the same ring around a use of step_one_x | fail, 0.005 um in x |
| ring_quad_gap.mag | ring_quad with tile 3 moved right by 1 grid step | fail, open |
| ring_turned.mag | ring of 7 by 12 tiles around a use of step_one_x turned by 90 degrees | fail, 0.005 um in y |
| ring_ring_quad.mag | ring of 11 by 16 tiles around a use of ring_quad turned by 90 degrees | pass, both devices at 3.5 um, 5.8 um |
| ring_ring_step.mag | the same ring around a use of ring_step turned by 90 degrees | fail, 0.005 um in y |
| nest_missing.mag | a use of cell lost, which has no layout | fail, refused |
| nest_empty.mag | a use of empty | fail, refused |
| nest_garbled.mag | a use of garbled | fail, refused |
| nest_self.mag | a use of itself | fail, refused |
| ring_bare.mag | ring_closed with tile 5 drawn from ring_bare_tile.mag, a copy of test_ring without its diffusion | fail, refused |
| skew.mag | quad.mag with the transform of u_1 skewed to 1 1 480 0 1 0 | fail, refused |
| twice.mag | a use of quad and a use of twin/twin_holder.mag, which holds a use of twin/quad.mag, so one cell name comes from two files | fail, refused |

## Hand-drawn ring

hand/ring_hand.mag is hand-written .mag text rather than output of make_cases.tcl, in lambda units of 0.01 um with no magscale line, so a tile of 1 um spans 100 units. It holds 14 uses of test_ring around a field of 3 by 2 tiles, and most of them are turned or mirrored. Each transform puts the tile's square on the spot that the table gives.

| uses | transform | square covered, in units |
|---|---|---|
| bottom_0, bottom_1, bottom_3, bottom_4 | 1 0 X 0 1 500 | X to X+100 in x, 500 to 600 in y |
| bottom_2 | 0 1 1200 -1 0 600 (turned by 270 degrees) | 1200 to 1300, 500 to 600 |
| right_1, right_2 | 0 -1 1500 1 0 Y (turned by 90 degrees) | 1400 to 1500, Y to Y+100 |
| top_0 to top_4 | -1 0 X+100 0 -1 900 (turned by 180 degrees) | X to X+100, 800 to 900 |
| left_1, left_2 | -1 0 1100 0 1 Y (mirrored in x) | 1000 to 1100, Y to Y+100 |

The tiles of the bottom and top sides stand at X = 1000, 1100, 1200, 1300 and 1400, and those of the sides at Y = 600 and 700. The ring therefore spans 1000 to 1500 units in x and 500 to 900 in y, which is 5 um by 4 um from 10 um, 5 um. Its one hole is the field inside, 1100 to 1400 by 600 to 800, which is 3 um by 2 um and 6 um². The test expects exactly this line:

```
ring 1: 14 tiles, 5.0000 x 4.0000 um at 10.0000 5.0000, hole 3.0000 x 2.0000 um of 6.0000 um2, closed
```

## Test leaves

The test leaf cells in leaf/ were drawn for these cases only. nfet_offset.mag and nfet_ab.mag are edits of nfet_unit.mag: nfet_offset.mag has a wider box with the device at its left, and nfet_ab.mag holds two devices side by side. The other three were written as .mag text on the layer names of the sky130A tech file and saved again by Magic, and Magic's DRC finds no error in each of them on its own.

| cell | role | what it holds |
|---|---|---|
| test_resistor | resistor | a uhrpoly body of 0.35 by 2 um between two xpc heads of 0.35 by 2.16 um, labelled r0 (bottom) and r1 (top), from 0.175 um in x. Magic extracts it as sky130_fd_pr__res_xhigh_po_0p35 with l=2.16. |
| test_mim | capacitor | a 2 by 2 um mimcap from 0.6 um in x and y, over metal3 and with its contact to metal4. A metal3 strap (bot) and a metal4 strap (top) reach down to y = 0. |
| test_ring | ring | a 1 by 1 um square of psubdiff with a psubdiffcont at its middle |
