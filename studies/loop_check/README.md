# Loop gain check

The loop bench finds the regulator's loop gain with a Tian probe between VOUT and SENSE, from one voltage and one current injection. This study measures the same loop by a plain broken loop and compares the two, so that you can trust the probe's arithmetic on the real block.

## Method

The deck loop_break.sp keeps the loop closed at DC and breaks it for AC. An inductor of 1 GH joins VOUT to SENSE, so the operating point is that of the closed loop, and a capacitor of 1 F drives SENSE from a 1 V AC source. At 10 mHz, the lowest frequency of the sweep, the inductor is still 63 Mohm and the capacitor 16 ohm. The loop gain is -v(vout)/v(sense), swept from 10 mHz to 1 GHz at 200 points a decade. The crossover is the last fall through 0 dB, found with the meas command, and the phase margin is 180 deg plus the unwrapped phase there.

The two methods differ in one respect. The broken loop drives the divider from the source and not from VOUT, so it leaves out the divider's load on VOUT. The divider's 850 kohm is far above the output impedance of the pass device, so this changes little.

Note that loop.sp takes the least margin over all crossings, while loop_break.sp takes the margin at the last fall. They measure the same thing only when the gain crosses 0 dB once, and loop.sp states the number of crossings in its log.

The comparison is made at tt, VIN 1.8 V, 27 C and a load of 1 mA, with trim code 16 and the p-well at the source. The two phase margins must agree within 3 deg and the two crossovers within 10 %.

## Running

```
tclsh studies/loop_check/run_check.tcl [folder]
```

The script runs loop.sp and loop_break.sp on the stand-in loop_nominal of the loop bench tests and then on the block, in build/studies/loop_check or in the folder you give. The block's models and cells are loaded as signoff loads them, from section tt of sky130.lib.spice and the six netlists of the supply. For each circuit the script prints both margins and both crossovers. It exits non-zero if they disagree by more than the limits above or if a run prints no figure. A run takes about 15 s on one core.

The stand-in (tests/cases/loop/loop_nominal.spice) has a loop gain that can be worked out by hand. At 1 mA its two amplifier poles and the output pole of its pass stage give 60.020 deg at 8657.05 Hz by the formula in tests/loop_benches.tcl.

## Results

The figures below come from `tclsh studies/loop_check/run_check.tcl`, with the logs of each run read for the digits that the script rounds. The block figures are from the schematic netlists as they stood when the run was made, and from the loop bench that runs every analysis on the circuit loaded afresh. Before that change the probe gave 84.328 deg and 261.25 kHz at the same point. Because the regulator is still being designed, you should run the script again after every change to it.

| circuit | method | phase margin | crossover |
|---|---|---|---|
| stand-in loop_nominal | hand formula | 60.020 deg | 8657.05 Hz |
| stand-in loop_nominal | Tian probe (loop.sp) | 60.020 deg | 8657.01 Hz |
| stand-in loop_nominal | broken loop (loop_break.sp) | 60.019 deg | 8657.58 Hz |
| supply | Tian probe (loop.sp) | 84.329 deg | 261.24 kHz |
| supply | broken loop (loop_break.sp) | 84.328 deg | 261.27 kHz |

On the block the two methods agree to within 0.001 deg and 0.01 %, and the probe found a single crossing. The same point run through signoff gives the probe's figures again:

```
signoff sim signoff/supply.toml loop --schematic --corner tt --at vdd=1.8 --at iload=1e-3
```

This printed phase_margin_deg 84.329 and crossover_hz 2.6124e+05. The command needs the loop bench listed in signoff/supply.toml.
