# buttile

buttile is a Magic 8.3 Tcl library that tiles hand-drawn SKY130 leaf cells into matched analog primitives. Each primitive is placed in a common-centroid pattern, framed by dummies and taps, and routed to labelled ports. The library writes the layout and the SPICE subcircuit of every cell from the same placement, so the netlist that LVS compares against is exactly what was drawn.

The library is proved on the supply of a wake-up receiver: a threshold-voltage reference feeding a native-NMOS-pass regulator with a 5-bit trimmed divider and a 100 pF MIM output capacitor. This release holds the tiler core, the leaf cells, the common-centroid pair and the ratioed mirror. What is not built yet stands in signoff/pending.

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

`make gallery_pair` (or any other cell name) builds one cell. `make check-centroid` proves from each built gallery layout that the centroids of every matched device coincide (doc/user_guide.rst says what that proves and what it does not). `make check-original` compares every leaf cell with the kit's own cells and is part of `make test`, because signoff makes no such check for an analog configuration (see the buttile:original row of signoff/pending). `.ci/run` installs the Debian packages above, runs `make test` and prints the pending list.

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

A row holds at most 12 units, so that every unit sits within reach of the taps at the row's ends.

| cell | ports |
|---|---|
| pair | da, db (drains), ga, gb (gates), s (common source), body |
| mirror | in (diode-connected input), out, body (sources) |

The pair places its two devices as ABBA in one row and BAAB in the next. The mirror makes every row a palindrome with the same count of input and output units, so both devices have their centroid at the array's centre. Every row is framed by a dummy unit and a tap at each end, and a row of dummies lies above and below the array. Each pin drops to a metal2 track in the channel below its row, and each net's tracks meet on a metal1 strap at the right of the array that carries the port label.

The leaf cells and their sizing are described in leaf/README.md, and the benches in benches/README.md.

## Gallery

| cell | built by | what it is |
|---|---|---|
| gallery_pair | gallery/gallery.tcl | nfet_01v8_lvt pair, 4 units a side in 2 rows |
| gallery_mirror | gallery/gallery.tcl | nfet_01v8_lvt 1:4 mirror, 2 input and 8 output units in 2 rows, for 10 uA |
| gallery_mirror_p | gallery/gallery.tcl | the same mirror in pfet_01v8_lvt |

## Results

The figures below come from `signoff run signoff/tiles.toml` on the extracted netlists (wiring R and C), with its spec/values.csv.

| row | figure | limit |
|---|---|---|
| mirror_ratio at tt | 0.0091 % | at most 1 % |
| mirror_ratio at ss, ff | 0.0090 %, 0.0092 % | at most 1 % |
| mirror_p_ratio at tt, ss, ff | 0.0044 %, 0.0046 %, 0.0039 % | at most 1 % |
| pair_offset_sigma at tt, 30 samples | 2.63 mV | none (stretch row) |

The pair's sigma agrees with a Pelgrom estimate of 2.73 mV from the kit's threshold mismatch constant (benches/README.md).

The same run plants the centroid_order fault, a pattern engine that swaps two unlike units of the first row. The centroid check fails on all three gallery cells with it, with centroids 1.2 um apart in the pair and 1.5 um apart in both mirrors. Both figures agree with a hand calculation: swapping two neighbours 2.4 um apart moves each side of the pair, of 4 units, by 2.4/4 = 0.6 um the other way, and the mirror's branches of 2 and 8 units by 1.2 um and 0.3 um.

## Continuous integration

`.ci/run` on a clean clone with an empty HOME builds the three gallery cells, runs the own tests and runs `signoff run signoff/tiles.toml` whole. Its first green run took 20 s on an 8-core machine. The same run held to 2 cores with `taskset -c 0,1` took 49 s. With the leaf originality check added, a clean-clone run held to 2 cores took 73 s. With the centroid check, its tests and the centroid_order fault added, it again took 73 s on 2 cores, well inside the 60 minutes that CI allows.

## Studies

Two studies under studies/ hold decisions for parts that are not built yet. studies/passdev_headroom tabulates the gate voltage that the native pass device needs at 5 mA and VIN 1.55 V over width, corner, temperature and p-well bias. studies/trim_range computes the trim range of the divider under the untrimmable rule and places the planted reference errors from it, and `make test` runs its checks. doc/design_review.rst keeps the design review of the plan and the later cases, each with the test, study or pending row that covers it.
