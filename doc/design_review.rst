Design review
=============

The supply of the wake-up receiver is a threshold-voltage reference that feeds a regulator with a native NMOS pass device, a 5-bit trimmed feedback divider and a 100 pF MIM output capacitor, laid out from buttile primitives. Before any design work its plan was worked through with concrete cases at the worst corner, and every fault that could be shown was fixed in the plan. The tables below keep the result. Each finding gives its failing case, its severity, the fix or the reason for none, and the test or run that covers it.

Where a part is not built yet, the covering entry is a key of ``signoff/pending``. That row stays in the list, with the rule given here, until its part is built and its figure is met. When you build the part, its bench must hold that rule.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A plain pfet_01v8_lvt mirror into the reference diode moves vref by 49 mV/V. The loop does not reject ripple on its own input, and VOUT moves by 107 mV/V. That gives 19 dB of PSRR at 1 kHz against 40 dB, and a 27 mV shift from VIN 1.8 to 1.55 V against the 1 % row.
     - high
     - Every PMOS branch of the reference is cascoded, and vref may move by at most 1.4 mV/V from 1.55 to 1.95 V and at 1 kHz. The vref bench prints this sensitivity and the hand equations include the vref path. An RC filter is not used, because it cannot reach below 1 kHz in the area.
     - ``benches/vref.sp`` prints both sensitivities, and the own rows vref_line_dc and vref_line_1k of ``signoff/supply.toml`` hold them at 1.4 mV/V, with vref_line_dc_mismatch and vref_line_1k_mismatch on 30 samples at fs, 85 degC and 1.55 V. On the schematic ``signoff run signoff/supply.toml`` gives at most 0.658 mV/V (DC) and 0.642 mV/V (1 kHz), both at sf, and at most 0.570 and 0.626 mV/V on the samples. At VIN 1.55 V and -20 degC in sf the 1 kHz figure is 0.818 mV/V (``signoff sim signoff/supply.toml vref --corner sf --at vdd=1.55 --at temp=-20 --schematic``). Every output branch of the reference's pfet mirrors is a low-voltage cascode, and each mirror's input is a plain diode, whose drain does not move with VIN. The rows stand in ``signoff/pending`` as ``supply:spec:vref_line_dc`` and the like until the layout is drawn. The regulator's share is still open in ``buttile:cell:vref``, ``supply:spec:psrr_1k``, ``supply:spec:vin_low_output`` and ``buttile:handcalc``.
   * - 2
     - Compensating at the gate node needs about 290 pF for a 300 Hz dominant pole, because the node is about 1.85 Mohm. A 10 pF capacitor instead crosses over at 2.2 MHz, next to the output pole at 50 uA, for about 17 degrees of phase margin, and the large capacitor slews the gate at only 2.5 to 7 mV/us.
     - high
     - The second stage is Miller-compensated with a few pF and a nulling resistor. The crossover stays near 300 kHz and below half the output pole at every load, bleeder alone included. The gate must slew at 0.2 V/us or more, the 1 kHz loop-gain target is 49.5 dB, and the loop bench prints the no-load margin as its own figure.
     - ``benches/loop.sp`` prints the margin, the crossover, the DC and 1 kHz loop gains and the bleeder-alone margin at every point of the phase_margin row, and ``benches/slew.sp`` the gate slew both ways. On the schematic ``signoff run signoff/supply.toml`` gives 76.37 to 85.83 deg over 56 points, crossovers of 191 to 359 kHz, at least 64.05 deg with the bleeder alone (own row phase_margin_bleeder) and gate slews of at least 0.209 V/us up and 0.227 V/us down (own rows gate_slew_up and gate_slew_down, sf_res_high), with a 3.64 pF MIM Miller capacitor and a nulling resistor (doc/supply.rst, Loop). The 1 kHz loop gain is 44 to 51 dB, below the 49.5 dB target at most points, and 39.3 dB at fs_res_low, 5 mA and 1.55 V, where code 16 leaves the pass device 0.26 V; psrr_1k missed only there at code 16 (38.48 dB) and is met at every corner at the trimmed code, 43.91 dB least. The rows wait in ``supply:spec:phase_margin``, ``supply:spec:psrr_1k`` and the own rows' pending entries for the layout, and ``buttile:cell:erramp`` stays open. The ``mim_quarter`` fault is run on the schematic and not caught (``supply:faults:mim_quarter``).
   * - 3
     - With taps 16 and 17 shorted, codes 16 and 17 give the same output and the range shrinks by 0.6 %. Every case still trims to within half a step. The trimmed_output row cannot catch the fault, and the binary search and the exhaustive sweep can choose different codes of the tied pair.
     - high
     - Two planted faults. Adjacent taps shorted must fail LVS, and its trimmed_output entry is run and listed as a miss if it is not caught. A tap shorted to gnd must fail both LVS and trimmed_output. Both searches use one tie rule, in which the lower code wins where two outputs lie within 0.1 mV.
     - The trim search (``benches/trim_search.inc``) keeps the tie rule, and ``tests/trim_search.tcl`` holds it to a sweep of all 32 codes with taps 16 and 17 shorted and 1.2 V on each side of the tied value, and with outputs 0.09 and 0.11 mV apart. Three shorted taps in a row make the search and the sweep disagree (16 against 15), a listed miss as ``buttile:test:trim_three_taps``. The faults wait for the divider's layout and for their patches: ``buttile:fault:adjacent_taps_lvs``, ``buttile:fault:adjacent_taps_trim``, ``buttile:fault:tap_to_gnd_lvs``, ``buttile:fault:tap_to_gnd_trim``, and the exhaustive sweep for ``buttile:calibration``. The tie rule is also checked in ``studies/trim_range``.
   * - 4
     - Probes on libs.tech/ngspice give a native gate of 1.442 V (sf) to 1.615 V (fs) at 200 um and 5 mA, about 0.2 V above libs.tech/combined, the model set that signoff simulates. The plan did not name its model set, and its 60 mV figure for the quarter-width fault was wrong on either set.
     - medium
     - The plan names libs.tech/combined and tabulates the native at 600 and 150 um, at 27 and -20 degC and with the p-well at gnd. At 600 um the gate needs at most 1.283 V (fs, -20 degC). The corner-crossing run repeats the dropout bench once on libs.tech/ngspice and records the difference.
     - ``studies/passdev_headroom`` reproduces every figure of that table on libs.tech/combined. ``benches/dropout.sp`` runs the block at VIN 1.55 V and 5 mA on libs.tech/combined and prints vout_shift_pct, the gate voltage and the amplifier's least saturation margin: at code 16 the shift was at most 0.0798 % and the gate at most 1.403 V (fs_res_low, -20 degC, where VOUT sat at 1.30 V untrimmed), and with the p-well at gnd the shift was 0.230 %. At the trimmed code the shift is at most 0.0532 % (sf_res_high) and the gate needs at most 1.280 V (fs_res_low, -20 degC, ``studies/passdev_width``), and with the p-well at gnd the shift is 0.0618 % (fs_res_low) (``signoff run signoff/supply.toml``). The repeat on libs.tech/ngspice is not run yet. ``buttile:cell:passdev``, ``supply:spec:vin_low_output``, ``buttile:stretch:vin_low_output_well_ground``, ``buttile:crossings``
   * - 5
     - In a 32-tap string of one unit per segment, each segment's centroid is its own unit. As one group a correct string fails the centroid check, and one by one the check passes trivially, even for a tiler patched to scramble the order.
     - medium
     - Each segment is two half units at positions k and 2N-1-k, so every segment's centroid is the string's centre. The segments form one matched group, a device of one unit is reported as no proof, and the order patch is run against every gallery cell, the string included.
     - ``make check-centroid`` (tools/centroid.tcl) passes on gallery_pair, gallery_mirror, gallery_mirror_p, gallery_string, gallery_mim and gallery_pair_ring. In gallery_string it joins the two half units of each segment in series and finds all 32 segment centroids at one point. ``tests/centroid.tcl`` holds its cases, among them the one-device group reported as no proof, a string of one unit per segment that fails, and strings whose half units are swapped between segments, which fail. The ``centroid_order`` fault of ``signoff/tiles.toml`` fails the check on every matched gallery cell, with the string's segments 3.06 um apart and the MIM capacitors 30.84 um apart. The string_linearity row (``benches/string.sp``) holds the string's taps to the line on the extracted layout. The check joins every device that shares a drain, gate or source net into one group, so two cases that it gets wrong stay as listed misses, ``buttile:test:centroid_two_pairs_shared`` and ``buttile:test:centroid_off_ends``.
   * - 6
     - A 0 to 5 mA step in 1 us asks the gate to rise about 0.3 V while 102 pF holds 5 mA for only 1.2 ns per 60 mV. A gate-dominant 300 kHz loop dips 0.1 to 0.25 V against 60 mV, and charging the gate at start-up takes about 200 us against 50 us.
     - medium (stretch rows)
     - Miller compensation (finding 2) lets the gate slew at the first-stage tail current over a few pF. A load-tracking second-stage bias or a pull-up boost on large errors is added once the binding rows are met. Until then both rows are printed with their figures.
     - ``benches/slew.sp`` prints the gate slew both ways, held at 0.2 V/us by the own rows gate_slew_up and gate_slew_down: at least 0.209 and 0.227 V/us (sf_res_high), 0.286 and 0.314 V/us at tt. ``benches/step.sp`` gives an undershoot of 139.9 to 170.9 mV over the seven corners against the stretch row's 60 mV, a miss listed as ``buttile:stretch:load_step_undershoot``: the dip comes 0.1 to 0.35 us into the edge, while the load is still under 2 mA, so the gate has risen only about 20 mV. ``benches/startup.sp`` gives 4.15 to 6.96 us against 50 us (``buttile:stretch:startup_time``, met on the schematic). The load-tracking bias and the pull-up boost are not built (doc/supply.rst, Results).
   * - 7
     - VOUT goes as the inverse of the resistance below the tap, so the steps and the two ends of the range differ. A fixed 3.6 mV residual misjudges both ends, and a planted -9.1 % error still trims.
     - low
     - A case is untrimmable when 1.2 V lies beyond an end code by more than half of that end's own step. The range is computed per side from the string, and the planted errors sit just past each end with twins just inside. Case 3 below sets where the ends are.
     - ``studies/trim_range``, ``buttile:calibration``. The trimmed_output rows run the trim search at the seven corners and on 30 samples at tt, and every case trims to within 5.12 mV; on 30 samples at sf_res_high the search reaches code 1, one step from the end of the range (doc/supply.rst, Trim search). The untrimmable decision and the planted errors wait for the calibration step.
   * - 8
     - The 7 by 8 output array is 53,000 um2 with its keep-out, and a dummy ring makes it about 85,600 um2. A MIM Miller or gate capacitor cannot sit under the array, and the PDK bars via2 near capm.
     - low (stretch row)
     - The output capacitor has no dummy ring, since it is not a matched device. The Miller capacitor is an nfet_01v8_lvt MOS capacitor under the array or a small MIM beside it. Circuits under the array route in li, metal 1 and metal 2, and the strip beside the array is budgeted at 6,000 um2.
     - gallery_cout in ``signoff/tiles.toml`` is the 7 by 8 array built by ``buttile::mimarray -dummies 0``. It is DRC and LVS clean, has no dummy ring and no via2, and signoff gives it 53,262 um2, which leaves 6,738 um2 of the 0.06 mm2 row beside it (README, Results). ``buttile:cell:cout``, ``buttile:layout`` and ``supply:spec:area`` hold the block's own figures.

