# Pass device width

The regulator's pass device is a native sky130_fd_pr__nfet_03v3_nvt of L 0.5 um, built from fingers of W 10 um in a p-well of its own inside a deep n-well, and the design uses 60 fingers (600 um). This study compares 300, 400 and 600 um on the schematic of the whole supply, with everything but the finger count unchanged, and recommends a width. It weighs four figures: the gate voltage that the second stage must reach at VIN 1.55 V and 5 mA, the phase margin with the bleeder alone and at 50 uA, the gate capacitance of the pass device, and its area. The quarter-width fault played no part in the choice and was not run.

The limits that the comparison is held to are these.

| figure | limit | source |
|---|---|---|
| gate at VIN 1.55 V and 5 mA | at most 1.40 V, with the second stage's gain intact | buttile architecture, section Headroom at VIN 1.55 V and 5 mA |
| amplifier margin, VDS - VDSAT (amp_saturation_mv) | at least 20 mV | the own row amp_saturation |
| phase margin, 50 uA to 5 mA (phase_margin_deg) | at least 45 deg | the specification's phase_margin row |
| phase margin, bleeder alone (bleeder_phase_margin_deg) | at least 45 deg | the own row phase_margin_bleeder |
| crossover | below half the output pole at every load | Design review, Findings on the plan, finding 2 |

## Method

The driver makes one copy of the repository for each width from the committed HEAD and changes only the m of xpass in netlist/passdev.spice (m=30, 40 and 60). The bleeder units and the well mux stay as they are. Each point is one `signoff sim` call on the copy's own configuration, with `--schematic --samples 0`, one corner and one value of each parameter, so each call is one ngspice run.

| bench | corners | settings | figures read |
|---|---|---|---|
| dropout | tt, ss, ff, sf, fs, fs_res_low, sf_res_high | temp -20 and 27 degC, wellsel 1 | gate_155_v, amp_saturation_mv, trim_code, vout_155_v, vout_shift_pct |
| loop | the same seven | VIN 1.55 and 1.95 V, iload 50 uA, 27 degC | phase_margin_deg, crossover_hz, bleeder_phase_margin_deg, and the frequency and count of each loop's 0 dB crossings from its log |
| gate_cap | tt | VIN 1.8 V, 27 degC, the bleeder alone and 5 mA | cgg, cgso + cgdo, gm and current of the pass device |

The dropout bench runs the trim search first, so VOUT is trimmed near 1.2 V at VIN 1.8 V before the 1.55 V point is solved. The loop bench holds trim code 16, as it does in signoff. Every figure is read from the run's own log (run.log), at the digits that ngspice prints.

