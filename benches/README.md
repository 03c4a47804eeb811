# Gallery testbenches

The testbenches measure the gallery cells that the tiler generates. signoff runs them on the extracted netlists at tt, ss and ff (vdd 1.8 V, 27 °C) and supplies the models, the cells, the temperature and the mismatch seed. The decks load no models or cells of their own, and you must not add a seed or a mismatch switch to them.

## Mirror ratio

`mirror.sp` forces 10 uA into the input of `gallery_mirror` and holds the output drain at v(in) with a unity follower. Both currents are read through zero-volt sources. The deck prints the magnitude of the error of Iout/Iin against 4 as `ratio_error_pct`, in percent.

The figure is rounded to 1 ppm (1e-4 %) before it is printed. Matched units otherwise give about 1e-10 %, which is solver noise and would look like a figure without its unit prefix.

## Pair offset

`pair.sp` biases `gallery_pair` with a 20 uA tail current and holds both drains at vdd through zero-volt sources. Gate A is held at 1.0 V, and gate B is swept from 100 mV below to 100 mV above it in 0.1 mV steps. The balance point is where the two drain currents are equal, interpolated between sweep points. The deck prints `offset_mv`, which is v(gb) − v(ga) at balance in mV. A positive offset means that device B needs more gate voltage than device A to carry the same current.

The 1.0 V common mode keeps every unit well in saturation and leaves headroom for a real tail device at both extremes. The operating point of one unit at balance on the stand-in netlist is:

| Corner | v(s) (V) | Vgs (V) | Vth (V) | Vdsat (V) | Vds (V) |
|---|---|---|---|---|---|
| tt | 0.383 | 0.617 | 0.560 | 0.100 | 1.42 |
| ss | 0.361 | 0.639 | 0.579 | 0.101 | 1.44 |
| ff | 0.404 | 0.596 | 0.541 | 0.099 | 1.40 |

## Results on stand-in netlists

Note that every figure below comes from a stand-in schematic netlist, not from the extracted layout. The stand-ins have the tiler's ports in the tiler's order and one `sky130_fd_pr__nfet_01v8_lvt` instance (W 2 um, L 1 um) for each unit, with dummies tied to gnd. The pair's units are placed in the order ABBA BAAB.

| Deck | Stand-in | Corner | Figure |
|---|---|---|---|
| mirror.sp | 2 input and 8 output units | tt | ratio_error_pct = 0 |
| mirror.sp | 2 input and 8 output units | ss | ratio_error_pct = 0 |
| mirror.sp | 2 input and 8 output units | ff | ratio_error_pct = 0 |
| mirror.sp | 2 input and 7 output units | tt | ratio_error_pct = 12.5 |
| pair.sp | 4 units per side | tt | offset_mv = 0 |
| pair.sp | 4 units per side | ss | offset_mv = 0 |
| pair.sp | 4 units per side | ff | offset_mv = 0 |
| pair.sp | device A units at W 2.2 um | tt | offset_mv = 6.5334 |

The matched mirror reads 0 (9.1e-11 % before rounding), as it must with identical units at equal drain voltages. The mirror with one output unit missing has a ratio of 3.5 and a signed error of −12.5 %, and the deck reports it as 12.5 %. This shows that a factor error is caught and that a low output still prints as a positive magnitude. The pair with a stronger device A reads a positive offset, which confirms the sign convention.

## Pair mismatch

`pair.sp` was run 30 times at tt on section tt_mm, with seeds 1 to 30 set by `setseed` in a wrapper before the deck was loaded.

| Quantity | Value (mV) |
|---|---|
| sigma of 30 samples (n − 1) | 2.565 |
| sigma of 30 samples (n) | 2.522 |
| mean | 0.314 |
| smallest, largest | −5.83, 4.35 |
| Pelgrom estimate | 2.728 |

The kit models mismatch of `nfet_01v8_lvt` as a threshold shift alone, with a per-device sigma of A_vt/sqrt(W L) and A_vt = 5.456 mV·um (`sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt` in the matching constants of the SkyWater sky130 model library). Each side of the pair has 8 um² of gate in total, so one side's threshold has a sigma of 1.929 mV and the offset between the sides has a sigma of sqrt(2) × 1.929 = 2.728 mV. The 30-sample sigma is 6 % below this estimate. That is inside the spread expected from 30 samples, which is about 13 % for one standard error.

## Run time

Every run takes 5 to 6 s on one thread, most of which is spent reading the model library. The 30 mismatch runs took 71 s on three cores.

## Pfet mirror

`mirror_p.sp` measures `gallery_mirror_p` in the same way. The input current is drawn from `in` to ground, and the sense sources are turned so that both currents read positive. The mirror_p_ratio row of the specification holds the figure to at most 1 %. On the extracted layout, `signoff run signoff/tiles.toml` gave 0.0044 % at tt, 0.0046 % at ss and 0.0039 % at ff. With one sense source turned the other way the deck reads 200 %, which is the signature of a reversed current.