Later cases
-----------

These cases were raised against the plan after its review. Each was run as far as the built parts allow.

.. list-table::
   :header-rows: 1
   :widths: 20 26 34 20

   * - Case
     - Held for the plan
     - Rule adopted
     - Covered by
   * - 1. A regulator that never starts can pass every binding row, because those rows are taken at an operating point that the solver or a nodeset puts in the running state. The only start-up bench uses a 1 us ramp at 27 degC and feeds a stretch row.
     - Yes, by reading the plan. No binding row is a start-up transient. It cannot be simulated, because no regulator exists yet.
     - A gating row. The transient starts from 0 V on every node with no nodesets, and VIN ramps to 1.55 V in 1 us and in 10 ms, at tt, ss, ff, sf and fs, at 27 and -20 degC, with no load and with 5 mA (a 240 ohm resistor). VOUT must stay within 12 mV, the trimmed_output band, of the running-state operating point of the same case from 1 ms to 2 ms after the ramp ends. That point is a separate DC solution with the corner's trimmed code and the reference loops held on by nodesets. The 1 ms is 20 times the 50 us start-up target and 5 times the gate-charging time of finding 6, so a slow start-up passes and a dead one cannot, and the second millisecond catches a loop that comes up and then collapses.
     - ``benches/settle.sp`` runs the row for the regulator: a transient from 0 V on every node (``uic``, no nodesets), VIN ramped to 1.55 V in 1 us and in 10 ms, the load as a resistor, and VOUT compared from 1 to 2 ms after the ramp with a DC solution of the same deck at the trimmed code. That point is the checked solve of every bench rather than one held on by nodesets, and the bench refuses it unless VOUT lies within 60 mV of 1.2 V, so a dead DC solution cannot let a dead start pass. All 56 cases (seven corners) are met on the schematic (+0.060 to +0.093 mV against 12 mV, in the clean-clone CI run of commit 9460e0b). The first runs showed the transient falling into the xhigh_po model's false state (doc/supply.rst, Simulation hazard), so the bench integrates by gear with trtol=1, refuses a run with a node outside the rails, and tries other step settings. ``tests/start_benches.tcl`` holds the window, the worst pick in both orders, the limits and the refusals to stand-ins. ``supply:spec:startup_settles`` waits for the layout. The reference has the same transient already: ``benches/vref_startup.sp`` ramps VIN to 1.55 V in 1 us and 10 ms from 0 V on every node with no nodesets, at every corner at -20 and 27 degC, and compares vref with the same deck's DC solution from 1 ms to 2 ms after the ramp. The own row vref_startup_settles holds it within 1 mV, and ``signoff run signoff/supply.toml`` gives at most 0.0561 mV in all 28 cases on the schematic (the five corners and the two resistor crossings). The ``vref_no_kick`` fault of ``signoff/supply.toml`` leaves out the start-up injectors and fails that row in 11 of the 28 cases in the same run, by up to -443.8 mV, while the DC solution still finds the running state.
   * - 2. The quarter-width pass device still regulates at VIN 1.55 V, so the fault is not caught. At 150 um the gate needs 1.442 V at fs, which leaves the second stage 108 mV of pull-up.
     - Yes, as far as the device shows. At 150 um the gate needs 1.303 to 1.442 V at 27 degC, 108 to 247 mV below VIN, and tt, ff and sf stay under the 1.40 V limit. With the gate at the rail the device could still hold 1.28 to 1.37 V. Whether the second stage absorbs the fault cannot be shown until it is built.
     - The pass device stays at 600 um, because a design is not made weaker so that a fault gets caught. The suggested 300 um meets the 1.40 V limit (at most 1.346 V at fs and -20 degC) and its quarter (8 fingers) fails the row at tt, ss and fs even with an ideal pull-up. It halves the margin to that limit, though, and takes the gate to 1.403 V at fs with the p-well at gnd. The fault is run on the schematic in step 3 and listed as a miss if the row passes.
     - ``studies/passdev_headroom``; ``studies/passdev_width`` compares 300, 400 and 600 um on the whole schematic and keeps 600 um, which leaves 120 mV to the 1.40 V limit (1.280 V at fs_res_low and -20 degC, trimmed) against 85 and 56 mV, while the loop margins differ by 0.3 deg at most. The ``pass_width_quarter`` fault of ``signoff/supply.toml`` (15 of 60 fingers) is run on the schematic and not caught: vin_low_output reaches 0.209 % at worst (fs_res_low) against 1 %, listed as ``supply:faults:pass_width_quarter``. ``buttile:cell:passdev``
   * - 3. Planted errors just past the stated range of -9.3 % to +8.7 % are classed as trimmable, because the rule allows half a step beyond each end code.
     - Yes. At -9.4 % code 0 is 1.2 mV short against a half step of 3.8 mV, and at +8.8 % code 31 is 0.8 mV high against 3.2 mV. Both trim.
     - The trim range is defined once, as the reference errors that the untrimmable rule accepts, -9.6 % to +9.0 % on the first string and -12.507 % to +11.757 % on the chosen divider of 0.85 Mohm. The decision and the planted errors both come from that definition. Each planted error sits a quarter of the end step past its edge, with a twin a quarter step inside, placed from the end codes simulated at that corner.
     - ``studies/trim_range``, ``buttile:calibration``

