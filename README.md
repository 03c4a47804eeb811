# buttile

buttile is a Magic 8.3 Tcl library that tiles hand-drawn SKY130 leaf cells into matched analog primitives. Each primitive is placed in a common-centroid pattern, framed by dummies and taps, and routed to labelled ports. The library writes the layout and the SPICE subcircuit of every cell from the same placement, so the netlist that LVS compares against is exactly what was drawn.

The library is proved on the supply of a wake-up receiver: a threshold-voltage reference feeding a native-NMOS-pass regulator with a 5-bit trimmed divider and a 100 pF MIM output capacitor. This release holds the tiler core, the leaf cells and all five primitives: the common-centroid pair, the ratioed mirror, the tapped resistor string, the MIM capacitor array and the guard ring. The supply block has its reference and its regulator as hand-written schematics (netlist/vref.spice, and netlist/erramp.spice, passdev.spice, divider.spice, cout.spice and supply.spice) with their benches in signoff/supply.toml, described in doc/vref.rst and doc/supply.rst. No layout of the block is drawn yet, and the benches whose rows hold a trimmed output run a trim search in ngspice first. What is not built yet stands in signoff/pending.

## What you need

| package | version | served by |
|---|---|---|
| Magic | 8.3 | the machine image |
| netgen | 1.5 | the machine image |
| ngspice | 45 | the machine image |
| sky130A PDK | in the folder that $PDK_ROOT names | the machine image |
| signoff | 1.6 | the machine image |
| tclsh 8.6 with tcllib | 8.6, 2.0 | Debian packages tcl and tcllib, installed by .ci/run |
| make, patch, git | | Debian packages, installed by .ci/run |

