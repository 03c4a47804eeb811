# Trim range

The feedback divider is a bottom resistor, a string of 31 equal segments with 32 taps, and a top resistor. The trim selects one tap, and VOUT is the reference times the total resistance over the resistance below that tap. The steps therefore shrink from code 0 (highest output) to code 31 (lowest output), and the two ends of the trim range are not symmetric. This study computes that range under the untrimmable rule that the calibration tool will use, checks that it covers the reference's spread on each side, sizes the divider so that it does, and places the planted reference errors of the calibration tests from the same definition.

## The rule

A case is untrimmable when 1.2 V lies beyond an end code by more than half of that end's own step. The step of the low end is the output of code 0 minus that of code 1, and the step of the high end is the output of code 30 minus that of code 31, both taken at the case's own reference error. The trim range is the set of reference errors that this rule accepts, so it includes the half step at each end. The script finds its edges by bisection on the rule itself, and the planted errors are placed from those edges. Where two codes give outputs within 0.1 mV of each other, the lower code is taken as the nearest.

A spread is covered on a side when its bound lies inside the rule's edge on that side, or on it. The margin is the distance from the bound to the edge, in percent of the reference, and is negative when the side is not covered.

## The divider

The divider is centred on the reference's level at tt, so code 16 gives exactly 1.2 V there. The spread that it must cover is the reference's level over the five process corners crossed with resistors high and low at 27 degC, widened on each side by three sigma of the reference's mismatch and of the amplifier's offset, added in quadrature because the two are independent. The figures come from buttile user guide, chapter Reference, section Level spread.

| item | value |
|---|---|
| reference at tt | 0.59577 V |
| process crossed with resistor corners | -7.27 % (sf, resistors high) to +7.95 % (fs, resistors low) |
| reference mismatch sigma, 30 samples at tt | 6.42 mV, 1.078 % |
| amplifier offset sigma | 2.63 mV, 0.441 % (the gallery pair until the amplifier measures its own) |
| three sigma of both in quadrature | 3.494 % |
| spread to cover | -10.77 % to +11.45 % (rounded outward) |
| segment | 3.2 kohm, two half units of about 1.6 kohm (Leaf cells, section Resistor unit) |
| taps | 32, code 16 nominal |

The reference, the spread, the total and the segment are set together at the top of trim_range.tcl, and the options below override them for one run. When the reference changes, you change them there and run the script and the test again.

Any segment above tap 31 is counted in the top resistor, so it changes nothing here. Switch resistance plays no part, because no DC current flows through the multiplexer. Every resistor is taken at its nominal ratio, so a ratio error between the narrow top and bottom resistors and the wide string units acts as a reference error and must fit inside the spread.

## Running

```
tclsh studies/trim_range/trim_range.tcl [options]
tclsh studies/trim_range/test_trim_range.tcl
```

| option | meaning | default |
|---|---|---|
| -error PERCENT | reference error for the table of outputs | 0 |
| -margin LSB | distance of the planted errors from each edge, as a fraction of that end's step | 0.25 |
| -reference VOLTS | reference at tt, where code 16 gives exactly 1.2 V | 0.59577 |
| -total OHMS | divider total, bottom plus string plus top | 0.85e6 |
| -segment OHMS | one segment, two half units | 3.2e3 |
| -cover LOW,HIGH | spread of the reference in percent | -10.77,11.45 |

The script prints the divider, the output at every code for the given error, the decision and nearest code for that error, the range, the coverage of the spread, the planted errors and the sizing table. A garbled or missing value, a spread whose low bound is not below its high bound, and a divider that leaves no resistance below tap 0 or above tap 31 all stop the script with an error. The test runs 78 checks, prints one line for each and exits with an error if any fails. The own test runner calls it.

## Sizing

The range depends only on the reference and on the ratio of the segment to the total. A larger total gives a smaller step and less current, but also a smaller range. The table lists candidate totals built from 3.2 kohm segments of the existing half unit, and the divider chosen is the largest total that covers the spread on both sides, because it has the least step. The steps are taken with that code at 1.2 V, and the residual is half the largest step, which is the step at code 0. The table is printed by `tclsh studies/trim_range/trim_range.tcl` with no options.