Review of the regulator work items
----------------------------------

One reviewer read the requirements, the corrected plan and the three work items for the regulator's schematic before they were handed over, and showed the three faults below.

.. list-table::
   :header-rows: 1
   :widths: 30 8 36 26

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - An nfet_01v8_lvt MOS capacitor as the Miller capacitor gives about 2 % of its inversion capacitance at VIN 1.55 V and 5 mA, where the gate node and the first-stage output sit within 0.08 V of each other, and about 80 % at VIN 1.95 V with no load. The crossover then moves about thirtyfold.
     - high
     - The Miller capacitor is a cap_mim_m3_1 beside the output array, and the loop bench prints the crossover at every point of the phase_margin row.
     - ``netlist/erramp.spice`` uses two cap_mim_m3_1 of 30 um by 30 um (3.64 pF). ``benches/loop.sp`` prints ``crossover_hz`` at all 56 points of the phase_margin row, 190.8 kHz (sf_res_high, 5 mA, 1.55 V) to 359.4 kHz (fs_res_low, 200 uA, 1.95 V), and at tt 248 to 269 kHz at every load and supply end (doc/supply.rst, Loop; ``signoff run signoff/supply.toml``). ``buttile:cell:erramp`` and ``supply:spec:phase_margin`` wait for the layout.
   * - Pending rows for cells, layouts and faults not yet built name no check of signoff/supply.toml, so signoff stops with SIGNOFF ERROR once that file exists, and refuses a row under which nothing fails.
     - high
     - Those rows stand under ``buttile:*`` (``buttile:cell:NAME``, ``buttile:layout``, ``buttile:fault:NAME``), and under ``supply:*`` stand only rows of the specification whose bench or layout is missing. Stretch rows fail nothing, so they stand as ``buttile:stretch:NAME`` until they are measured on the layout.
     - ``signoff run signoff/supply.toml`` reads the new list without error and ends in SIGNOFF OPEN, with every failing item on the list and no pending row refused.
   * - The trim search kept a bit while VOUT stayed at or below 1.2 V, which ends at an end code for any error (140 mV off at +2 %), and with taps 16 and 17 shorted the search and the sweep chose different codes of the tied pair.
     - medium
     - A bit is kept while VOUT stays at or above 1.2 V, and after the last bit the search compares the code with both neighbours and returns the lowest code within 0.1 mV of the best output. Tests at +2 % and -2 % and for the tied pair on both sides must agree with the sweep.
     - ``benches/trim_search.inc`` searches in that sense with that rule, and ``tests/trim_search.tcl`` agrees with a 32-code sweep at +2 % (code 19) and -2 % (code 13) and for taps 16 and 17 shorted with 1.2 V on either side (code 16 both times). The trimmed_output rows hold the result at every corner and on 30 samples. The exhaustive sweep of the calibration step is ``buttile:calibration``.

