# Extraction cost

Signoff judges every specification row on extracted netlists, so each bench run costs more than the same run on the schematic. This study measures that cost on two gallery cells that signoff extracts, gallery_string and gallery_cout. Each cell's bench (string and cout) is run at tt on the schematic and on the extracted netlist, back to back on one core, and the cost is given as the ratio f of the extracted run time to the schematic run time.

## Netlists and decks

`signoff sim signoff/tiles.toml BENCH --corner tt` leaves its run in build/signoff/tiles.sim.BENCH, and `--schematic` leaves the schematic run in the same folder, so each call empties what the one before it left. The folder holds these files.

| file | content |
|---|---|
| spec/BENCH/tt/run.sp | the deck as ngspice runs it, with the kit's models, seed 1, 27 degC and the bench |
| spec/BENCH/tt/cells.spice | the netlist that the deck includes |
| spec/BENCH/tt/run.log, run.log.cmd | the ngspice log and its command line (`ngspice -b run.sp` in that folder) |
| spice/.spiceinit | the start-up file (HSPICE-compatible reading, one thread, ten digits) |
| netlists/CELL.spice | the extracted netlist, or CELL.schematic.spice for a schematic run |
| cells/CELL/rc/extract.tcl | the Magic script of the RC extraction |

The schematic deck and the extracted deck differ only in cells.spice. The models come from the sections of $PDK_ROOT/sky130A/libs.tech/combined that sky130.lib.spice names for tt. Every run log names Sparse 1.3 as the linear solver.

signoff/tiles.toml sets `parasitics = "rc"`. The extraction script reads the cell's flattened GDS and runs `extract do local`, `ext2spice lvs`, `ext2spice cthresh 0`, `extresist simplify off`, `extract all`, then `extresist threshold 0`, `extresist tolerance 1e-6`, `extresist all` and `ext2spice extresist on`. Every net is therefore cut into a resistor network, and every capacitance is kept however small, coupling capacitance included. The pieces of a net are named NET__*. The extracted gallery_cout, which has no substrate tie, also holds an untied_substrate net joined to ground by a 1 milliohm and a 1e15 ohm resistor, and these two are counted with the parasitic resistors below.

## Method

run_cost.tcl calls `signoff sim` for each bench on each netlist, pinned to one core, and copies the run folder and the start-up file into its own folder. It then reruns each deck with `ngspice -b run.sp` on the same core, with SPICE_USERINIT_DIR pointing at the copied start-up file, because the command line in run.log.cmd does not show that file. The shell's `time` gives wall and user time to the millisecond. Each repeat runs the schematic and the extracted deck of one bench back to back, and the order alternates from one repeat to the next. Every rerun must print the same figure as signoff's own run. The ratio f is taken within each repeat, and the tables give the median of the repeats with the least and greatest value in parentheses. The times are of ngspice alone, without signoff's extraction and bookkeeping.

A second pass runs a copy of each deck with `rusage all` ahead of its last `.endc`, in the same order, to read ngspice's own split of the run. These copies are not used for the wall and user times.

| column | meaning |
|---|---|
| devices | kit devices in cells.spice (X, M and D lines) |
| R, C | parasitic resistors and capacitors in cells.spice |
| most R in one net | the net whose own pieces hold the most resistors, and their count |
| nodes | distinct nets in the subcircuit, ports included |
| equations, non-zeroes + fill-in | size of the circuit matrix, from rusage |
| load | ngspice's netlist loading time, which includes reading the kit's model files |
| analysis | ngspice's total analysis time |
| iteration | one Newton iteration of the operating point: matrix load and solve over all iterations, plus the factor time over all but the first |

The first iteration's factorisation is counted by ngspice in the reorder time, which a long run pays only once, so the iteration column leaves it out.

## Running

Build the two cells first, then run the study from the project's root.

```
make gallery_string gallery_cout
taskset -c 3 tclsh studies/extraction_cost/run_cost.tcl -repeats 9
tclsh studies/extraction_cost/test_run_cost.tcl
```

| option | meaning | default |
|---|---|---|
| -run FOLDER | folder for the copied runs, the logs and cost.md | build/studies/extraction_cost |
| -repeats N | repeats of every deck, at least 3 | 5 |
| -core N | core that every signoff and ngspice process is pinned to | 3 |

The script needs PDK_ROOT, signoff, ngspice, taskset and bash. It prints each signoff call, the figure and counts of each netlist, and the times of every rerun, then the three tables, which it also writes to cost.md in the run folder. It exits non-zero when a cell is not built, when signoff fails or leaves no deck, netlist or start-up file, when a netlist is not of the expected kind or has no device, or when a log lacks the bench's figure or a rusage value. Note that it empties build/signoff/tiles.sim.string and tiles.sim.cout, so you should not run those benches in the same checkout while it runs. Nine repeats take about 30 s.

The test checks the parsing of netlists, logs, time records and rusage output against small written inputs, each with missing, garbled and cut variants, as well as the statistics and a run of the script in a checkout without build/.

## Results

These tables come from `taskset -c 3 tclsh studies/extraction_cost/run_cost.tcl -repeats 9`. The machine has eight cores and was shared with other ngspice runs that were not pinned (load average 3 during this run, up to 9 during earlier ones), so core 3 was not always free. The greatest values include that contention, and the medians are the figures to use.

| cell | netlist | devices | R | C | most R in one net | nodes | equations | non-zeroes + fill-in |
|---|---|---|---|---|---|---|---|---|
| gallery_string | schematic | 66 | 0 | 0 | none | 66 | 200 | 653 + 0 |
| gallery_string | extracted | 66 | 1771 | 1118 | gnd 1644 | 318 | 452 | 6799 + 11858 |
| gallery_cout | schematic | 56 | 0 | 0 | none | 2 | 5 | 8 + 0 |
| gallery_cout | extracted | 56 | 72 | 12 | top 64 | 74 | 76 | 353 + 122 |