| total | current | low side | high side | step at 0 | step at 16 | step at 31 | residual | spread |
|---|---|---|---|---|---|---|---|---|
| 0.60 Mohm | 2.000 uA | -17.715 % | +16.658 % | 15.367 mV | 12.754 mV | 11.206 mV | 7.684 mV | covered |
| 0.65 Mohm | 1.846 uA | -16.353 % | +15.376 % | 13.978 mV | 11.782 mV | 10.449 mV | 6.989 mV | covered |
| 0.70 Mohm | 1.714 uA | -15.185 % | +14.278 % | 12.820 mV | 10.949 mV | 9.788 mV | 6.410 mV | covered |
| 0.75 Mohm | 1.600 uA | -14.174 % | +13.326 % | 11.839 mV | 10.225 mV | 9.205 mV | 5.919 mV | covered |
| 0.80 Mohm | 1.500 uA | -13.288 % | +12.492 % | 10.997 mV | 9.591 mV | 8.688 mV | 5.499 mV | covered |
| 0.85 Mohm | 1.412 uA | -12.507 % | +11.757 % | 10.267 mV | 9.031 mV | 8.226 mV | 5.134 mV | covered |
| 0.90 Mohm | 1.333 uA | -11.812 % | +11.104 % | 9.628 mV | 8.533 mV | 7.811 mV | 4.814 mV | high short |
| 0.95 Mohm | 1.263 uA | -11.191 % | +10.519 % | 9.064 mV | 8.087 mV | 7.435 mV | 4.532 mV | high short |
| 1.00 Mohm | 1.200 uA | -10.632 % | +9.993 % | 8.562 mV | 7.685 mV | 7.094 mV | 4.281 mV | both short |
| 1.05 Mohm | 1.143 uA | -10.125 % | +9.517 % | 8.113 mV | 7.321 mV | 6.783 mV | 4.057 mV | both short |
| 1.10 Mohm | 1.091 uA | -9.665 % | +9.085 % | 7.709 mV | 6.990 mV | 6.498 mV | 3.854 mV | both short |
| 1.15 Mohm | 1.043 uA | -9.245 % | +8.690 % | 7.343 mV | 6.688 mV | 6.236 mV | 3.672 mV | both short |
| 1.20 Mohm | 1.000 uA | -8.860 % | +8.327 % | 7.010 mV | 6.411 mV | 5.995 mV | 3.505 mV | both short |
| 1.25 Mohm | 0.960 uA | -8.506 % | +7.994 % | 6.706 mV | 6.156 mV | 5.771 mV | 3.353 mV | both short |
| 1.30 Mohm | 0.923 uA | -8.179 % | +7.687 % | 6.428 mV | 5.920 mV | 5.563 mV | 3.214 mV | both short |
| 1.35 Mohm | 0.889 uA | -7.876 % | +7.402 % | 6.171 mV | 5.702 mV | 5.370 mV | 3.086 mV | both short |
| 1.40 Mohm | 0.857 uA | -7.595 % | +7.138 % | 5.934 mV | 5.499 mV | 5.190 mV | 2.967 mV | both short |

Sizing: 0.85 Mohm is the largest total that covers the spread

Sizing: 0.85 Mohm is the largest total that covers the spread

The divider of 0.85 Mohm is chosen. The high side is the tighter one, with 0.307 % to spare against 1.737 % on the low side, because code 16 leaves 15 codes above it and 16 below and the steps shrink toward code 31. At 0.9 Mohm the high side reaches only +11.104 %. The test fails when the default total is no longer the choice of the sizing table, so a new spread that moves the choice is caught.

| item | value |
|---|---|
| total | 850.00 kohm |
| string, tap 0 to tap 31 | 99.20 kohm |
| bottom, below tap 0 | 370.80 kohm |
| top, above tap 31 | 380.00 kohm |
| current at 1.2 V | 1.412 uA |
| step at code 0, 16 and 31 | 10.267, 9.031 and 8.226 mV |
| residual, half the largest step | 5.134 mV |

The divider draws 1.412 uA at 1.2 V. The quiescent budget gives the divider about 1 uA and keeps 13.5 uA of margin in the 60 uA row (buttile architecture, section Quiescent current at 1.8 V), so this divider takes about 0.41 uA of that margin. A half unit with a longer body would halve the current at the same range and steps, but it needs a new leaf, so the existing half unit is kept. The residual of 5.134 mV is about 0.6 mV more than the 4.5 mV that buttile architecture, section Trim, estimates, and it leaves 6.9 mV of the 12 mV trimmed_output row for load, line and mismatch after trim.

The top and bottom resistors must be drawn as narrow res_xhigh_po (W 0.35 or 0.69 um) units in parallel, never as series chains. Two xhigh_po units in series gave false operating points in ngspice at the node between them (buttile user guide, chapter Reference, section Simulation hazard).

## Range and planted errors

These figures are printed by `tclsh studies/trim_range/trim_range.tcl` with no options.

| item | low end (code 0) | high end (code 31) |
|---|---|---|
| end code gives exactly 1.2 V | -12.133 % | +11.374 % |
| end step with the end code at 1.2 V | 10.267 mV | 8.226 mV |
| untrimmable rule, half the end step | -12.507 % | +11.757 % |

| case | reference error | decision | nearest code | residual |
|---|---|---|---|---|
| low past | -12.720 % | untrimmable low | 0 | -8.021 mV |
| low inside | -12.294 % | trimmable | 0 | -2.203 mV |
| high inside | +11.585 % | trimmable | 31 | 2.274 mV |
| high past | +11.929 % | untrimmable high | 31 | 5.980 mV |

Errors between the point where an end code gives exactly 1.2 V and the rule's edge still trim. With `-error -12.3`, code 0 gives 1.19771 V, 2.286 mV short of 1.2 V against a half step of 5.12 mV, and with `-error 11.6`, code 31 gives 1.20243 V, 2.432 mV over against a half step of 4.12 mV. The planted errors must therefore be placed from the rule's edges of -12.507 % and +11.757 %, never from -12.133 % and +11.374 %. The first string (0.55 V, 1.2 Mohm) is still reproduced by `tclsh studies/trim_range/trim_range.tcl -reference 0.55 -total 1.2e6`, which gives -9.597 % to +9.021 % under the rule, and the test holds those two edges.

## Placing the planted errors in the calibration tests

The planted error in a calibration test adds to the reference error that the corner or sample already has, and the real string has end effects and switch offsets that these nominal figures leave out. The calibration tool should therefore take the edges from the outputs of codes 0, 1, 30 and 31 simulated at that corner, find the case's own error from those outputs, and plant the difference needed to land a quarter of the end step past each edge, with a twin a quarter step inside. A quarter step (2.556 mV at the low end and 2.064 mV at the high end, taken at the rule's edges) keeps both cases clear of the edge by more than the 0.1 mV tie band of the search.

This study covers the rule and the sizing only. The calibration tool, the ngspice searches, the planted patches and the divider's layout are not built yet.