Probe of the reference
----------------------

The reference's schematic was probed beyond its own benches after it landed, and four faults were shown. The circuit was mended as below, and each case now has a row or a study that covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 8 36 26

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At fs, 85 degC and VIN 1.55 V the least VDS over VDSAT over 30 samples was -13.1 mV (``xbeta_ncsrc``), with an 18.2 mV sample sigma, and 31 of the 540 sample runs of vref_saturation_mismatch at tt, fs and ff were under 20 mV (``signoff sim signoff/supply.toml vref_op --schematic`` on the first sizing). The wide-swing input cascode left 109 mV for its two margins together there (37.2 and 71.6 mV nominal, an ngspice operating point of the first sizing at 1.55 V), and the replica bias's weak-inversion sink spread every margin.
     - high
     - Each pfet mirror's input is a plain diode, and one cascode gate, from a long pfet diode over a strong-inversion nfet sink, serves every output cascode.
     - vref_saturation_mismatch, 30 samples at tt, fs and ff over both supply ends and -20, 27 and 85 degC: 80.9 mV least of 540 runs, and -13.087 mV on the first sizing (``signoff run signoff/supply.toml``). ``supply:spec:vref_saturation_mismatch`` until the layout exists.
   * - The same row at ff, 85 degC, 1.95 V gave -5.5 mV (``xbeta_pcin``), and at fs, -20 degC, 1.55 V -5.8 mV (``xvgs_pout``).
     - high
     - The same mend. ``xbeta_pcin`` no longer exists.
     - vref_saturation_mismatch, as above.
   * - At fs, 85 degC and VIN 1.55 V the line sensitivity on 30 samples reached 2.24 mV/V at 1 kHz and 1.78 mV/V DC, where summing copies sat near triode.
     - medium
     - The same mend, which keeps every summing copy at least 80 mV into saturation on those samples.
     - vref_line_dc_mismatch and vref_line_1k_mismatch: at most 0.570 and 0.626 mV/V (``signoff run signoff/supply.toml``).
   * - The level spans -7.1 % (sf, resistors high) to +7.8 % (fs, resistors low) about tt, and samples reach -10.0 % and +10.4 %, beyond the first string's trim range of -9.6 % to +9.0 %. The trim study was also centred on 0.55 V, 8.8 % below the cell's level.
     - medium
     - The divider is centred on the level at tt (595.77 mV) and sized to 0.85 Mohm of 3.2 kohm segments, whose range of -12.507 % to +11.757 % covers the crossings plus three sigma of the reference's mismatch and of the amplifier's offset, -10.77 % to +11.45 %. Making the level less sensitive to the resistor corner would take a weaker-inversion diode, which passes the 30 mV drift row, so it was not done.
     - ``studies/vref_spread`` (its commands and table), ``studies/trim_range`` (its test fails when the chosen divider no longer covers the spread), ``buttile:calibration``. The two crossings at the ends of the spread, fs_res_low and sf_res_high, are corners of ``signoff/supply.toml``.

