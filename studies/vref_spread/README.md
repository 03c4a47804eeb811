# Reference spread

The reference's level moves with the process corner, with the resistor corner and with mismatch, and the divider's trim range must cover all three. This study measures the level at 27 degC and VIN 1.8 V over the five process corners crossed with resistors high and low, and its mismatch sigma at tt. It runs outside CI.

## Running

spread.toml includes signoff/supply.toml, which already holds fs_res_low and sf_res_high, and adds the other eight crossings of a process corner with res and cap both high or both low (the kit sets the two together). Run from the repository root:

```
signoff sim studies/vref_spread/spread.toml vref --schematic
signoff sim signoff/supply.toml vref --schematic --corner tt --samples 30 --at vdd=1.8 --at temp=27
```

The first prints vref_mv at the five corners of the specification and the ten crossings. The second prints the range and sigma of vref_mv over 30 fixed-seed mismatch samples.

## Results

These figures were printed by the two commands above on netlist/vref.spice with its shared cascode gate, its 15-unit follower and its nfet resistor clamps. The error is against the tt level of 595.77 mV.

| process | resistors typical | resistors high | resistors low |
|---|---|---|---|
| tt | 595.77 mV (+0.00 %) | 582.11 mV (-2.29 %) | 612.97 mV (+2.89 %) |
| ss | 617.51 mV (+3.65 %) | 603.66 mV (+1.32 %) | 634.98 mV (+6.58 %) |
| ff | 574.24 mV (-3.61 %) | 560.76 mV (-5.88 %) | 591.19 mV (-0.77 %) |
| sf | 566.02 mV (-4.99 %) | 552.45 mV (-7.27 %) | 583.10 mV (-2.13 %) |
| fs | 625.80 mV (+5.04 %) | 612.03 mV (+2.73 %) | 643.13 mV (+7.95 %) |

The 30 samples at tt gave 575.99 to 610.22 mV with a sigma of 6.42 mV (1.078 %). The same command gave 5.88 mV on the first sizing, which had a wide-swing cascode in each loop, and 5.94 mV on this circuit before the follower and the nfet clamps were added. Those two changes leave the nominal level within 0.02 mV but shift the random draws of every later device, and the three sigmas differ by less than the scatter expected of 30 samples (about 13 % for one standard error). The crossings span -7.27 % to +7.95 %. With three sigma of the reference's mismatch and of the amplifier's offset (2.63 mV, the gallery pair's sigma) added in quadrature, 3.49 %, the trim must cover -10.77 % to +11.45 %, and studies/trim_range sizes the divider for that.

In the same crossing run the drift from -20 to 85 degC reached 20.47 mV (sf, resistors high) against the 30 mV stretch row, and the supply current reached 9.77 uA (fs, resistors low) against the 12 uA own row. The two crossings at the ends of that span, fs_res_low and sf_res_high, are corners of signoff/supply.toml, so every row of the reference holds there in CI.

## Sensitivity to the resistor corner

Both loops set their currents through res_xhigh_po, so the diode current scales with 1/R and vref moves by the diode's I/gm times the resistor's relative error, about -13.7 mV for resistors high and +17.2 mV for resistors low at every process corner. The diode xref (nfet_01v8_lvt W 4 um L 4 um at about 3.5 uA) runs in moderate inversion, where its overdrive's rising temperature coefficient cancels the falling threshold, and that cancellation is what keeps the drift at 15 mV.

A weaker-inversion diode lowers I/gm but costs the drift row. ngspice operating points of the netlist with only xref's W and L edited, at 27 degC and VIN 1.8 V, with the drift taken in 5 degC steps from -20 to 85 degC, gave these figures at tt:

| xref | vref | resistors high | resistors low | drift |
|---|---|---|---|---|
| W 4 um L 4 um (chosen) | 595.8 mV | -13.7 mV (-2.30 %) | +17.2 mV (+2.89 %) | 15.1 mV |
| W 8 um L 4 um | 533.0 mV | -10.6 mV (-1.99 %) | +13.1 mV (+2.46 %) | 34.5 mV |
| W 4 um L 2 um | 556.2 mV | -10.4 mV (-1.87 %) | +12.9 mV (+2.32 %) | 32.8 mV |
| W 16 um L 4 um | 489.3 mV | -8.7 mV (-1.78 %) | +10.6 mV (+2.17 %) | 46.9 mV |

The level falls with the diode's overdrive, so the relative sensitivity, which is what the trim must cover, improves by at most 0.7 % per side while the drift passes the 30 mV row. The diode was therefore kept, and the trim range was widened instead.
