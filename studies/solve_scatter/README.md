# Solve scatter of the difference figures

Three figures of the supply are the difference of two solved points: the load regulation (VOUT at no load and at 5 mA, VIN 1.8 V), the VIN-low output shift (VOUT at VIN 1.8 and 1.55 V, 5 mA) and the reference's DC line sensitivity (vref at VIN 1.55 and 1.95 V). Each is a fraction of a millivolt, so a change in the solved point that depends only on how ngspice reached it can be a large part of the figure. This study measures that scatter, compares ngspice option settings against it, and gives the setting that holds it under a tenth of each figure.

## Method

The scatter of a figure is the spread (largest minus smallest) of the figure over 13 computations of the same point that differ only in the solve path. Each computation runs on the bench's own deck as `signoff sim` writes it, so the models, the [spice] options line and the trim search are those of sign-off. `run_scatter.tcl` makes the deck with `signoff sim signoff/supply.toml`, with the [spice] options set through the variable `spice_options` (`-D spice_options=SETTING`), and then replaces the bench's measuring control block with a block of paths.

For the load and dropout benches each path has four steps: a solve before the first point, the first point, a solve before the second point, and the second point. A step is solved from the state the last solve left (warm), or on the circuit loaded afresh by `reset` (fresh), with the benches' rail check and fallbacks.

| path | before the first point | first point | before the second point | second point |
|---|---|---|---|---|
| 0 | none, the trim search's last solve | warm | none | warm |
| 1 | none | fresh | none | fresh |
| 2 | none | fresh | none | warm |
| 3 to 12 | entry k of the list below | warm | entry k+5 (modulo 10) | warm |

Path 0 is the bench's own sequence. The list of earlier solves holds the trimmed code minus 2, minus 1, plus 1 and plus 2, VIN 1.55 and 1.95 V, and two other loads. For load regulation these are (VIN, load) = (1.8 V, 0) at the four codes, (1.55 V, 0), (1.95 V, 0), (1.8 V, 1 mA), (1.8 V, 2.5 mA), (1.55 V, 5 mA) and (1.95 V, 5 mA). For the output shift they are (1.8 V, 5 mA) at the four codes, (1.8 V, 0), (1.8 V, 1 mA), (1.95 V, 5 mA), (1.7 V, 5 mA), (1.55 V, 0) and (1.95 V, 0).

The reference's paths are the bench's sequence (operating point, temperature sweep, VIN sweep from 1.55 to 1.95 V in 50 mV steps), the VIN sweep alone, sweeps in steps of 0.1 V, 10 mV and 0.4 V, a sweep downwards, a sweep from 1.2 V, operating points at both ends (after one at 1.8 V, each after a reset, and from 1.95 V down), a sweep after a downward temperature sweep, a sweep after an operating point alone, and a sweep run twice.

Every case runs at 27 degC with the deck's VIN at 1.8 V (the supply benches with the p-well tied to the source), at tt and at the corner where the figure is smallest. Of the seven corners of the sign-off, the load regulation at 1.8 V is smallest at fs_res_low (0.192 mV), the output shift at fs_res_low (0.0470 %) and the line sensitivity at fs (0.561 mV/V).

## Results

The table was made by `tclsh studies/solve_scatter/run_scatter.tcl`, which writes it to `scatter_table.md` in its work folder, before `signoff/supply.toml` took the recommended setting and while the script still held its runs to two named cores. The bench's figure is the one that `signoff sim` printed for the same deck.