Review of the reference change
------------------------------

The mend above changed the reference's circuit, so one reviewer was given only the requirements, the plan and a description of the change, and asked to break it. The reviewer rebuilt the reference from that description, with its own guesses where the description was silent, and showed three faults on that rebuild. Each was then run on ``netlist/vref.spice``.

.. list-table::
   :header-rows: 1
   :widths: 30 8 36 26

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Resistors low against fs at VIN 1.55 V raise both loops' currents and cut the cascode margins. On the netlist the cascode into ``vgs_drain`` kept 47.0 mV nominal at -20 degC and 16.0 mV on one of 30 samples.
     - medium
     - The follower ``xvgs_follow`` went from one W 10 um device to fifteen W 2 um units, which lowers ``vgs_drain``. fs_res_low and sf_res_high became corners of ``signoff/supply.toml``.
     - vref_saturation_resistors, 30 samples at both crossings: 43.4 mV least of 360 runs, and 16.04 mV on the netlist before the follower change. Every other row of the reference holds at both crossings too.
   * - The 540 sample runs skip ss, sf and the resistor corners, and the cascode gate's sigma on the rebuild was 14 mV.
     - medium
     - None beyond the follower. On the netlist the sample sigma of the least margin is 4 to 10 mV at the five corners and 14.3 mV at fs with resistors low.
     - ``signoff sim studies/vref_spread/spread.toml vref_op --schematic --samples 30`` over all fifteen crossings, both supply ends and three temperatures: 43.4 mV least of 2700 runs (doc/vref.rst, Mismatch and resistor corners).
   * - A DC solution can settle on a false point at a resistor node, from a single xhigh_po body. On the netlist one sample at ff, resistors low, -20 degC and 1.55 V settled with ``beta_res`` at -19.4 V.
     - medium
     - nfet clamps on both resistor nodes bound them from below, as the pfet clamps bound them from above.
     - 930 sample runs of the vref bench and 2700 of the device bench over the fifteen crossings, with no false point (doc/vref.rst, Simulation hazard).

