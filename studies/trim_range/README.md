# Trim range

The feedback divider selects one of 32 taps of a resistor string, and VOUT is the reference times the total resistance over the resistance below the selected tap. The steps therefore shrink from code 0 (highest output) to code 31 (lowest output), and the two ends of the trim range are not symmetric. This study computes that range from the string and applies the untrimmable rule that the calibration tool will use, so that the planted reference errors of the calibration tests can be placed from one definition.

## The rule

A case is untrimmable when 1.2 V lies beyond an end code by more than half of that end's own step. The step of the low end is the output of code 0 minus that of code 1, and the step of the high end is the output of code 30 minus that of code 31, both taken at the case's own reference error. The trim range is the set of reference errors that this rule accepts, so it includes the half step at each end. The script finds its edges by bisection on the rule itself, and the planted errors are placed from those edges.

## The string

The values are taken from buttile architecture, section Trim, and the nominal reference from its section Reference line rejection.

| item | value | source |
|---|---|---|
| total resistance | 1.2 Mohm | the plan |
| segment | 3.2 kohm, two half units of about 1.6 kohm | the plan |
| taps | 32, code 16 nominal | the plan |
| nominal reference | 0.55 V | the plan gives 1/beta as 1.2/0.55 |
| tap k | k segments above the bottom resistor | assumed |
| bottom resistor | set so that code 16 gives exactly 1.2 V at zero reference error | assumed |

The plan does not say whether a segment lies above tap 31. That resistance is counted in the top resistor, so it changes nothing here. Switch resistance plays no part, because no DC current flows through the multiplexer.

## Running

```
tclsh studies/trim_range/trim_range.tcl [-error PERCENT] [-margin LSB]
tclsh studies/trim_range/test_trim_range.tcl
```

The first command prints the string, the output at every code for the given reference error (0 % unless you set one), the decision and nearest code for that error, the range, and the planted errors. The margin sets how far the planted errors sit from each edge, as a fraction of that end's step (0.25 unless you set one). The second command runs 38 checks and prints one line for each.

## Results

These figures are printed by `tclsh studies/trim_range/trim_range.tcl` with no options.

| item | value |
|---|---|
| below tap 0 | 498.80 kohm |
| above tap 31 | 602.00 kohm |
| code 0 at zero error | 1.32318 V, +10.265 % of 1.2 V |
| code 31 at zero error | 1.10368 V, -8.027 % of 1.2 V |
| step at code 16, to code 17 | 6.941 mV |

| item | low end (code 0) | high end (code 31) |
|---|---|---|
| end code gives exactly 1.2 V | -9.309 % | +8.727 % |
| end step with the end code at 1.2 V | 7.649 mV | 6.456 mV |
| untrimmable rule, half the end step | -9.597 % | +9.021 % |

| case | reference error | decision | nearest code | residual |
|---|---|---|---|---|
| low past | -9.756 % | untrimmable low | 0 | -5.914 mV |
| low inside | -9.438 % | trimmable | 0 | -1.711 mV |
| high inside | +8.886 % | trimmable | 31 | 1.748 mV |
| high past | +9.155 % | untrimmable high | 31 | 4.725 mV |

The two cases of the second review were run with `-error -9.4` and `-error 8.8`. At -9.4 % code 0 gives 1.19880 V, 1.2 mV short of 1.2 V against a half step of 3.8 mV, and at +8.8 % code 31 gives 1.20080 V against a half step of 3.2 mV. Both are trimmable under the rule, although both lie past the range of -9.3 % to +8.7 % that the plan states. The planted errors must therefore be placed from the rule's edges of -9.6 % and +9.0 %, never from the ends where the end codes give exactly 1.2 V.

## Comparison with the plan

The range where the end codes give exactly 1.2 V reproduces the plan's -9.3 % and +8.7 %, and the end ratios reproduce its +10.2 % and -8.0 %. The steps do not. The plan gives 7.9 mV at code 0, 7.2 mV at code 16 and 6.6 mV at code 31, and the string as described gives 7.649, 6.941 and 6.456 mV (with the end code at 1.2 V for the ends, and at zero reference error at code 16). Using the plan's steps would move the rule's edges by less than 0.02 %. The residual after trim stays within the plan's 4 mV, since the largest half step is 3.8 mV.

## Placing the planted errors in the calibration tests

The planted error in a calibration test adds to the reference error that the corner or sample already has, and the real string has end effects and switch offsets that these nominal figures leave out. The calibration tool should therefore take the edges from the outputs of codes 0, 1, 30 and 31 simulated at that corner, find the case's own error from those outputs, and plant the difference needed to land a quarter of the end step past each edge, with a twin a quarter step inside. A quarter step (1.9 mV at the low end, 1.6 mV at the high end) keeps both cases clear of the edge by more than the 0.1 mV tie band of the search.

This study covers the rule only. The calibration tool, the ngspice searches and the planted patches are not built yet.
