# Pass device headroom

The pass device is a native sky130_fd_pr__nfet_03v3_nvt, L 0.5 um, built from fingers of W 10 um. At VIN 1.55 V and 5 mA of load its gate must stay at or below 1.40 V, because above that the second stage of the error amplifier has less than 0.15 V of pull-up left and its gain falls below 30 dB (buttile architecture, section Headroom at VIN 1.55 V and 5 mA). This study gives you the gate voltage that the device needs at the widths in question, so that you can size it and judge the quarter-width fault.

## Testbench

The deck headroom.spice holds the drain at VIN 1.55 V and the source at 1.2 V, ties the p-well either to the source or to gnd, sweeps the gate from 0.5 to 3.3 V in 0.5 mV steps and reads the gate voltage at which the drain carries 5 mA. It then pulls the gate to 1.55 V, sweeps the source and reads the output at which the device still carries 5 mA. That second figure is the best that any amplifier can reach, since its pull-up cannot lift the gate above VIN.

| item | value |
|---|---|
| models | sky130.lib.spice in libs.tech/combined, sections tt, ss, ff, sf and fs |
| device | nfet_03v3_nvt, L 0.5 um, W 10 um, fingers set with the kit device's m parameter |
| widths | 600, 300 and 150 um (60, 30 and 15 fingers), and 80 and 70 um (8 and 7 fingers) in place of 75 um |
| drain, source | 1.55 V, 1.2 V |
| p-well | at the source for every width, at gnd for 600 and 300 um |
| temperature | 27 and -20 degC |

A single device of W 10 um with m 1 sits beside the pass device on the same gate and source, and every run checks that the finger count times its current equals 5 mA within 0.1 %. This shows that m scales the kit device. The nf parameter cannot be used instead, because ngspice 45 bins the model on the total width and finds no bin above W 101 um.

## Running

```
tclsh studies/passdev_headroom/run_headroom.tcl
```

The driver writes one folder for each of the 70 points under build/studies/passdev_headroom (or under the folder you give as its argument), each with its own .spiceinit that sets one ngspice thread, and runs at most three at once. It prints one line for each point as it finishes, fails if any run fails or misses its result, and ends with the tables below. The full sweep takes about 2.5 minutes on three cores.

The quarter of 300 um is 7.5 fingers, so a fault patch has to cut the device to 7 or 8 fingers. Both are run, and 80 um is the one that is harder to catch.

## Results

The tables are copied from the output of the command above.

Gate voltage for 5 mA, VIN 1.55 V, VOUT 1.2 V

| width | p-well | temperature | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|---|
| 600 um | source | 27 degC | 1.184 V | 1.228 V | 1.140 V | 1.120 V | 1.248 V |
| 600 um | source | -20 degC | 1.220 V | 1.261 V | 1.179 V | 1.157 V | 1.283 V |
| 600 um | gnd | 27 degC | 1.264 V | 1.316 V | 1.211 V | 1.200 V | 1.327 V |
| 600 um | gnd | -20 degC | 1.306 V | 1.354 V | 1.256 V | 1.243 V | 1.368 V |
| 300 um | source | 27 degC | 1.256 V | 1.302 V | 1.210 V | 1.190 V | 1.321 V |
| 300 um | source | -20 degC | 1.283 V | 1.326 V | 1.240 V | 1.219 V | 1.346 V |
| 300 um | gnd | 27 degC | 1.338 V | 1.395 V | 1.282 V | 1.273 V | 1.403 V |
| 300 um | gnd | -20 degC | 1.370 V | 1.423 V | 1.318 V | 1.307 V | 1.434 V |
| 150 um | source | 27 degC | 1.373 V | 1.428 V | 1.318 V | 1.303 V | 1.442 V |
| 150 um | source | -20 degC | 1.385 V | 1.437 V | 1.334 V | 1.318 V | 1.452 V |
| 80 um | source | 27 degC | 1.596 V | 1.667 V | 1.524 V | 1.517 V | 1.674 V |
| 80 um | source | -20 degC | 1.573 V | 1.637 V | 1.510 V | 1.501 V | 1.646 V |
| 70 um | source | 27 degC | 1.671 V | 1.747 V | 1.595 V | 1.589 V | 1.752 V |
| 70 um | source | -20 degC | 1.634 V | 1.700 V | 1.568 V | 1.560 V | 1.708 V |

Room to the 1.55 V rail (* gate above 1.40 V, ** gate above VIN)

| width | p-well | temperature | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|---|
| 600 um | source | 27 degC | 0.366 V | 0.322 V | 0.410 V | 0.430 V | 0.302 V |
| 600 um | source | -20 degC | 0.330 V | 0.289 V | 0.371 V | 0.393 V | 0.267 V |
| 600 um | gnd | 27 degC | 0.286 V | 0.234 V | 0.339 V | 0.350 V | 0.223 V |
| 600 um | gnd | -20 degC | 0.244 V | 0.196 V | 0.294 V | 0.307 V | 0.182 V |
| 300 um | source | 27 degC | 0.294 V | 0.248 V | 0.340 V | 0.360 V | 0.229 V |
| 300 um | source | -20 degC | 0.267 V | 0.224 V | 0.310 V | 0.331 V | 0.204 V |
| 300 um | gnd | 27 degC | 0.212 V | 0.155 V | 0.268 V | 0.277 V | 0.147 V * |
| 300 um | gnd | -20 degC | 0.180 V | 0.127 V * | 0.232 V | 0.243 V | 0.116 V * |
| 150 um | source | 27 degC | 0.177 V | 0.122 V * | 0.232 V | 0.247 V | 0.108 V * |
| 150 um | source | -20 degC | 0.165 V | 0.113 V * | 0.216 V | 0.232 V | 0.098 V * |
| 80 um | source | 27 degC | -0.046 V ** | -0.117 V ** | 0.026 V * | 0.033 V * | -0.124 V ** |
| 80 um | source | -20 degC | -0.023 V ** | -0.087 V ** | 0.040 V * | 0.049 V * | -0.096 V ** |
| 70 um | source | 27 degC | -0.121 V ** | -0.197 V ** | -0.045 V ** | -0.039 V ** | -0.202 V ** |
| 70 um | source | -20 degC | -0.084 V ** | -0.150 V ** | -0.018 V ** | -0.010 V ** | -0.158 V ** |