Probe of the regulator schematic
--------------------------------

The regulator's schematic was run beyond its rows before it landed. The cases below were shown, and each names the run and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 8 36 26

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - After a checked operating point, ngspice solves again for each ac or tran analysis, and that second solve settled on a false point at tt, 1.95 V and 200 uA (taps at 20 to 48 V, vout 0.33 V). The loop bench printed no phase margin there or at fs, 1.95 V and 1 mA, and 4 of 210 PSRR sample runs read about 0 dB.
     - high
     - Every solve and every analysis runs on the circuit loaded afresh by ``reset``, with its alters and the method that passed; a fresh solve repeats exactly.
     - ``signoff run signoff/supply.toml`` gives every figure at every corner point; the mismatch probe in doc/supply.rst repeats the sample runs. ``tests/supply_benches.tcl`` and ``tests/loop_benches.tcl`` count the three fresh solves on a tap outside the rails, and ``tests/solve_nodes.tcl`` checks the node lists.
   * - The res_xhigh_po model lets ngspice settle on false DC points in the divider. studies/divider_points still finds 11 single false sweep points over seven corners; clamps, nodesets, a larger iteration limit and more source steps did not remove them.
     - medium
     - None yet beyond the parallel segments and the checked, repeated solves, which make a bench that finds no good point print nothing rather than a false figure.
     - ``buttile:solver``; studies/divider_points exits with an error while false points remain.
   * - At trim code 16, fs_res_low and VIN 1.55 V, psrr_1k reads 38.48 dB against 40 dB, because VOUT sits at 1.295 V and the pass device keeps 0.26 V.
     - medium
     - None in the circuit: the same deck at the code that gives 1.204 V reads 46.96 dB. The psrr bench takes the trimmed code once the trim search exists.
     - The psrr bench runs the trim search, and psrr_1k is met on the schematic, 43.91 dB least (sf_res_high, 1.55 V) and 47.33 dB at fs_res_low and 1.55 V (code 27); ``supply:spec:psrr_1k`` waits for the layout. doc/supply.rst (PSRR and the trim code).
   * - The gate slews up at 0.209 V/us at sf_res_high, 4.5 % above the 0.2 V/us row. A third tail unit gives 0.32 V/us but a crossover of 385 kHz and 55.6 deg with the bleeder alone.
     - low
     - Kept at two tail units, since the loop's margins matter more than a slew figure that only serves the stretch rows.
     - own rows gate_slew_up and gate_slew_down; the mismatch probe in doc/supply.rst.
   * - With the p-well at gnd at fs_res_low and 27 degC, the amplifier's least margin is -6.5 mV at code 16 (gate 1.440 V), so a drive unit leaves saturation in the stretch row's case.
     - low
     - None in the circuit. The dropout bench now runs at the trimmed code, which lowers the gate there.
     - At the trimmed code the dropout bench with the p-well at gnd keeps 117.6 mV of amplifier margin at fs_res_low, 27 degC (``xdrive1``, gate 1.322 V; the stretch row's run in ``signoff run signoff/supply.toml``). ``buttile:stretch:vin_low_output_well_ground``.


Probe of the trim and start-up benches
--------------------------------------

The trim search and the settle, startup and step benches were run beyond their rows before they landed, on mismatch samples at the worst points and at the crossings. The cases below were shown.

.. list-table::
   :header-rows: 1
   :widths: 30 8 36 26

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A transient from 0 V fell into the xhigh_po model's false state. With the trapezoidal rule and the default trtol, 5 of the 56 settle cases, all with the 1 us ramp, had taps at tens of volts from one step just after the ramp, and VOUT ended anywhere from 0 V to VIN (-1198 to +354 mV against the row). Which cases failed depended only on the step sequence.
     - high
     - The settle and startup benches integrate by gear with trtol=1, which refuses such a step. Each refuses a run with a listed node more than 1 V outside the rails anywhere, or 0.2 V at its end, and runs the transient again with other step settings, printing nothing when every setting fails. The step bench refuses such a run at once.
     - ``tests/start_benches.tcl`` (spikes past and inside the margin, a run that ends outside the rails) and ``tests/stretch_benches.tcl``; the 56 cases of startup_settles; and 30 samples each at sf_res_high (27 degC, no load, 1 us ramp), ss (27 degC, 5 mA, 1 us ramp) and ss (-20 degC, no load, 10 ms ramp), all met (doc/supply.rst, Mismatch probe)
   * - A DC solution at a dead state: on one of 30 samples at sf_res_high, 27 degC, no load and a 1 us ramp, source stepping put the running point at VOUT 0 V while the transient started, so the bench read +1199 mV. A dead running point could as well let a dead start-up pass.
     - high
     - The settle and startup benches solve their running point again, by transient and then by gmin stepping, while VOUT lies more than 60 mV from 1.2 V, and print nothing when no method gives a regulating point. The trim search solves again at VOUT under 0.6 V.
     - ``tests/start_benches.tcl`` (a dead stand-in, and points 60.1 and 59.9 mV from 1.2 V) and ``tests/trim_search.tcl`` (every code just under and just over 0.6 V); the rerun of the sf_res_high samples, where sample 12 reads 0.094 mV.
   * - Three shorted taps in a row (15, 16 and 17) make the search return 16 and the 32-code sweep 15, because the search compares only its own neighbours.
     - low
     - None. The planted fault shorts two taps, for which both agree.
     - ``buttile:test:trim_three_taps``, a listed miss of ``tests/trim_search.tcl``.
   * - On 30 samples at sf_res_high the search reaches code 1, one step from the end of the range.
     - low
     - None yet. A sample past the end is for the untrimmable rule of the calibration step to report.
     - ``buttile:calibration``; doc/supply.rst (Trimmed output).
   * - A 0 to 5 mA load step in 1 us dips 140 to 171 mV against the 60 mV stretch row, because the dip comes while the gate, slewing at about 0.2 V/us, has moved only about 20 mV.
     - medium (stretch row)
     - None yet. The plan's load-tracking bias or pull-up boost is not built.
     - ``buttile:stretch:load_step_undershoot`` with its figures.

Review of the sign-off time
---------------------------

The supply's sign-off was cut to 0.55 of its processor time on two cores, not the half that the plan asks, by solving each point from the state before it, predicting the trim code from the taps, and removing slow control loops and sweep points (doc/supply.rst, Sign-off time; ``buttile:ci:supply_time`` in ``signoff/pending``). Each change was run on stand-ins and on the whole block before it landed, and the cases below were shown.

.. list-table::
   :header-rows: 1
   :widths: 30 8 36 26

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A solve from a solved state can settle on a false point where a fresh solve does not (loop bench, tt, 1.95 V, 200 uA, from the first checked runs), so solving from the state before it could pass a false point into a figure.
     - high
     - Every solve is checked, the operating point of every ac and noise analysis too (``.options keepopinfo``), and a point that fails is solved again on the circuit loaded afresh, then by transient and by gmin stepping. At tt, 1.95 V and 200 uA the point from the state before it failed the check and the fallback gave the checked figure.
     - ``tests/supply_benches.tcl``, ``tests/loop_benches.tcl``, ``tests/start_benches.tcl`` and ``tests/stretch_benches.tcl`` (a tap above vin, where each deck tries every method and prints nothing); every corner point of ``signoff run signoff/supply.toml``.
   * - A rail check passed a point when a net of its list did not exist, because ngspice only warns ("vector ... is not available").
     - high
     - ``benches/rails.inc`` reads each net's length and fails the point on a missing net, naming it.
     - a stand-in without one listed net in each of the five bench test scripts and ``tests/trim_search.tcl``, where every deck prints no figure; ``tests/solve_nodes.tcl`` for the list itself.
   * - A fresh solve and a solve from a solved state settle 78 uV apart at VOUT (tt, 1.8 V), so a figure whose two points came by different paths, as after one fallback, moved the load regulation by a third of its value. A tighter reltol did not change it.
     - medium
     - The cause is gmin across the trim multiplexer's off switches. ``signoff/supply.toml`` sets ``gmin=1e-13``, which brings the gap to 7.7 uV. 1e-15 brought it to 0.023 uV but let a trim sample and a reference sample settle on false points.
     - studies/solve_scatter; the full ``signoff run signoff/supply.toml`` with each setting (doc/supply.rst, Simulation hazard).
   * - A prediction of the trim code from the taps is wrong where the taps do not follow the divider's law, for example a shorted or open segment.
     - medium
     - The search confirms the predicted code and walks one code at a time until two codes straddle 1.2 V, so a wrong prediction costs solves and never the code. Only the code below the pair is taken from the taps, where they put it at least 1 mV above the pair, ten times the tie rule's 0.1 mV.
     - ``tests/trim_search.tcl`` (taps that predict 17 for 19, 8 for 13 and 14 for 13, and the code below the pair 0.99 and 1.01 mV above it).
   * - Checking the step bench's whole transient against the rails at 0.2 V made its own runaway check of 1 V unreachable, and a runaway then read as a failed operating point and ran the 25 us transient three times.
     - low
     - The slew and step benches check the first point of the transient, their operating point, and keep the runaway check over the whole run.
     - ``tests/stretch_benches.tcl`` (step_runaway) and ``tests/loop_benches.tcl`` (supply_outside on the slew deck).
   * - ngspice turns the body of the kit's res_xhigh_po into a behavioural resistor and drops the body model's tc1 and tc2, so the body keeps its resistance from -20 to 85 degC (1.356 uA through L 100 um at 1 V, within 2e-5, at tt). The reference's seven bodies and the divider are simulated without their temperature coefficient.
     - medium
     - None yet. The divider's ratio does not depend on it, but the reference's drift figure may.
     - ``buttile:model:xhigh_po_tc``.
   * - The reference guide gave temperature figures from a coefficient-free body as the cell's own, and the supply guide named no vout capacitance for the loop.
     - low
     - Both guides now say so.
     - Reference guide, Circuit; supply guide, Loop.