| figure | corner | options | bench's figure | min | max | spread | spread / figure |
|---|---|---|---|---|---|---|---|
| load.regulation_mv | tt | reltol=1e-3 | 0.21847 | 0.14034 | 0.21863 | 0.078 | 0.36 |
| load.regulation_mv | tt | reltol=1e-4 | 0.21847 | 0.140467 | 0.218468 | 0.078 | 0.36 |
| load.regulation_mv | tt | reltol=1e-5 | 0.21849 | 0.140465 | 0.218495 | 0.078 | 0.36 |
| load.regulation_mv | tt | gmin=1e-15 | 0.21872 | 0.218698 | 0.218776 | 7.8e-05 | 0.00036 |
| load.regulation_mv | fs_res_low | reltol=1e-3 | 0.19243 | 0.131534 | 0.192432 | 0.061 | 0.32 |
| load.regulation_mv | fs_res_low | reltol=1e-4 | 0.19243 | 0.131534 | 0.192432 | 0.061 | 0.32 |
| load.regulation_mv | fs_res_low | reltol=1e-5 | 0.19248 | 0.13158 | 0.192478 | 0.061 | 0.32 |
| load.regulation_mv | fs_res_low | gmin=1e-15 | 0.19234 | 0.192279 | 0.19234 | 6.1e-05 | 0.00032 |
| dropout.vout_shift_pct | tt | reltol=1e-3 | 0.047979 | 0.0414598 | 0.0479791 | 0.0065 | 0.14 |
| dropout.vout_shift_pct | tt | reltol=1e-4 | 0.047979 | 0.0414888 | 0.0479791 | 0.0065 | 0.14 |
| dropout.vout_shift_pct | tt | reltol=1e-5 | 0.047945 | 0.0414549 | 0.0479452 | 0.0065 | 0.14 |
| dropout.vout_shift_pct | tt | gmin=1e-15 | 0.04781 | 0.0478031 | 0.0478096 | 6.5e-06 | 0.00014 |
| dropout.vout_shift_pct | fs_res_low | reltol=1e-3 | 0.047007 | 0.0419233 | 0.0470481 | 0.0051 | 0.11 |
| dropout.vout_shift_pct | fs_res_low | reltol=1e-4 | 0.047 | 0.0419163 | 0.0470415 | 0.0051 | 0.11 |
| dropout.vout_shift_pct | fs_res_low | reltol=1e-5 | 0.047 | 0.0419163 | 0.0470415 | 0.0051 | 0.11 |
| dropout.vout_shift_pct | fs_res_low | gmin=1e-15 | 0.047018 | 0.0470131 | 0.0470182 | 5.1e-06 | 0.00011 |
| vref.line_dc_mv_per_v | tt | reltol=1e-3 | 0.61033 | 0.610325 | 0.610325 | 0 | 0 |
| vref.line_dc_mv_per_v | tt | reltol=1e-4 | 0.61033 | 0.610325 | 0.610325 | 0 | 0 |
| vref.line_dc_mv_per_v | tt | reltol=1e-5 | 0.61033 | 0.610325 | 0.610325 | 0 | 0 |
| vref.line_dc_mv_per_v | tt | gmin=1e-15 | 0.60767 | 0.607673 | 0.607674 | 1e-06 | 1.6e-06 |
| vref.line_dc_mv_per_v | fs | reltol=1e-3 | 0.56071 | 0.560708 | 0.560709 | 1e-06 | 1.8e-06 |
| vref.line_dc_mv_per_v | fs | reltol=1e-4 | 0.56071 | 0.560708 | 0.560709 | 1e-06 | 1.8e-06 |
| vref.line_dc_mv_per_v | fs | reltol=1e-5 | 0.56071 | 0.560709 | 0.560709 | 0 | 0 |
| vref.line_dc_mv_per_v | fs | gmin=1e-15 | 0.55809 | 0.558085 | 0.558085 | 0 | 0 |

The setting that `signoff/supply.toml` takes, `gmin=1e-13`, was run later, on 2026-12-25, with `run_scatter.tcl --options gmin=1e-13` on the benches as they now stand, where each point is solved from the state the last solve left. Its table, from `scatter_table.md` of that run:

| figure | corner | options | bench's figure | paths | min | max | spread | spread / figure |
|---|---|---|---|---|---|---|---|---|
| load.regulation_mv | tt | gmin=1e-13 | 0.21838 | 13 | 0.210655 | 0.218376 | 0.0077 | 0.035 |
| load.regulation_mv | fs_res_low | gmin=1e-13 | 0.19235 | 13 | 0.186257 | 0.192346 | 0.0061 | 0.032 |
| dropout.vout_shift_pct | tt | gmin=1e-13 | 0.047851 | 13 | 0.0472101 | 0.0478552 | 0.00065 | 0.013 |
| dropout.vout_shift_pct | fs_res_low | gmin=1e-13 | 0.047017 | 13 | 0.0465087 | 0.0470212 | 0.00051 | 0.011 |
| vref.line_dc_mv_per_v | tt | gmin=1e-13 | 0.60794 | 13 | 0.607936 | 0.607936 | 0 | 0 |
| vref.line_dc_mv_per_v | fs | gmin=1e-13 | 0.55834 | 13 | 0.558345 | 0.558345 | 0 | 0 |

The reference's line sensitivity does not scatter at any setting. The two regulator figures take exactly three values at each default-gmin setting. Every path in which both points are solved warm gives the bench's figure to all six printed digits, whatever solve came before. Path 1, with both points fresh, differs from it by at most 0.8 uV of VOUT. Path 2, with the first point fresh and the second warm, loses about 78 uV at tt (61 uV at fs_res_low), and that path alone sets the spread. In the benches this mixture arises whenever the rail check sends one of the two solves back to `reset` and not the other. A tighter reltol leaves the spread unchanged, and the cause is given below. With `gmin=1e-15` every spread falls to less than 0.1 % of its figure. With `gmin=1e-13` path 2 still sets the spread, at a tenth of its default size: 3.5 and 3.2 % of the load regulation and 1.3 and 1.1 % of the output shift, each under a tenth of its figure.

