# Divider false points

The feedback divider (netlist/divider.spice) is a top resistor from sense to tap 31, a string of 31 equal segments down to tap 0, and a bottom resistor from tap 0 to gnd. A five-level tree of NMOS switches connects the tap chosen by trim4..trim0 to fb, and five inverters supplied from vin make the complements of the trim bits. The netlist is typed out by tools/divider_netlist.tcl, which holds every size at its top. The xhigh_po model turns its resistance negative at a large voltage across a body, so ngspice can settle on a false DC point. This study sweeps the divider the way a bench would and looks for such points.

## The divider

| item | value |
|---|---|
| top resistor | one res_xhigh_po_0p69, W 0.69 um, L 120.50 um |
| bottom resistor | one res_xhigh_po_0p69, W 0.69 um, L 117.55 um |
| segment | two res_xhigh_po_2p85 in parallel, W 2.85 um, L 8.88 um each |
| switches | 62 nfet_01v8_lvt, W 0.42 um, L 0.15 um, body at gnd |
| inverters | nfet_01v8_lvt W 0.42 um L 0.15 um, pfet_01v8_lvt W 0.42 um L 0.35 um |

The lengths of the top and bottom resistors were set by operating points at tt and 27 degC with sense at 1.2 V, so that code 16 gives the ratio of 850/422.0 from the trim range study. The run below gives fb 0.595771 V at code 16, which is the ratio within 0.001 %. The W 0.69 um bodies were chosen over W 0.35 um because their larger area gives about half the mismatch at the same resistance, and each one still fits under 200 um.

The segment of the trim range study is two half units of L 2.17 um in series. That form reached false points, one of them at a fresh operating point (see below), so the generator now writes two units of twice the segment's resistance in parallel. The parallel form has fewer false points, but it is not free of them either. This unit of L 8.88 um is not an existing leaf, and the layout needs a new one. `tclsh tools/divider_netlist.tcl -form series OUTPUT` still writes the series form for comparison.

## Testbench

Each corner runs one deck with the models loaded as signoff loads them, including the crossed resistor corners fs_res_low and sf_res_high. For VIN 1.55, 1.8 and 1.95 V and every code from 0 to 31, the deck runs six analyses:

| analysis | range |
|---|---|
| op_cold, op_hot, op_room | fresh operating points at -20, 85 and 27 degC, sense at 1.2 V |
| temp | DC sweep of temperature from -20 to 85 degC in 1 degC steps, sense at 1.2 V |
| sense | DC sweep of sense from 0 to 1.95 V in 5 mV steps, 27 degC |
| sense_fine | DC sweep of sense from 1.1 to 1.3 V in 0.5 mV steps, 27 degC |

After each analysis ngspice prints one row with the largest step of fb between neighbouring points, the largest second difference of fb (its bend against the trend), the lowest node of the string and tree, the highest node above sense, and, in the series form, the largest distance of a middle node from the mean of its two taps. A point is flagged when a node lies more than 1 mV below gnd or above sense, when a middle node is off by more than 0.1 mV, or when fb bends by more than 0.1 mV. A separate deck drives 1 A of AC current into fb at tt with sense at AC ground, and reads the resistance at 1 Hz and the frequency where the impedance has fallen by 3 dB.

## Running

```
tclsh studies/divider_points/divider_points.tcl [options]
tclsh studies/divider_points/test_divider_points.tcl
```

| option | meaning | default |
|---|---|---|
| -netlist FILE | divider netlist to sweep | netlist/divider.spice |
| -run FOLDER | folder for the decks and logs | build/studies/divider_points |
| -corners A,B | corners to run | all seven |
| -jobs N | ngspice runs at once, one thread each | 2 |

The script prints a line as each run starts and ends, then the flagged points, the worst of each corner and analysis, fb at codes 0, 15, 16, 17 and 31, and the impedance at fb. It exits with an error when any point is flagged, when an ngspice run fails or prints an error, or when a row is missing or garbled. All seven corners take about 72 minutes on two cores. The test checks the generated netlist of both forms (sizes, segments and the tap that every code connects to fb) and the judging of logs, with values just past and just inside each limit, worsts in both orders, and garbled, cut, missing and failed logs.