| cell | netlist | wall (s) | user (s) | load (s) | analysis (s) | iteration (ms) |
|---|---|---|---|---|---|---|
| gallery_string | schematic | 0.195 (0.186 to 0.329) | 0.182 (0.156 to 0.297) | 0.150 (0.147 to 0.241) | 0.00386 (0.00358 to 0.00505) | 0.7818 (0.7270 to 1.0281) |
| gallery_string | extracted | 0.381 (0.373 to 0.714) | 0.365 (0.348 to 0.694) | 0.305 (0.296 to 0.370) | 0.02595 (0.02374 to 0.02711) | 2.5826 (2.3765 to 2.7393) |
| gallery_cout | schematic | 0.161 (0.158 to 0.275) | 0.150 (0.140 to 0.247) | 0.149 (0.141 to 0.159) | 0.00017 (0.00016 to 0.00020) | 0.0019 (0.0018 to 0.0023) |
| gallery_cout | extracted | 0.171 (0.165 to 0.271) | 0.153 (0.149 to 0.239) | 0.151 (0.148 to 0.174) | 0.00109 (0.00104 to 0.00151) | 0.0096 (0.0090 to 0.0159) |

| cell | f, wall | f, user | f, analysis | f, iteration |
|---|---|---|---|---|
| gallery_string | 2.01 (1.65 to 2.17) | 2.05 (1.69 to 2.34) | 6.58 (5.37 to 7.34) | 3.21 (2.66 to 3.46) |
| gallery_cout | 1.05 (0.99 to 1.17) | 1.01 (0.94 to 1.13) | 6.52 (5.66 to 9.58) | 4.84 (4.23 to 8.63) |

Two earlier runs of the same command with `-run` in a scratch folder gave f 1.93 and 2.00 (wall) and 1.94 and 2.14 (user) for gallery_string, and 1.03 and 1.04 (wall) and 1.01 and 1.01 (user) for gallery_cout. For the whole run of these decks, f is therefore about 2.0 for gallery_string and about 1.04 for gallery_cout.

Both benches print the same figure on every rerun as in signoff's run. The extracted string gives inl_lsb 0.0441 against 0.002 on the schematic, and the extracted output capacitor gives cap_pf 106.32 against 101.811.

## What f depends on

Both benches are one operating point (cout adds one AC point), so most of each run is the fixed cost of starting ngspice and reading the kit's models, about 0.15 s on either netlist. The 84 parasitic elements of gallery_cout add nothing that can be told apart from that, so f is close to 1. The 2889 parasitic elements of gallery_string add about 0.15 s of netlist loading and 0.02 s of analysis, which doubles the run. For short decks, f thus follows the line count of the extracted netlist, and resistors and capacitors count alike.

In the analysis, resistors and capacitors both count as well. Each resistor piece adds a node, and each capacitor adds matrix entries, whether or not it carries current in the analysis. In gallery_string, 1644 of the 1771 resistors lie inside gnd, the body terminal of the resistor units, with values up to 2.6 Gohm. That mesh carries almost no current in the bench, but it fills the matrix. The extracted matrix takes about 1.3 ms to factorise against almost nothing for the schematic. In a scratch copy of the netlist with the pieces of gnd merged (every gnd__* node renamed gnd and the resistors between them dropped), the usage deck read 327 equations and 4146 fill-ins instead of 11858, with about a quarter of the factor time and inl_lsb still 0.0441. About two thirds of the string's analysis time is the one reordering. The taps hold one to three resistors each, so most of the cost lies in the extraction of the body net rather than in the signal wiring. In gallery_cout, 64 of the 72 resistors lie inside top. Four of its twelve capacitors, 1.12 pF each, join pieces of top and bot, and they make up the 4.5 pF between the two figures above.

## Scaling

This section is judgement, not measurement.

For a long bench (a transient, a sweep or a trim search of thousands of iterations), the fixed start-up cost fades and f tends to the ratio of one Newton iteration. The iteration ratios above (3.2 and 4.8) overstate what the same parasitics would cost beside MOSFETs, because the iterations of these two schematics are cheap. A copy of the deck of `signoff sim signoff/supply.toml load --schematic --corner tt --at vdd=1.8`, made in a scratch copy of the working tree and run three times on core 3 with `rusage all` ahead of its last `.endc`, spends about 1.2 ms on each of its 2287 iterations, of which about 1.07 ms is loading its 387 devices and 0.09 ms is factorisation of 1552 equations. Extraction does not change the device loading. It adds the loading of the parasitic elements, 0.1 to 0.2 us each in the rusage logs of gallery_string, and the factorisation of a larger matrix.

If a block of about 330 devices extracts at the density of gallery_string (about 44 parasitic elements and 4 nodes per device, mostly in body and supply nets), it will carry about 14500 parasitic elements. Their loading adds 1.5 to 3 ms per iteration, and factorisation, scaled from the string's 1.3 ms in proportion to the element count, adds about 6.5 ms. One iteration would then cost 5 to 10 times the schematic's, and more if the fill-in of meshed nets grows faster than the element count. If the block extracts as sparsely as gallery_cout (1.5 elements per device), f stays near 1.1. The quantity to watch is the number of parasitic elements per device, above all in body, well and supply nets, and the fill-in that they cause, not the device count. The first extracted cell of the supply, run through this script's method, will narrow this range.