The setting moves the regulator figures by far less than their old spread: load regulation by +0.25 uV at tt and -0.09 uV at fs_res_low, and the output shift by at most 0.0002 % (about 2 uV of VOUT). It lowers the line sensitivity by 0.4 % at tt and 0.5 % at fs.

## Cost

`run_cost.tcl` times `signoff sim` with `-j 1` on one core for each setting: the load, dropout, vref and trim benches at every point of their rows at tt, and one point each of trim, loop and settle, the benches that dominate the sign-off. The time is the processor time (user and system) of signoff and its ngspice runs, from one run of each, while other work ran on the other cores. The ratio to the default setting is in parentheses.

| bench, points at tt | reltol=1e-3 (default) | reltol=1e-4 | reltol=1e-5 | gmin=1e-15 |
|---|---|---|---|---|
| load, every row point | 14.8 s (1.00) | 12.4 s (0.84) | 13.5 s (0.92) | 18.1 s (1.23) |
| dropout, every row point | 23.6 s (1.00) | 23.6 s (1.00) | 25.2 s (1.07) | 26.9 s (1.14) |
| vref, every row point | 3.7 s (1.00) | 4.3 s (1.16) | 5.6 s (1.51) | 4.2 s (1.13) |
| trim, every row point | 15.1 s (1.00) | 15.0 s (1.00) | 15.7 s (1.04) | 18.9 s (1.26) |
| trim, VIN 1.55 V, no load | 4.7 s (1.00) | 4.2 s (0.89) | 4.2 s (0.90) | 5.8 s (1.23) |
| loop, VIN 1.55 V, 1 mA | 4.7 s (1.00) | 4.3 s (0.91) | 4.6 s (0.97) | 5.0 s (1.06) |
| settle, VIN 1.55 V, 27 degC, no load, 1 us ramp | 6.8 s (1.00) | 8.3 s (1.22) | 11.8 s (1.73) | 7.6 s (1.12) |

Each ratio comes from a single run, and the spread between repeated runs was not measured. The load bench at reltol 1e-4 reading 0.84 shows that single runs differ by more than the options alone explain. With `gmin=1e-15` every bench took 6 to 26 % longer. The sign-off time is dominated by the trim, loop and settle benches, which took 1.23, 1.06 and 1.12 times as long, so the whole `signoff run signoff/supply.toml` should take about 1.1 to 1.25 times as long with the setting. This is an estimate from these runs, not a timed sign-off. A reltol of 1e-5 would cost up to 1.73 times as much on the settle bench's transient and would not reduce the scatter.

The setting taken, `gmin=1e-13`, was timed later against the default on the benches as they now stand, with `taskset -c 7 tclsh studies/solve_scatter/run_cost.tcl --options 'reltol=1e-3 gmin=1e-13'`, while two sign-offs of the supply ran on four other cores:

| bench, points at tt | reltol=1e-3 (default) | gmin=1e-13 |
|---|---|---|
| load, every row point | 14.2 s (1.00) | 13.9 s (0.98) |
| dropout, every row point | 24.7 s (1.00) | 22.7 s (0.92) |
| vref, every row point | 3.9 s (1.00) | 4.6 s (1.17) |
| trim, every row point | 15.2 s (1.00) | 14.5 s (0.95) |
| trim, VIN 1.55 V, no load | 3.6 s (1.00) | 4.3 s (1.19) |
| loop, VIN 1.55 V, 1 mA | 4.8 s (1.00) | 5.0 s (1.03) |
| settle, VIN 1.55 V, 27 degC, no load, 1 us ramp | 7.0 s (1.00) | 8.4 s (1.21) |

The ratios run from 0.92 to 1.21 in single runs, so the cost of the setting is not told apart from the spread of one run to the next; the benches that run every point of their rows, which weigh most in the sign-off, took 0.92 to 1.17 times as long.

## Cause

The scatter comes from ngspice's gmin, the 1e-12 S conductance that it adds across device junctions, and not from the convergence tolerances. The following was measured on the load deck at tt, no load, VIN 1.8 V, code 16, by one fresh solve followed by warm solves, outside `signoff` on the deck header that `signoff sim` wrote.

| options added to the deck | VOUT, fresh (V) | VOUT, warm (V) | warm minus fresh |
|---|---|---|---|
| none (reltol 1e-3, gmin 1e-12) | 1.2005304942 | 1.2006086223 | 78.1 uV |
| reltol=1e-5 | 1.2005306191 | 1.2006086485 | 78.0 uV |
| reltol=1e-6 vntol=1e-9 abstol=1e-15 | 1.2005306205 | 1.2006086485 | 78.0 uV |
| klu | 1.2005304942 | 1.2006086222 | 78.1 uV |
| pivrel=0.5 | 1.2005306206 | 1.2006086223 | 78.0 uV |
| gshunt=1e-12 | 1.2005304942 | 1.2006086223 | 78.1 uV |
| gmin=1e-13 | 1.2004965037 | 1.2005042245 | 7.7 uV |
| gmin=1e-15 | 1.2004927450 | 1.2004927682 | 0.023 uV |