## Results

These figures come from `tclsh studies/divider_points/divider_points.tcl` on the parallel form. The run exits with an error, because the divider is not free of false points.

| corner | false points | largest excursion | fb bend only |
|---|---|---|---|
| tt | 5 (temp 1, sense 3, sense_fine 1) | 765.6 V above sense, 39.5 V below gnd | none |
| ss | 2 (sense 1, sense_fine 1) | 65.7 V above sense, 21.6 V below gnd | 1 |
| ff | none | | none |
| sf | none | | none |
| fs | 1 (sense_fine) | 73.6 V above sense, 13.4 V below gnd | 1 |
| fs_res_low | 2 (temp 1, sense 1) | 150.7 V above sense, 20.2 V below gnd | 2 |
| sf_res_high | 1 (sense) | 66.1 V above sense, 14.0 V below gnd | none |

Each false point is a single sweep point, and the points on both sides of it are correct. No fresh operating point was flagged in any corner. In the five corners whose temperature sweeps have no flag, fb moves by at most 0.0038 mV from one step to the next. In ff and sf, whose sense sweeps have no flag, fb bends by at most 0.028 mV.

The four rows flagged for a bend alone are all sense sweeps at VIN 1.55 V and codes 28 to 30. In the one that was rerun (fs_res_low, code 28), the bend starts at sense 1.895 V. There the tap sits above 1 V and the switches run out of gate drive, so fb falls behind its tap, by 14 mV at sense 1.95 V. This is not a false point, and it cannot occur in regulation, because sense then lies far above VIN.

The series form did worse in the same study at tt and ss (`tclsh tools/divider_netlist.tcl -form series build/divider_series.spice`, then the study with `-netlist build/divider_series.spice -corners tt,ss`). It gave 12 false points at tt and 3 at ss, and one of them was a fresh operating point (tt, VIN 1.95 V, code 2, -20 degC, a node 10.5 V below gnd). Sense sweeps at tt reached middle nodes near 6e15 V, and the ss log holds 21 ngspice errors of numbers out of range, which would void a signoff run. The series form has about half the capacitance at fb (95 fF at code 16 and VIN 1.8 V, pole 7.2 MHz), because its units have a quarter of the area.

### Cause and what was tried

The string with the top and bottom resistors alone, without the tree, ran the temperature and sense sweeps at tt with no gmin stepping and no false point. With the tree, ngspice fails to converge at some sweep points, falls back to gmin stepping, and settles there on a point where some string units carry tens to hundreds of volts and a negative resistance. Six of the false points were rerun on their own with these changes:

| change | false points among the six |
|---|---|
| none | 4 (the other two need the history of the full deck) |
| a pfet clamp on each tap, gate and n-well at vin | 1, in a case that was clean without clamps |
| `.option rshunt=1e12` in the bench | 0 |

The clamps are not in the netlist, because they move the false points rather than remove them, and their leakage lifts the taps by about 20 uV with sense at 0 V. The rshunt option is a bench setting, and signoff does not set it.

## Impedance at fb

Taken at tt and 27 degC, and printed by the same run.

| VIN | code | R | pole | C from the pole |
|---|---|---|---|---|
| 1.8 V | 16 | 231.3 kohm | 3.47 MHz | 198 fF |
| 1.8 V | 25 (largest R) | 232.1 kohm | 3.52 MHz | 195 fF |
| 1.55 V | 16 | 248.5 kohm | 3.54 MHz | 181 fF |
| 1.55 V | 31 (largest R) | 262.8 kohm | 3.84 MHz | 158 fF |

The string alone gives 212.5 kohm at code 16 (422 kohm below the tap and 428 kohm above), and the rest is the five switches in series, which conduct less at VIN 1.55 V and at the upper taps. The capacitance includes the string's own capacitance to the substrate, which is spread along the string, so the pole is only an equivalent.