Output at 5 mA with the gate at 1.55 V (* more than 12 mV below 1.2 V)

| width | p-well | temperature | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|---|---|
| 600 um | source | 27 degC | 1.4771 V | 1.4559 V | 1.4938 V | 1.4979 V | 1.4449 V |
| 600 um | source | -20 degC | 1.4684 V | 1.4427 V | 1.4889 V | 1.4957 V | 1.4276 V |
| 600 um | gnd | 27 degC | 1.4267 V | 1.3886 V | 1.4598 V | 1.4632 V | 1.3810 V |
| 600 um | gnd | -20 degC | 1.4003 V | 1.3610 V | 1.4378 V | 1.4452 V | 1.3510 V |
| 300 um | source | 27 degC | 1.4230 V | 1.3946 V | 1.4473 V | 1.4524 V | 1.3838 V |
| 300 um | source | -20 degC | 1.4171 V | 1.3859 V | 1.4442 V | 1.4520 V | 1.3720 V |
| 300 um | gnd | 27 degC | 1.3638 V | 1.3216 V | 1.4028 V | 1.4051 V | 1.3163 V |
| 300 um | gnd | -20 degC | 1.3447 V | 1.3024 V | 1.3857 V | 1.3912 V | 1.2948 V |
| 150 um | source | 27 degC | 1.3283 V | 1.2903 V | 1.3628 V | 1.3678 V | 1.2817 V |
| 150 um | source | -20 degC | 1.3297 V | 1.2905 V | 1.3657 V | 1.3729 V | 1.2799 V |
| 80 um | source | 27 degC | 1.1691 V * | 1.1196 V * | 1.2171 V | 1.2212 V | 1.1137 V * |
| 80 um | source | -20 degC | 1.1824 V * | 1.1340 V * | 1.2299 V | 1.2358 V | 1.1265 V * |
| 70 um | source | 27 degC | 1.1200 V * | 1.0682 V * | 1.1710 V * | 1.1748 V * | 1.0628 V * |
| 70 um | source | -20 degC | 1.1372 V * | 1.0870 V * | 1.1869 V * | 1.1926 V | 1.0799 V * |

## Reading the results

Every figure of the headroom table in the plan reproduces on these models to the millivolt, including 1.283 V at 600 um, fs and -20 degC and 1.442 V at 150 um, fs and 27 degC.

At 150 um, the quarter of 600 um, the gate needs 1.303 to 1.442 V at 27 degC, which leaves 108 to 247 mV to the rail. Only ss and fs exceed the 1.40 V limit, and tt, ff and sf stay below it. With the gate at the rail the device would still hold the output at 1.28 to 1.37 V. The quarter-width fault of a 600 um device is therefore caught only if the second stage loses enough gain with 108 to 122 mV of pull-up to move VOUT by more than 12 mV. These probes cannot show that, because the amplifier is not built. The fault must be run on the schematic before you rely on it.

At 80 um (8 fingers, the quarter of 300 um rounded up) the gate needs 1.596 V (tt), 1.667 V (ss) and 1.674 V (fs) at 27 degC, above VIN. Even with the gate pulled ideally to the rail the output then falls 31 to 86 mV below 1.2 V, more than the 12 mV that the vin_low_output row allows, so the fault fails that row whatever the amplifier does. At ff and sf the gate needs only 1.524 and 1.517 V, and the device can still hold 1.217 and 1.221 V with the gate at the rail, so these two corners are not caught by the device alone. At 70 um (7 fingers) the gate needs 1.589 to 1.752 V and every corner is at least 25 mV low at 27 degC. This assumes that VOUT is 1.2 V at VIN 1.8 V with the fault in place, which these probes do not show.

A 300 um device itself needs at most 1.321 V at 27 degC and 1.346 V at -20 degC with the p-well at the source, so it meets the 1.40 V limit with 54 mV to spare in the coldest fs case, against 117 mV at 600 um. With the p-well at gnd it needs 1.403 V at fs and 27 degC and up to 1.434 V at -20 degC, past the limit, while 600 um stays at or below 1.368 V. Halving the device therefore spends about half of the margin, and that margin is also what covers the difference between model sets (buttile architecture, section Budgets, gives about 0.2 V between libs.tech/combined and libs.tech/ngspice for this device).

## Limits of the study

These are DC probes of one device with ideal sources. No amplifier, p-well mux, bleeder, layout parasitics or libs.tech/ngspice models are included, and 85 degC was not run.