What these runs show:

- The gap does not depend on reltol, vntol, abstol, the linear solver (Sparse 1.3 or KLU) or its pivot threshold. It scales with gmin, and both solutions approach the same VOUT, 1.200493 V, as gmin falls. At the default gmin the fresh solution sits 38 uV and the warm one 116 uV above that value.
- Both solutions pass ngspice's convergence tests. Each ends with "Source stepping completed" and no gmin stepping. The fresh solve took 710 Newton iterations and each warm solve 384 (`rusage totiter`).
- The kit's res_xhigh_po body is a behavioural resistor whose value depends on its own voltage and on the voltage to the substrate. ngspice turns it into a B source (`listing expand` shows `b.xdut.xdiv.xtop1.x0.brbody ... i= v(t1,t2) / (...)`). The resistor's equations hold in both states. Its body current equals its head resistors' current to the same 1.29 nA in both states, and that offset is the head resistors' temperature coefficient, which the check left out. The top resistor's current is 1.41247 uA fresh and 1.41265 uA warm, and 0.18 nA through its 380 kohm is the 70 uV more that the warm state drops across it.
- That 0.18 nA does not reach the bottom resistor, whose current is the same in both states (1.41221 uA). It leaves the string at the taps. In the trim multiplexer the channel currents of the on switches and of the trim inverters' pfets are about 60 % higher in the warm state, at node voltages that agree within 0.1 uV. For example, xsw1_0 carries 14.8 pA against 23.2 pA, and xtrim0_invp carries 8.15 pA at a VDS of 71 nV against 13.55 pA at 118 nV. The taps move by at most 8.4 uV (tap31), and the feedback tap by 1.8 uV.
- Because the loop holds the selected tap at the reference, a picoampere change in what the multiplexer draws from the string appears at VOUT through the 380 kohm top resistor.

What is only a hypothesis: the multiplexer's internal currents are a few picoamperes, set by gmin conductances on nodes that are otherwise tied only through off switches. The node-voltage differences that decide them, 50 to 100 nV, lie far under ngspice's voltage test (reltol times the node voltage plus vntol, at least 0.6 uV at these nodes even with reltol 1e-6), so the test cannot tell the two states apart. Source stepping clears the node voltages and state vectors before every solve but not every field that a device keeps from its last evaluation, so the first solve after a load can end differently from later ones. Which term in ngspice carries that history was not traced. A smaller gmin scales the picoampere currents down, and with them the VOUT error, which fits the measured scaling.

## Recommendation

`signoff/supply.toml` sets

```
[vars]
spice_options = "gmin=1e-13"

[spice]
options = "$spice_options"
```

This holds every scatter in the table under 4 % of its figure, and a figure can move by that much only where one of its two points falls back to the circuit loaded afresh. `gmin=1e-15` held every scatter under 0.1 % and was the first choice, but a full `signoff run signoff/supply.toml` with it failed at two points that pass at the default and at 1e-13: a trim sample at tt, VIN 1.55 V and no load (sample 10) found no operating point inside the rails by any of the four solve methods, and a sample of the reference's operating-point bench (vref_op) at fs, -20 degC and VIN 1.95 V (sample 6) settled on a false point whose saturation margin read -6796 mV, which failed its row. That bench has no rail check of its own. A tighter reltol does not reduce the scatter, so it is not used for that purpose. The cost of the setting on the whole sign-off is in doc/supply.rst (Sign-off time), from a full `signoff run signoff/supply.toml` with it.

## Running

Run from the repository root. The scripts run at most two ngspice processes at a time and write to `build/studies/solve_scatter` unless `--work DIR` is given.

```
tclsh studies/solve_scatter/test_run_scatter.tcl
tclsh studies/solve_scatter/run_scatter.tcl
tclsh studies/solve_scatter/run_cost.tcl
```

Without `--options` both scripts run five settings: reltol 1e-3, 1e-4 and 1e-5 at the default gmin, and gmin 1e-15 and 1e-13. `run_scatter.tcl` took about 15 minutes for the first four, and about 2 minutes for gmin 1e-13 alone; `run_cost.tcl` took about 12 minutes for the first four. `run_scatter.tcl` exits non-zero when a `signoff sim` run or a scatter run prints no figure, when a path leaves the rails, or when a log is cut short or unreadable. `--options '{reltol=1e-3} {reltol=1e-5 vntol=1e-9}'` runs other settings (quote the list for the shell). The value is a Tcl list with one setting per element, and each setting replaces the [spice] options line through `spice_options`, so `reltol=1e-3` alone is ngspice's default gmin of 1e-12 S.