## String linearity

`string.sp` holds `gallery_string` at 1 V across its end taps (t0 at ground, t32 at 1 V), with the body at ground, and solves one operating point. The LSB is the end-tap voltage over 32, and the error of each inner tap is its distance from the straight line through the end taps. The deck prints the largest magnitude as `inl_lsb`, rounded to 1e-4 LSB.

`tests/benches.tcl` runs the deck on stand-in strings of plain resistors (tests/cases/benches, written by its make_cases.tcl) and compares the figure with the same error worked out from the resistor values in the test. The stand-ins are test inputs only, never a design.

| Stand-in | Deck (LSB) | Hand (LSB) |
|---|---|---|
| 32 equal segments | 0 | 0 |
| first segment 10 % high | 0.0966 | 0.0966 |
| last segment 10 % high | 0.0966 | 0.0966 |
| segment 3 10 % high, segment 20 5 % low | 0.0936 | 0.0936 |
| segment 3 5 % low, segment 20 10 % high | 0.0811 | 0.0811 |
| first segment high by 0.2502 LSB of error | 0.2502 | 0.2502 |
| string cut below tap 6 | 26 | 26 |

For one high segment the hand figure is 31 d/(32 R + d) LSB at tap 1, with R the segment and d its excess. A stand-in whose subcircuit has the wrong name, or is cut off, makes ngspice fail and the deck prints no figure.

On the extracted layout, `signoff run signoff/tiles.toml` gave 0.0441 LSB at tt, ss and ff against the row's 0.25 LSB. The three corners agree because the limits file sets no resistor corner, so every run uses typical resistors. The schematic netlist gives 0.002 LSB (`signoff sim signoff/tiles.toml string --schematic`), so nearly all of the error is the wiring. A hand estimate agrees in size. The track of tap k and the net between the halves of segment k both span the row from position k to its mirror, and both lie in series with the string, so the segments shrink by about four track pitches of wire for each step towards the centre. That makes the error a parabola with its peak at the middle tap, 4 r N²/8 over the segment resistance, where r is the wire of one 3.06 um pitch. With 0.5 um tracks of metal2 and metal3 in parallel (125 and 47 mohm per square), r is 0.21 ohm, and 512 × 0.21 / 3200 gives 0.033 LSB. The via and metal1 stubs, which grow longer for the outer tracks, add to it. With metal2 alone the extracted string gave 0.1236 LSB, which is why the tracks carry metal3.

## MIM ratio

`mim.sp` drives both top plates of `gallery_mim` from equal AC sources at 0.6 V DC with the bottom plate at ground, so no current flows between the two capacitors, and takes each capacitance from its source's current at 100 kHz. It prints `ca_pf` and the magnitude of ca/cb − 1 as `ratio_error_pct`, rounded to 1e-4 %. The own row mim_ratio of `signoff/tiles.toml` holds the error to 0.015 %. That bar is the random ratio sigma of two capacitors of two units each under the kit's MIM mismatch term (0.0047/sqrt(W L) for one 900 um2 unit, 0.016 % for the ratio), so the systematic error of the wiring must stay below the random one.

On the schematic netlist (`signoff sim signoff/tiles.toml mim --corner tt --schematic`) each capacitor is 3.6361 pF, twice the 1.818 pF of one unit from a single AC run of the device, and the ratio error is 0. The first extracted layout gave 0.0759 % in the same command without `--schematic`, because both capacitors' tracks kept one order in every channel, so b's stubs were always one track longer. The tiler now turns the track order by one place from row to row, and the extracted layout gives 0.0043 % (`signoff sim signoff/tiles.toml mim`, tt).

## Output capacitor

`cout.sp` biases the top plate of `gallery_cout` at 1.2 V, the regulator's output, and prints its capacitance at 100 kHz as `cap_pf`. The own row cout_capacitance holds it to at least 100 pF. `signoff sim signoff/tiles.toml cout --corner tt --schematic` gives 101.81 pF, which is 56 times the 1.818 pF of one unit, and the same command on the extracted layout gives 106.32 pF. The difference is the 4,476 fF between the metal4 and metal3 sheets that the extraction adds beside the devices (leaf/README.md), which a hand sum of 101.81 and 4.48 pF reproduces to 0.03 pF.

`tests/benches.tcl` runs all three decks on stand-in cells of plain resistors and capacitors (tests/cases/benches, written by its make_cases.tcl). The MIM stand-ins have either capacitor 1 % high (the deck gives 1 % and 0.9901 %) and one just past the row (0.016 %), and the output capacitor stand-ins are 100 pF and 99.9 pF. A stand-in whose subcircuit has the wrong name makes every deck print no figure.

## Reference benches

`vref.sp`, `vref_startup.sp` and `vref_op.sp` measure the supply block's reference cell through signoff/supply.toml. They feed the cell from {vdd}, and `vref_startup.sp` also takes {ramp}. The reference section of the user guide (doc/vref.rst) gives what each prints, the rows that hold the figures and the results.