The gate_cap bench (gate_cap.sp, added beside the supply's benches by gate_cap.toml) runs the same trim search and checked solves as the regulator's benches, and reads the kit device @m.xdut.xpass.xpass.msky130_fd_pr__nfet_03v3_nvt at the operating point. Note that cgg in ngspice's BSIM4 holds the intrinsic gate capacitance only and leaves out the overlap capacitances cgso and cgdo, while all three scale with m. The total that the gate presents to fixed terminals is therefore cgg plus cgso and cgdo, which the AC check below confirms at 600 um. This capacitance sits on the gate node, inside the second stage's Miller loop. The output pole is taken as gm over 2 pi times 101.8 pF, and the Miller capacitor is 3.64 pF (Regulator guide, sections Loop and Error amplifier).

No layout of the pass device is drawn (the buttile:cell:passdev item of signoff/pending), so its area is an estimate. The kit's own device generator in Magic (sky130::sky130_fd_pr__nfet_03v3_nvt_draw, with its p-tap guard ring) draws the fingers into a scratch cell for every split into 1 to 8 rows that divides the finger count, and pass_area.tcl measures everything drawn, implants included. The scratch cells are not saved. To that outline 1.56 um is added on every side, made of 0.13 um from the p-tap to the n-well (diff/tap.11) and the n-well ring that overlaps the deep n-well's edge by 1.03 um inside and 0.4 um outside (nwell.5a). The split with the smallest box is reported. The keep-out around the deep n-well (4.5 um to other n-wells by nwell.7, 6.3 um to other deep n-wells by dnwell.3) is not counted, because neighbouring cells share it. The estimate is therefore the box of the isolated device alone, without its routing.

## Running

```
tclsh studies/passdev_width/run_width.tcl [scratch folder] [cores]
```

Run it from anywhere. The copies go to w300, w400 and w600 under the scratch folder (/tmp/passdev_width unless you give one), and every signoff sim and Magic process is pinned with `taskset -c` to the cores you give (0-2 unless you give others). The three widths run side by side, one point at a time each, so at most three ngspice runs share those cores. Two points of one width never run together, because signoff sim empties the bench's spec folder in its copy on every call. The spec folder of every point is kept under results/POINT in its copy, with signoff's output in signoff.log.

The copies are made from the committed HEAD, so you must commit a change to the netlists or benches before the study sees it. Only gate_cap.sp and gate_cap.toml are copied from the study folder as they stand.

The driver prints one line for each point as it finishes and the tables below at the end. It exits non-zero if signoff sim fails to run a point, if a row was not measured, if a point wrote other than one run folder, if any figure above is missing from a log or is not a number, if a run's cells.spice does not hold the width's xpass line, or if Magic fails. A row that is missed still gives its figure, and that figure is reported like any other. The 87 points and the outlines took 6 min 40 s on three cores.

## Results

The tables below are copied from the output of run_width.tcl, run on 2026-12-24 on commit 9013fd0. All 87 points ran, none took its operating point from the transient fallback, and every loop gain crossed 0 dB exactly once.

### Gate at VIN 1.55 V and 5 mA

The gate voltage (gate_155_v) and the amplifier's least margin (amp_saturation_mv) at each point. A gate above 1.40 V would carry a *, and none does.

| point | gate 300 um | gate 400 um | gate 600 um | margin 300 um | margin 400 um | margin 600 um |
|---|---|---|---|---|---|---|
| tt, 27 degC | 1.256 V | 1.223 V | 1.184 V | 202.3 mV | 235.2 mV | 274.2 mV |
| ss, 27 degC | 1.300 V | 1.266 V | 1.226 V | 160.1 mV | 194.7 mV | 234.9 mV |
| ff, 27 degC | 1.212 V | 1.181 V | 1.143 V | 243.7 mV | 275.2 mV | 280.5 mV |
| sf, 27 degC | 1.195 V | 1.163 V | 1.124 V | 272.5 mV | 293.4 mV | 293.6 mV |
| fs, 27 degC | 1.318 V | 1.284 V | 1.245 V | 129.6 mV | 163.2 mV | 203.0 mV |
| fs_res_low, 27 degC | 1.316 V | 1.283 V | 1.243 V | 123.4 mV | 156.9 mV | 196.9 mV |
| sf_res_high, 27 degC | 1.195 V | 1.163 V | 1.124 V | 277.0 mV | 309.2 mV | 318.6 mV |
| tt, -20 degC | 1.282 V | 1.253 V | 1.219 V | 184.8 mV | 213.5 mV | 247.7 mV |
| ss, -20 degC | 1.323 V | 1.293 V | 1.257 V | 146.3 mV | 176.7 mV | 212.1 mV |
| ff, -20 degC | 1.242 V | 1.215 V | 1.181 V | 221.8 mV | 249.4 mV | 283.1 mV |
| sf, -20 degC | 1.223 V | 1.195 V | 1.161 V | 153.5 mV | 153.7 mV | 153.9 mV |
| fs, -20 degC | 1.341 V | 1.312 V | 1.278 V | 114.8 mV | 144.1 mV | 179.0 mV |
| fs_res_low, -20 degC | 1.344 V | 1.315 V | 1.280 V | 104.5 mV | 134.6 mV | 169.5 mV |
| sf_res_high, -20 degC | 1.217 V | 1.189 V | 1.155 V | 175.6 mV | 175.8 mV | 176.0 mV |

The worst of the seven corners, with the corner (and for the margin the device) where it occurs:

| figure | 300 um | 400 um | 600 um |
|---|---|---|---|
| highest gate, 27 degC | 1.318 V (fs) | 1.284 V (fs) | 1.245 V (fs) |
| room to 1.40 V, 27 degC | 82 mV | 116 mV | 155 mV |
| least amplifier margin, 27 degC | 123.4 mV (fs_res_low, xdrive1) | 156.9 mV (fs_res_low, xdrive1) | 196.9 mV (fs_res_low, xdrive1) |
| highest gate, -20 degC | 1.344 V (fs_res_low) | 1.315 V (fs_res_low) | 1.280 V (fs_res_low) |
| room to 1.40 V, -20 degC | 56 mV | 85 mV | 120 mV |
| least amplifier margin, -20 degC | 104.5 mV (fs_res_low, xdrive1) | 134.6 mV (fs_res_low, xdrive1) | 153.9 mV (sf, xpair_ref1) |
| trim code | 6 to 28 | 6 to 28 | 6 to 28 |
| VOUT at VIN 1.55 V | 1.1952 to 1.2036 V | 1.1952 to 1.2037 V | 1.1953 to 1.2037 V |
| VOUT shift from 1.8 to 1.55 V | 0.0521 to 0.0649 % | 0.0499 to 0.0638 % | 0.0470 to 0.0562 % |

### Loop

Phase margin at 27 degC (* under 45 deg):

| point | 50 uA 300 um | 50 uA 400 um | 50 uA 600 um | bleeder 300 um | bleeder 400 um | bleeder 600 um |
|---|---|---|---|---|---|---|
| tt, 1.55 V | 79.69 deg | 79.66 deg | 79.54 deg | 66.54 deg | 66.53 deg | 66.41 deg |
| tt, 1.95 V | 79.07 deg | 79.05 deg | 78.93 deg | 64.97 deg | 64.93 deg | 64.84 deg |
| ss, 1.55 V | 80.25 deg | 80.24 deg | 80.13 deg | 67.37 deg | 67.37 deg | 67.27 deg |
| ss, 1.95 V | 79.61 deg | 79.59 deg | 79.49 deg | 65.68 deg | 65.66 deg | 65.54 deg |
| ff, 1.55 V | 79.13 deg | 79.09 deg | 78.94 deg | 65.76 deg | 65.73 deg | 65.58 deg |
| ff, 1.95 V | 78.52 deg | 78.48 deg | 78.34 deg | 64.27 deg | 64.22 deg | 64.05 deg |
| sf, 1.55 V | 80.03 deg | 80.00 deg | 79.89 deg | 65.74 deg | 65.72 deg | 65.59 deg |
| sf, 1.95 V | 79.57 deg | 79.54 deg | 79.42 deg | 64.40 deg | 64.36 deg | 64.21 deg |
| fs, 1.55 V | 79.16 deg | 79.13 deg | 78.99 deg | 67.23 deg | 67.21 deg | 67.08 deg |
| fs, 1.95 V | 78.33 deg | 78.28 deg | 78.16 deg | 65.33 deg | 65.29 deg | 65.14 deg |
| fs_res_low, 1.55 V | 77.69 deg | 77.64 deg | 77.46 deg | 66.72 deg | 66.68 deg | 66.53 deg |
| fs_res_low, 1.95 V | 76.58 deg | 76.54 deg | 76.37 deg | 64.51 deg | 64.46 deg | 64.21 deg |
| sf_res_high, 1.55 V | 81.12 deg | 81.09 deg | 81.00 deg | 65.99 deg | 65.98 deg | 65.88 deg |
| sf_res_high, 1.95 V | 80.74 deg | 80.71 deg | 80.61 deg | 64.78 deg | 64.74 deg | 64.62 deg |

Crossover at 50 uA and with the bleeder alone. With one crossing, the frequency of the bleeder loop's least margin is its crossover.

| point | 50 uA 300 um | 50 uA 400 um | 50 uA 600 um | bleeder 300 um | bleeder 400 um | bleeder 600 um |
|---|---|---|---|---|---|---|
| tt, 1.55 V | 251.8 kHz | 252.3 kHz | 252.9 kHz | 239.5 kHz | 240.0 kHz | 240.7 kHz |
| tt, 1.95 V | 268.0 kHz | 268.3 kHz | 268.6 kHz | 251.7 kHz | 252.1 kHz | 252.8 kHz |
| ss, 1.55 V | 266.1 kHz | 266.8 kHz | 267.5 kHz | 253.7 kHz | 254.4 kHz | 255.2 kHz |
| ss, 1.95 V | 285.1 kHz | 285.5 kHz | 285.9 kHz | 268.1 kHz | 268.5 kHz | 269.2 kHz |
| ff, 1.55 V | 236.6 kHz | 237.0 kHz | 237.5 kHz | 224.6 kHz | 225.1 kHz | 225.6 kHz |
| ff, 1.95 V | 250.7 kHz | 250.9 kHz | 251.2 kHz | 235.3 kHz | 235.6 kHz | 236.1 kHz |
| sf, 1.55 V | 249.5 kHz | 250.0 kHz | 250.5 kHz | 235.2 kHz | 235.7 kHz | 236.3 kHz |
| sf, 1.95 V | 262.8 kHz | 263.0 kHz | 263.3 kHz | 244.9 kHz | 245.2 kHz | 245.8 kHz |
| fs, 1.55 V | 249.8 kHz | 250.4 kHz | 251.2 kHz | 240.0 kHz | 240.6 kHz | 241.4 kHz |
| fs, 1.95 V | 270.2 kHz | 270.5 kHz | 270.9 kHz | 255.9 kHz | 256.4 kHz | 256.9 kHz |
| fs_res_low, 1.55 V | 327.4 kHz | 328.3 kHz | 329.5 kHz | 316.0 kHz | 316.9 kHz | 318.2 kHz |
| fs_res_low, 1.95 V | 357.7 kHz | 358.2 kHz | 358.8 kHz | 340.0 kHz | 340.6 kHz | 341.4 kHz |
| sf_res_high, 1.55 V | 194.1 kHz | 194.4 kHz | 194.7 kHz | 182.3 kHz | 182.6 kHz | 183.0 kHz |
| sf_res_high, 1.95 V | 203.8 kHz | 203.9 kHz | 204.1 kHz | 189.3 kHz | 189.6 kHz | 190.0 kHz |

The least of the 14 points of each width:

| figure | 300 um | 400 um | 600 um |
|---|---|---|---|
| phase margin at 50 uA | 76.58 deg (fs_res_low, 1.95 V) | 76.54 deg (fs_res_low, 1.95 V) | 76.37 deg (fs_res_low, 1.95 V) |
| phase margin, bleeder alone | 64.27 deg (ff, 1.95 V) | 64.22 deg (ff, 1.95 V) | 64.05 deg (ff, 1.95 V) |
| crossover at 50 uA | 194.1 to 357.7 kHz | 194.4 to 358.2 kHz | 194.7 to 358.8 kHz |
| crossover, bleeder alone | 182.3 to 340.0 kHz | 182.6 to 340.6 kHz | 183.0 to 341.4 kHz |

### Gate capacitance

The pass device at tt, 27 degC and VIN 1.8 V, from the gate_cap bench. The current includes the bleeder's.

| figure | 300 um | 400 um | 600 um |
|---|---|---|---|
| pass current, bleeder alone | 16.68 uA | 16.68 uA | 16.73 uA |
| gate, bleeder alone | 0.8820 V | 0.8702 V | 0.8538 V |
| cgg, bleeder alone | 0.1271 pF | 0.1640 pF | 0.2351 pF |
| cgg with cgso and cgdo, bleeder alone | 0.2896 pF | 0.3807 pF | 0.5597 pF |
| share of the 3.64 pF Miller capacitor, bleeder alone | 8.0 % | 10.5 % | 15.4 % |
| gm, bleeder alone | 0.4043 mS | 0.4074 mS | 0.4122 mS |
| output pole, gm over 2 pi 101.8 pF, bleeder alone | 0.632 MHz | 0.637 MHz | 0.645 MHz |
| pass current, 5 mA | 5016.56 uA | 5016.55 uA | 5018.14 uA |
| gate, 5 mA | 1.2269 V | 1.1937 V | 1.1530 V |
| cgg, 5 mA | 0.2236 pF | 0.2905 pF | 0.4196 pF |
| cgg with cgso and cgdo, 5 mA | 0.3906 pF | 0.5126 pF | 0.7516 pF |
| share of the 3.64 pF Miller capacitor, 5 mA | 10.7 % | 14.1 % | 20.6 % |
| gm, 5 mA | 40.9946 mS | 46.6734 mS | 54.2175 mS |
| output pole, gm over 2 pi 101.8 pF, 5 mA | 64.091 MHz | 72.970 MHz | 84.764 MHz |

### AC check of the gate capacitance

The operating-point figures at 600 um were checked against a second simulation, an AC probe of the pass device alone (gate_ac.sp). The deck holds the kit device (w=10 l=0.5 m=60) at tt and 27 degC with its drain at 1.8 V and its source and p-well at 1.2 V, and it reads the models through the kit's combined library at tt, which includes the same files as signoff's runs. A DC sweep of the gate finds the level for 5 mA and for the 16.73 uA of the bleeder alone, and a 1 V AC source on the gate then gives the capacitance as the imaginary part of the gate current over 2 pi f at 1 MHz. The real part is below 1e-6 of the imaginary part at both points.

| figure | 5 mA | bleeder alone |
|---|---|---|
| gate | 1.1523 V | 0.8532 V |
| pass current | 4999.76 uA | 16.73 uA |
| cgg at the operating point | 0.4195 pF | 0.2351 pF |
| cgg with cgso and cgdo | 0.7515 pF | 0.5597 pF |
| AC capacitance at 1 MHz | 0.7492 pF | 0.5597 pF |
| real part of the gate admittance | 1.11 pS | 0.59 pS |
| imaginary part of the gate admittance | 4.7076 uS | 3.5167 uS |
| real over imaginary part | 2.4e-07 | 1.7e-07 |
| AC over cgg | 1.786 | 2.381 |
| AC over cgg with cgso and cgdo | 0.9970 | 1.0000 |
| gate_cap bench, cgg with cgso and cgdo | 0.7516 pF | 0.5597 pF |
| AC over the gate_cap bench | 0.9968 | 0.9999 |

The AC figure matches cgg plus cgso and cgdo, 0.3 % below it at 5 mA and equal to it with the bleeder alone, and it is 1.79 and 2.38 times cgg alone. The gate_cap bench runs the device at nearly the same point (gate 1.1530 V at 5018 uA and VOUT 1.2003 V), and its total of 0.7516 pF lies 0.3 % above the AC figure. The totals in the Gate capacitance table are therefore the capacitance that the second stage drives, and cgg alone would understate it by nearly a factor of 2 at 5 mA.

You can repeat the check with this command.

```
tclsh studies/passdev_width/gate_ac.tcl [scratch folder] [core] [gate_cap log]
```

It writes the start-up file that signoff uses (ngbehavior=hsa and ng_nomodcheck) into the scratch folder (/tmp/passdev_width/gate_ac unless you give one), runs one ngspice pinned to the core you give (0 unless you give another) and prints the table above in about 5 s. The gate_cap log is the run.log of the 600 um copy, by default where run_width.tcl leaves it (/tmp/passdev_width/w600/results/gate_cap_tt/gate_cap/tt/run.log). Without it, only the lone device is compared.

### Area

The estimate described under Method. The isolated box is the outer edge of the n-well ring.

| figure | 300 um | 400 um | 600 um |
|---|---|---|---|
| rows x fingers | 1 x 30 | 2 x 20 | 2 x 30 |
| generator outline | 25.69 x 12.58 um | 17.79 x 23.67 um | 25.69 x 23.67 um |
| isolated box | 28.81 x 15.70 um | 20.91 x 26.79 um | 28.81 x 26.79 um |
| area | 452 um2 | 560 um2 | 772 um2 |
| area against 600 um | 0.59 | 0.73 | 1.00 |

A hand calculation at 600 um comes to 27.85 x 25.46 um (709 um2), 8 % below the estimate. Each row of 30 fingers has 23.65 um of diffusion, at a pitch of 0.78 um (L plus a 0.17 um contact 0.055 um from each gate, licon.1 and licon.11) and with 0.265 um beyond the end gates (licon.5a). The two rows take 21.85 um across, with a poly contact 0.19 um off the diffusion at both ends of every finger (licon.14 and licon.8) and 0.21 um of poly space between the rows (poly.2). The ring adds on every side the space to the p-tap (0.37 um from the diffusion by diff/tap.15b, 0.075 um from the poly by poly.4), the 0.17 um tap and the 1.56 um above. The generator comes out larger because its spacings are slightly above these minimums (0.06 um from contact to gate and 0.38 um from diffusion to tap) and because its outline includes the implants.

## Reading the results

Every width meets the 1.40 V limit at all 14 dropout points. The worst point is fs_res_low at -20 degC for every width, where the gate needs 1.280 V at 600 um, 1.315 V at 400 um and 1.344 V at 300 um. That leaves 120, 85 and 56 mV to the limit. The 600 um figures agree with the plan's headroom table for that width, now that the trim search holds VOUT at 1.1953 to 1.2037 V. The amplifier's least margin falls with the width in the same way, from 153.9 mV to 134.6 and 104.5 mV, and stays far above the 20 mV of the own row. At sf and sf_res_high and -20 degC the least margin barely moves with width (153.5 to 176.0 mV), because the limiting device there is xpair_ref1 of the first stage (named in the runs' logs), not a drive unit.

The loop does not tell the widths apart. Going from 600 to 300 um raises the phase margin by 0.10 to 0.30 deg and lowers the crossover by 0.3 to 2.2 kHz over the 14 points. With the bleeder alone the pass device runs in weak inversion, where gm is set by the current and not by the width (0.4043 to 0.4122 mS), so the output pole stays at 0.632 to 0.645 MHz. At tt the bleeder-alone crossover (239.5 to 252.8 kHz) is below half of that pole for every width. The output pole at the other corners was not worked out, as in the Regulator guide, section Loop. The least margins (64.05 deg with the bleeder alone and 76.37 deg at 50 uA, both at 600 um) are far from 45 deg.

The gate capacitance falls a little less than in proportion to the width, because the narrower device runs at a higher overdrive. At 5 mA the total is 0.3906 pF at 300 um against 0.7516 pF at 600 um, 10.7 % and 20.6 % of the Miller capacitor. At the points run, that difference moves the margin by no more than 0.30 deg.

The estimated area is 452, 560 and 772 um2, so 400 um saves about a quarter of the device and 300 um about two fifths. The strip beside the output array that holds the amplifier, the divider and the pass device is budgeted at 6,000 um2 (Design review, Findings on the plan, finding 8), and the block's area row is a stretch row.

## Recommendation

Keep the pass device at 600 um. The comparison favours it for these reasons.

- The gate headroom is the only figure of the four that sits near a limit, and it is where the widths differ. 600 um keeps 120 mV to the 1.40 V limit at the worst point, against 85 mV at 400 um and 56 mV at 300 um.
- That headroom must also absorb what this study does not cover: the libs.tech/ngspice models, on which the native needs a markedly higher gate (Design review, Findings on the plan, finding 4) and which have not been run on the block, mismatch at fs_res_low and -20 degC (the amp_saturation_mismatch row), the p-well tied to gnd, and the resistance of the layout's wiring.
- A narrower device buys nothing in the loop. The phase margins and crossovers of the three widths lie within 0.30 deg and 2.2 kHz of each other, because gm at low current does not depend on the width.
- The savings in gate capacitance and area are real, about half and two fifths at 300 um, but no binding row needs them. The area row is a stretch row and no layout exists yet.

If the layout shows that the strip beside the output array is short of room, 400 um is the width to take next. It meets every figure here, with 85 mV of headroom at the worst point, and its estimated box is 0.73 of the 600 um box. The study should then be run again on libs.tech/ngspice and with the p-well at gnd before the change is made.

## What was run and what was not

Run, on the schematic and libs.tech/combined, for each of 300, 400 and 600 um: the dropout bench at the seven corners at -20 and 27 degC with the p-well at the source, the loop bench at the seven corners at VIN 1.55 and 1.95 V and 50 uA at 27 degC, the gate_cap bench at tt, and the kit generator's outline for every row split of 1 to 8 rows. At 600 um only, the lone device was also probed at its gate by AC at 5 mA and with the bleeder alone.

Not run:

- the loop at 200 uA, 1 mA and 5 mA, and at -20 degC
- the dropout bench at 85 degC, with the p-well at gnd (wellsel 0), and on mismatch samples
- the gate capacitance at corners other than tt
- the load, psrr, trim, iq, slew, vref and start-up benches, and `signoff run`
- the libs.tech/ngspice models
- any layout or extraction, and the quarter-width fault