`signoff` is the sign-off tool that this project needs. It judges the built layouts and netlists (DRC on the kit's full deck, LVS, extraction, and the benches on the extracted netlists) and builds nothing itself. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Set-up

On a fresh machine, two commands build and check everything:

```
make        # every layout and netlist, into build/
make test   # the own tests, then signoff run on every signoff/NAME.toml
```

`make gallery_pair` (or any other cell name) builds one cell. `make check-centroid` proves from each built gallery layout that the centroids of every matched device coincide and that every guard ring is one closed loop (doc/user_guide.rst says what that proves and what it does not). It runs on every gallery cell but gallery_cout, which is one capacitor with nothing to match. `make check-original` compares every leaf cell with the kit's own cells and is part of `make test`, because signoff makes no such check for an analog configuration (see the buttile:original row of signoff/pending). `.ci/run` installs the Debian packages above, runs `make test` and prints the pending list.

## Using the library

Start Magic with the kit's start-up file, add the folder that holds buttile/ to `auto_path` and load the package:

```
lappend auto_path /path/to/repository
package require buttile
buttile::pair -name my_pair -leaf nfet_unit -units 4 -rows 2 -outdir build
```

Each call writes `OUTDIR/mag/NAME.mag` and `OUTDIR/netlist/NAME.spice`. The output folder must exist. Parameters are checked before anything is drawn, and a bad one stops the call with a message that starts with the procedure's name.

| procedure | option | meaning | default |
|---|---|---|---|
| buttile::pair | -name | cell name | required |
| | -leaf | transistor unit (nfet_unit or pfet_unit) | required |
| | -units | units of each side, a multiple of the rows and at least twice the rows | 4 |
| | -rows | rows of units, even | 2 |
| | -body | net of the bulk, taps and dummies | gnd for nfet, vdd for pfet |
| | -outdir | output folder | required |
| buttile::mirror | -name, -leaf, -rows, -body, -outdir | as for the pair | rows 2 |
| | -ratio | output units for each input unit, a positive integer | required |
| | -input | input units, shared evenly over the rows | 2 |
| buttile::string | -name, -outdir | as for the pair | required |
| | -leaf | resistor half unit (res_unit) | required |
| | -segments | segments N, at least 2 | 32 |
| | -tile | substrate ring tile | ptap_ring |
| | -body | net of the ring, the dummies and the resistor bodies | gnd |
| buttile::mimarray | -name, -outdir | as for the pair | required |
| | -leaf | capacitor unit (mim_unit) | required |
| | -caps | capacitor names with their unit counts, in port order, for example {a 2 b 2} | required |
| | -rows, -columns | size of the array without dummies; rows times columns must equal the units | required |
| | -dummies | 1 for a ring of dummy units around the array, 0 for none | 1 |
| | -bottom | net of the shared bottom plate | bot |
| buttile::ring | -name, -outdir | as for the pair | required |
| | -cell | an already built cell in OUTDIR to surround | required |
| | -net | net of the ring | required |
| | -tile | ring tile (ptap_ring for a substrate ring, ntap_ring for a well ring) | ptap_ring |
| | -space | least clearance in um between the cell's box and the ring | 1.0 |

A row of the pair or mirror holds at most 12 units, so that every unit sits within reach of the taps at the row's ends.

| cell | ports |
|---|---|
| pair | da, db (drains), ga, gb (gates), s (common source), body |
| mirror | in (diode-connected input), out, body (sources) |
| string | t0 to tN (taps, t0 at the bottom), body |
| mimarray | one port for each capacitor's top plate, in the order of -caps, then the bottom plate |
| ring | the ports of the surrounded cell, then the ring's net unless the cell already has it |

The pair places its two devices as ABBA in one row and BAAB in the next. The mirror makes every row a palindrome with the same count of input and output units, so both devices have their centroid at the array's centre. Every row is framed by a dummy unit and a tap at each end, and a row of dummies lies above and below the array. Each pin drops to a metal2 track in the channel below its row, and each net's tracks meet on a metal1 strap at the right of the array that carries the port label.

The string places its 2N half units in one row. Segment k is the half unit at position k and the one at position 2N-1-k, joined in series through a net of its own, so the centroid of every segment is the centre of the row and a linear gradient of sheet resistance changes every segment by the same amount. A dummy half unit with both ends on the body sits at each end of the row. The lower ends drop to tracks in the channel below the row, which carry the taps, and the upper ends rise to tracks above it, which join the two halves of each segment. Each track is metal2 with metal3 on top, joined at every pin, because the track resistance adds to the segments unevenly. Every tap is labelled on its track, and a substrate ring of ptap_ring tiles surrounds the whole string.

The MIM array places each capacitor's units point-symmetrically about the array's centre. The slot pairs that face each other through the centre are dealt out in turn, so two capacitors of equal size fall into a checkerboard. A capacitor with an odd count takes the centre slot, which exists only when the rows and columns are both odd. All bottom plates form one metal3 sheet. With more than one capacitor, or with dummies, every row has a channel below it where each unit's top plate drops on metal4 to its capacitor's metal5 track, and the tracks meet on a metal4 strap at the right that carries the port label. The order of the tracks turns by one place from row to row, so every capacitor gets the same stub lengths when the rows, dummy rows included, are a multiple of the capacitor count. A lone capacitor with no dummies, such as the regulator's output capacitor, is instead covered by one metal4 sheet and has no channels.

The ring places a closed loop of square tap tiles around a cell that the tiler has already built. The inside of the loop is rounded up to whole tiles, and -space is first rounded up to the 0.005 um grid, so the clearance is between -space and -space plus one tile. A substrate ring around a cell that taps the substrate itself must carry a port of that cell (its substrate net), because the two would otherwise short through the substrate. A well ring around a cell that holds a well fills its whole inside with well, because two separate wells that close would break the 1.27 um well spacing, so it too must carry a port of the cell, the one of that well. The ports of the inner cell are labelled again in the ring cell. Where the ring's net is a port of the inner cell, a bar on that port's layer (metal1, or metal2 with a via down onto the ring) joins the port's label to the nearest side of the ring whose path crosses no other port label. Only the port labels are checked, so you must keep that path free of other metal on the same layer. In the tiler's own cells the straps stand to the right of the units, so a bar from a strap never meets a unit.

The leaf cells and their sizing are described in leaf/README.md, and the benches in benches/README.md.

## Gallery

| cell | built by | what it is |
|---|---|---|
| gallery_pair | gallery/gallery.tcl | nfet_01v8_lvt pair, 4 units a side in 2 rows |
| gallery_mirror | gallery/gallery.tcl | nfet_01v8_lvt 1:4 mirror, 2 input and 8 output units in 2 rows, for 10 uA |
| gallery_mirror_p | gallery/gallery.tcl | the same mirror in pfet_01v8_lvt |
| gallery_string | gallery/gallery.tcl | the divider's string of 32 segments of res_xhigh_po, two half units each |
| gallery_mim | gallery/gallery.tcl | two matched capacitors of 2 units each in a checkerboard, with a dummy ring |
| gallery_cout | gallery/gallery.tcl | the regulator's output capacitor, 7 by 8 units in one capacitor, no dummies |
| gallery_pair_ring | gallery/gallery.tcl | gallery_pair inside a substrate ring on gnd |

## Results

The figures below come from `signoff run signoff/tiles.toml` on the extracted netlists (wiring R and C), with its spec/values.csv.

| row | figure | limit |
|---|---|---|
| mirror_ratio at tt | 0.0091 % | at most 1 % |
| mirror_ratio at ss, ff | 0.0090 %, 0.0092 % | at most 1 % |
| mirror_p_ratio at tt, ss, ff | 0.0044 %, 0.0046 %, 0.0039 % | at most 1 % |
| string_linearity at tt, ss, ff | 0.0441 LSB at each | at most 0.25 LSB |
| mim_ratio at tt, ss, ff (own row) | 0.0043 % at each | at most 0.015 % |
| cout_capacitance at tt, ss, ff (own row) | 106.32 pF at each | at least 100 pF |
| pair_offset_sigma at tt, 30 samples | 2.63 mV | none (stretch row) |

The pair's sigma agrees with a Pelgrom estimate of 2.73 mV from the kit's threshold mismatch constant (benches/README.md).

The limits file sets no resistor or capacitor corner, so the string and both MIM arrays run on typical passives at all three corners and give the same figure there. Nearly all of the string's error is the wiring of the extracted layout, as benches/README.md shows with a hand estimate. The two own rows are not in the specification. mim_ratio keeps the wiring of a matched MIM pair below the random ratio sigma that the kit gives it, and cout_capacitance keeps the output array at the 100 pF that the regulator is designed around.

The same run plants two faults, and the centroid check catches both. The centroid_order fault makes the pattern engine swap two unlike units of the first row. The check then fails on every matched gallery cell, with centroids 1.2 um apart in the pair (also inside gallery_pair_ring), 1.5 um in both mirrors, 3.06 um between two segments of the string and 30.84 um between the MIM capacitors. Each figure agrees with a hand calculation. Swapping two neighbours 2.4 um apart moves each side of the pair, of 4 units, by 2.4/4 = 0.6 um the other way, and the mirror's branches of 2 and 8 units by 1.2 um and 0.3 um. In the string the first two half units swap, so segments 0 and 1 each move by half of the 3.06 um pitch in opposite directions. In the 2 by 2 MIM array the swap puts both units of a in one column and both of b in the other, one 30.84 um pitch apart. The ring_segment fault makes the ring procedure leave out one tile, and the check reports both rings (gallery_string and gallery_pair_ring) as open.

## Area of the output capacitor

gallery_cout, the regulator's 7 by 8 output array with no dummy ring, measures 215.88 by 246.72 um, and `signoff run signoff/tiles.toml` gives its area as 53,262 um2 (gallery_cout.area_um2). The specification's area row allows 0.06 mm2 for the whole block, which leaves 6,738 um2 beside the array. That is 738 um2 more than the 6,000 um2 strip that the area budget sets aside for the circuits that do not fit under the array.

## Continuous integration

`.ci/run` on a clean clone with an empty HOME installs the Debian packages that it uses, builds the gallery cells, runs the own tests, runs `signoff run` on signoff/tiles.toml and signoff/supply.toml, and prints signoff/pending. CI must end within 60 minutes and may run on a machine with only 2 cores. Clean-clone runs on this machine, which has 8 cores:

| run | commit | cores | time |
|---|---|---|---|
| now | f4a65dd | 2 (`taskset -c 0,1`) | 1805 s |
| now | caf869d | 8 | 796 s |
| now | 2290da7 | 8 | 535 s |
| before the supply's sign-off was cut | 9460e0b | 2 (`taskset -c 0,1`) | 3269 s |
| before the supply's sign-off was cut | 1f75fa8 | 8 | 836 s |

caf869d, f4a65dd and 2290da7 differ only in documentation, and each of the three current runs had the machine to itself. The two 8-core runs of the same code took 796 s and 535 s, so a single run on this machine can be a third off. An earlier 2-core run of caf869d on cores 4 and 5 took 1862 s while the two sign-offs of the supply that doc/supply.rst compares (Sign-off time) ran on four other cores. On 2 cores the whole run took 0.55 of the time of the 9460e0b run, which ran in an earlier session, and on 8 cores 0.64 to 0.95 of the 1f75fa8 run; neither pair ran back to back. Most of each run is the supply's sign-off. doc/supply.rst (Sign-off time) gives its processor time by bench, measured back to back, and says why it is 0.55 of what it was rather than the half that the plan asks.

## The supply block

signoff/supply.toml includes the locked specification of the supply and lists each cell as it is built. The reference cell vref has a schematic and no layout yet (`layout = ""`), so signoff runs its benches on the schematic and holds every row of the reference as pending until the layout exists. Besides the five corners of the specification, the configuration adds two crossings of a process corner with the resistor corner (fs_res_low and sf_res_high), and the reference's saturation and line rows also run on fixed-seed mismatch samples. The regulator's cells are listed the same way, and benches/iq.sp, load.sp, dropout.sp, psrr.sp, loop.sp, slew.sp, trim.sp, settle.sp, startup.sp, step.sp and noise.sp measure its rows on the schematic at all seven corners, with own rows for the phase margin with the bleeder alone, the amplifier's saturation at VIN 1.55 V and the gate slew both ways. benches/trim_search.inc is the trim search that the trim, load, psrr, dropout, settle, startup, step and noise benches include. Every row measured on the schematic waits in signoff/pending for the layout, the load-step stretch row and the gate slew on mismatch samples stand there as misses, and the pass-width and output-MIM faults stand there as faults that the schematic does not catch, so `signoff run signoff/supply.toml` ends in SIGNOFF OPEN, which `make test` accepts. doc/vref.rst gives the reference's circuit, ports, devices and figures, and doc/supply.rst the regulator's, with its loop and the solver hazard that every regulator bench guards against.

## Studies

The studies under studies/ hold decisions and checks that the benches do not make. studies/passdev_headroom tabulates the gate voltage that the native pass device needs at 5 mA and VIN 1.55 V over width, corner, temperature and p-well bias. studies/vref_spread measures the reference's level over the process corners crossed with the resistor corners, and its mismatch sigma. studies/trim_range sizes the divider so that its trim range under the untrimmable rule covers that spread, and places the planted reference errors from it, and `make test` runs its checks. studies/divider_points sweeps the divider over seven corners for false DC points, which the res_xhigh_po model allows, and exits with an error while any remain (it does, 11 single points); `make test` runs the tests of its script, not the 72-minute study. studies/loop_check compares the loop bench's Tian figure with a broken-loop run at one point. studies/passdev_width compares pass-device widths of 300, 400 and 600 um on the whole schematic and keeps 600 um. studies/solve_scatter measures how far the figures that subtract two solves move with the path by which ngspice reaches each point, under several option settings, and gives the gmin that signoff/supply.toml sets. studies/extraction_cost measures how much longer a deck runs on an extracted netlist than on its schematic, on two gallery cells. `make test` runs the tests of both scripts, not the studies. tools/runcost.tcl prints the runs, circuit loads, solves and processor-seconds of each bench of a signoff run from its run folders (doc/supply.rst, Sign-off time). doc/design_review.rst keeps the design review of the plan and the later cases, each with the test, study or pending row that covers it.
