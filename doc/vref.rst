Reference
=========

The reference cell ``vref`` (``netlist/vref.spice``) gives the regulator its 0.6 V input and the bias current that the amplifier tails and the bleeder mirror. It follows the threshold-voltage reference of "A Cryogenic Voltage Regulator with Integrated Voltage Reference in 22 nm FDSOI Technology" (Section III-A and Fig. 2). A beta multiplier and a self-biased gate-source voltage source each feed copies of their current into one diode-connected nfet_01v8_lvt, and the diode's gate-source voltage is vref. The cell holds nfet_01v8_lvt, pfet_01v8_lvt and res_xhigh_po devices only, and no layout is drawn yet.

Circuit
-------

The operating figures in this section and in the device table come from ngspice operating points and DC sweeps of ``netlist/vref.spice`` on libs.tech/combined with signoff's ngspice start-up settings, run outside signoff, at tt unless a corner is named. The figures over temperature in this document are simulated on the kit's res_xhigh_po as ngspice runs it, which drops the body's temperature coefficient (``buttile:model:xhigh_po_tc``), so they are not the chip's.

The beta multiplier is a 1:8 pair of W 2 um, L 1 um units (``xbeta_in`` and ``xbeta_out1`` to ``xbeta_out8``) with 103 kohm in the source of the eight-unit side. It runs in weak inversion, so its current is about n Ut ln 8 over the resistor (71.0 mV across 103 kohm, 0.688 uA at tt and 27 degC). In simulation the current rises by about 35 % from -20 to 85 degC, because Ut rises, and that rise holds no resistor term. The body's coefficient, which lowers the resistor as it warms, would add to it. The eight-unit side is cascoded (``xbeta_casc1`` to ``xbeta_casc8``), because its drain sits on the pfet mirror's gate and would otherwise move with VIN. Without that cascode, an early version of the multiplier changed its current by 6 % over the supply range.

The gate-source voltage source holds the gate-source voltage of ``xvgs_sense`` across 664 kohm through the follower ``xvgs_follow1`` to ``xvgs_follow15``, which gives 0.678 uA. On the model as ngspice runs it, its current falls by about 17 % from -20 to 85 degC. The body's coefficient, which the model drops, lowers the resistor by about 0.25 %/K (the model card's tc1 at 2 kohm/sq) and so works against that fall. The follower is fifteen W 2 um, L 1 um units, so that its gate-source voltage is small. Its gate (``vgs_drain``) is the drain of the copy that feeds ``xvgs_sense``, and that copy's cascode has the least headroom of the cell, at fs with resistors low, -20 degC and VIN 1.55 V.

Four copies of the multiplier's current and one of the source's current flow into the reference diode ``xref`` (W 4 um, L 4 um), 3.37 uA at tt. The strongly rising multiplier current lifts the diode's gate-source voltage as its threshold falls, which is why the multiplier has four copies and the source one. The ratio and the diode size set both the level and the drift. A larger multiplier share flattens the drift further but raises vref, and the amplifier's input headroom at VIN 1.55 V cannot afford much more level.

Each loop's pfet mirror has a plain diode at its input and a cascode on every output. The mirror devices are all W 4 um, L 4 um, and each output cascode is four parallel W 2 um, L 1 um units (the tiler's pfet unit). The input diode's drain voltage is its own gate-source voltage, which does not move with VIN, so the input needs no cascode. An earlier sizing cascoded the input too, with the diode taken from the cascode's drain. That diode's gate-source voltage then had to hold the saturation voltages of both the mirror device and its cascode, and at fs and 85 degC, where the pfet_01v8_lvt threshold is about 0.16 V, it left 109 mV for the two margins together (37.2 mV for ``xbeta_pin`` and 71.6 mV for its cascode at 1.55 V, an ngspice operating point of that sizing), so mismatch samples pushed one or the other into triode.

One cascode gate (``pcasc``) serves every output cascode of both loops. It is the gate of a long pfet diode (``xcasc_diode``, W 0.42 um, L 8 um) from vin, whose current is set by the nfet sink ``xcasc_sink`` (W 0.42 um, L 16 um) at about a quarter of the multiplier's current. The sink mirrors the long nfet diodes ``xbeta_ncdiode1`` and ``xbeta_ncdiode2``, which a half-size copy of the multiplier's current (``xbeta_ncsrc``, W 2 um, L 4 um, cascoded by two units) feeds and whose gate is also the gate of the multiplier's nfet cascodes. Both the sink and its diodes run in strong inversion, so threshold mismatch moves the cascode gate's current far less than it would in weak inversion. The diode's gate-source voltage, 0.845 V at tt, leaves each mirror device 0.345 V of drain-source voltage against its 0.162 V of saturation voltage. An earlier bias built the cascode gate from a quarter-size replica of the mirror device, fed by a W 0.5 um, L 1 um sink off ``xbeta_in`` in weak inversion, and that sink's mismatch spread the least saturation margin with an 18 mV sigma at fs and 85 degC.

Each loop has a start-up. Four W 0.42 um, L 20 um pfets in series pull a node up (0.29 uA at tt and 1.8 V). A W 8 um detector on the loop's nfet gate pulls that node down once the loop runs, and while the node is high two W 1 um injectors pull the loop's pfet gate and the shared cascode gate low. One pull-up device of the longest modelled length still draws about 2 uA at 1.95 V, so four are used in series. The injectors do not rely on a fast VIN edge, and the 10 ms ramp of the start-up bench shows that.

Simulation hazard
-----------------

The xhigh_po model scales its body resistance by a voltage coefficient that turns the resistance negative beyond a few hundred volts across the body (about 170 V for a 14 um unit and 820 V for 90 um, worked out from the model's equations). ngspice's Newton steps can reach that region from a correct point and settle on a false one, which DC sweeps of an earlier sizing showed at single points (for example, vref 20 mV low at 28 degC in ss, with 92 kV on the 90 um resistor). The cell guards against it in two ways. Each resistor is made of long units in parallel (four of L 56 um for the multiplier, two of L 180 um for the source). Two dummy transistors with drain and source on each resistor node hold the node between a diode drop below gnd and a diode drop above vin: a pfet with its gate and well at vin (``xbeta_clamp``, ``xvgs_clamp``) and an nfet with its gate and body at gnd (``xbeta_clampn``, ``xvgs_clampn``). The nfet clamps came last. Without them, one mismatch sample at ff with resistors low, -20 degC and VIN 1.55 V settled with ``beta_res`` at -19.4 V and the supply drawing 296 uA.

On the final netlist, with signoff's ngspice settings, DC sweeps of temperature from -20 to 85 degC in 1 and 0.7 degC steps at VIN 1.55, 1.8 and 1.95 V, and of VIN from 1.5 to 2.0 V in 10 mV steps at -20, 27 and 85 degC, at every corner, moved vref by at most 0.280 mV from one point to the next, and no resistor node left the range from -0.1 V to vin. That largest step is at sf, 1.8 V and -8 degC, where the point at -9 degC lies 0.07 mV off the trend, inside the solver's tolerance. The trend itself falls by at most 0.232 mV per degree, near -20 degC. Over the fifteen crossings of the process corners with resistors typical, high and low, 930 mismatch-sample runs of the vref bench at -20 degC and VIN 1.55 and 1.95 V (``signoff sim studies/vref_spread/spread.toml vref --schematic --samples 30 --corner ... --at vdd=1.55,1.95 --at temp=-20``) and 2700 of the device bench at both supply ends and -20, 27 and 85 degC showed no false point. Note that two xhigh_po units in series, with nothing else on the node between them, gave a false point with 2e15 V on that node at the first operating point of an earlier sizing, so the layout must draw these resistors as parallel units and never as a series chain.

Ports
-----

The levels of vref come from ``signoff run signoff/supply.toml``, and the currents of nbias from the operating points named under Circuit.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Port
     - Direction
     - Function
   * - vin
     - supply
     - 1.55 to 1.95 V
   * - gnd
     - ground
     - ground and substrate
   * - vref
     - output
     - the reference, 566 to 626 mV over the corners at 27 degC, 596 mV at tt. It drives gates only, since any DC load current changes the diode's current.
   * - nbias
     - output
     - the gate of the diode ``xbias``, an nfet_01v8_lvt of W 2 um and L 1 um (the tiler's nfet unit) carrying one copy of the source's current, 0.668 uA at tt and 27 degC, 0.55 to 0.77 uA over the corners from -20 to 85 degC, simulated without the body's temperature coefficient. Mirror the amplifier tails and the 15 uA bleeder from it with the same unit, which gives about 22 units for the bleeder. It drives gates only.

Devices
-------

Currents are at tt, 27 degC and VIN 1.8 V, from an ngspice operating point of the netlist run outside signoff. Every device is written as the units that the layout will draw, repeated as instances at the unit's W and L, because ngspice picks a model bin by W and L and a merged width would simulate a different circuit.

.. list-table::
   :header-rows: 1
   :widths: 34 16 10 10 10 20

   * - Devices
     - Type
     - W (um)
     - L (um)
     - Count
     - Current each (uA)
   * - xbeta_in
     - nfet_01v8_lvt
     - 2
     - 1
     - 1
     - 0.677
   * - xbeta_out1 to 8, xbeta_casc1 to 8
     - nfet_01v8_lvt
     - 2
     - 1
     - 8 + 8
     - 0.086
   * - xbeta_r1 to 4
     - res_xhigh_po
     - 0.35
     - 56
     - 4 in parallel
     - 0.172
   * - xbeta_pin, xbeta_pout, xsum_beta1 to 4
     - pfet_01v8_lvt
     - 4
     - 4
     - 6
     - 0.677 to 0.688
   * - xvgs_pin, xvgs_pout, xsum_vgs, xbias_p
     - pfet_01v8_lvt
     - 4
     - 4
     - 4
     - 0.667 to 0.679
   * - xbeta_pcout1 to 4, xvgs_pcout1 to 4, xsum_betac1_1 to xsum_betac4_4, xsum_vgsc1 to 4, xbias_pc1 to 4
     - pfet_01v8_lvt
     - 2
     - 1
     - 4 for each of 8 copies
     - 0.167 to 0.169
   * - xbeta_ncsrc, xbeta_ncsrcc1 to 2
     - pfet_01v8_lvt
     - 2 / 2
     - 4 / 1
     - 1 + 2
     - 0.372 / 0.186
   * - xbeta_ncdiode1 to 2
     - nfet_01v8_lvt
     - 0.42
     - 16
     - 2
     - 0.186
   * - xcasc_diode, xcasc_sink
     - pfet / nfet_01v8_lvt
     - 0.42 / 0.42
     - 8 / 16
     - 1 + 1
     - 0.188
   * - xvgs_sense
     - nfet_01v8_lvt
     - 4
     - 1
     - 1
     - 0.667
   * - xvgs_follow1 to 15
     - nfet_01v8_lvt
     - 2
     - 1
     - 15
     - 0.045
   * - xvgs_r1 to 2
     - res_xhigh_po
     - 0.35
     - 180
     - 2 in parallel
     - 0.339
   * - xref
     - nfet_01v8_lvt
     - 4
     - 4
     - 1
     - 3.37
   * - xbias
     - nfet_01v8_lvt
     - 2
     - 1
     - 1
     - 0.668
   * - xbeta_up1 to 4, xvgs_up1 to 4
     - pfet_01v8_lvt
     - 0.42
     - 20
     - 4 + 4
     - 0.285
   * - xbeta_detect, xvgs_detect
     - nfet_01v8_lvt
     - 8
     - 1
     - 2
     - 0.285
   * - xbeta_kick, xbeta_kickc, xvgs_kick, xvgs_kickc
     - nfet_01v8_lvt
     - 1
     - 1
     - 4
     - off (below 1 pA)
   * - xbeta_clamp, xvgs_clamp
     - pfet_01v8_lvt
     - 0.42
     - 0.35
     - 2
     - none (drain and source joined)
   * - xbeta_clampn, xvgs_clampn
     - nfet_01v8_lvt
     - 0.42
     - 0.15
     - 2
     - none (drain and source joined)

The supply current is 7.88 uA at tt (7.8825 uA in ``signoff run signoff/supply.toml``), of which the reference diode takes 3.37 uA, the two loops 2.71 uA, the bias output 0.67 uA, the two start-ups 0.57 uA and the cascode biases 0.56 uA. The multiplier's current checks against the hand figure: n Ut ln 8 over 103 kohm with n = 1.32 gives the 71.0 mV that the operating point shows. Every pfet sits in the n-well at vin, so the layout needs no well of its own for the bias.

Benches
-------

``benches/vref.sp`` prints the supply current at the corner's own supply and temperature, the drift over a DC sweep from -20 to 85 degC in 5 degC steps (``drift_mv``, the reference_drift row), the level at 27 degC (``vref_mv``), the DC line sensitivity from VIN 1.55 to 1.95 V (``line_dc_mv_per_v``) and the line sensitivity from an AC run at 1 kHz (``line_1k_mv_per_v``). ngspice solves every point of a temperature sweep afresh, by gmin stepping, so in 1 degC steps the sweep set the run time (13.8 s for a run at tt on one core, 3.8 s in 5 degC steps). The 5 degC steps give the same drift to the digits printed at six of the seven corners, and 7.709 mV against 7.713 mV at fs_res_low, whose curve peaks inside the range. The line sweep solves only its two ends, which gave the line sensitivity of 0.05 V steps within 1e-6 mV/V at the seven corners and on two samples at fs and 85 degC (ngspice runs of the decks that signoff wrote, outside signoff). ``benches/vref_startup.sp`` ramps VIN to 1.55 V in 1 us or 10 ms from 0 V on every node with no nodesets, and prints the signed worst difference between vref and the same deck's DC operating point from 1 ms to 2 ms after the ramp (``vref_error_mv``). ``benches/vref_startup.sp`` integrates with Gear's method, because the trapezoidal rule rang by about 2 mV from step to step on the slow tail at a 2 us step. ``benches/vref_op.sp`` prints the least VDS over VDSAT of every mirror, cascode and diode device (``saturation_margin_mv``, with the device named in the log) and the larger start-up pull-up current (``startup_ua``). It reads devices by their schematic names, so it runs on the schematic only.

The own rows of ``signoff/supply.toml`` hold these figures.

.. list-table::
   :header-rows: 1
   :widths: 24 36 16 24

   * - Row
     - Figure
     - Limit
     - Where
   * - vref_line_dc
     - vref.line_dc_mv_per_v
     - at most 1.4 mV/V
     - corners at 27 degC, 1.8 V
   * - vref_line_1k
     - vref.line_1k_mv_per_v
     - at most 1.4 mV/V
     - corners at 27 degC, 1.8 V
   * - vref_current
     - vref.iq_ua
     - at most 12 uA
     - corners at 27 degC, 1.8 V
   * - vref_startup_settles
     - vref_startup.vref_error_mv
     - -1 to 1 mV
     - corners, -20 and 27 degC, 1 us and 10 ms ramps to 1.55 V
   * - vref_saturation
     - vref_op.saturation_margin_mv
     - at least 20 mV
     - corners, -20, 27 and 85 degC, 1.55 and 1.95 V
   * - vref_startup_current
     - vref_op.startup_ua
     - at most 1 uA
     - corners, -20, 27 and 85 degC, 1.55 and 1.95 V
   * - vref_saturation_mismatch
     - vref_op.saturation_margin_mv
     - at least 20 mV
     - 30 samples at tt, fs and ff, -20, 27 and 85 degC, 1.55 and 1.95 V
   * - vref_line_dc_mismatch
     - vref.line_dc_mv_per_v
     - at most 1.4 mV/V
     - 30 samples at fs, 85 degC, 1.55 V
   * - vref_line_1k_mismatch
     - vref.line_1k_mv_per_v
     - at most 1.4 mV/V
     - 30 samples at fs, 85 degC, 1.55 V

Results
-------

The figures below come from ``signoff run signoff/supply.toml`` on the schematic, at 27 degC and VIN 1.8 V unless a row says otherwise. Besides the five corners of the specification, the configuration holds two crossings of a process corner with the resistor corner, fs with resistors low and sf with resistors high, which give the highest and the lowest level. The Drift column is simulated without the body's temperature coefficient.

.. list-table::
   :header-rows: 1
   :widths: 14 14 12 18 18 14

   * - Corner
     - vref (mV)
     - Drift (mV)
     - Line, DC (mV/V)
     - Line, 1 kHz (mV/V)
     - Current (uA)
   * - tt
     - 595.8
     - 15.12
     - 0.610
     - 0.596
     - 7.88
   * - ss
     - 617.5
     - 14.16
     - 0.603
     - 0.587
     - 7.87
   * - ff
     - 574.2
     - 15.87
     - 0.613
     - 0.599
     - 7.92
   * - sf
     - 566.0
     - 15.95
     - 0.658
     - 0.642
     - 7.50
   * - fs
     - 625.8
     - 13.72
     - 0.561
     - 0.547
     - 8.27
   * - fs_res_low
     - 643.1
     - 7.71
     - 0.571
     - 0.555
     - 9.77
   * - sf_res_high
     - 552.5
     - 20.47
     - 0.649
     - 0.633
     - 6.48

The five corners span -5.0 % to +5.0 % of the tt level. In the same run the start-up bench gave at most 0.0561 mV in all 28 cases (ss, 27 degC, both ramps), so both ramps settle well inside the 1 mV row. The larger start-up current was 0.507 uA at most (ff, -20 degC, 1.95 V). The least VDS over VDSAT over the 42 cases of the saturation row was 74.2 mV (``xvgs_pcout1``, fs_res_low, -20 degC, 1.55 V). Over the mismatch samples it was 80.9 mV in the 540 runs of vref_saturation_mismatch (fs, -20 degC, 1.55 V, sample 15) and 43.4 mV in the 360 runs of vref_saturation_resistors (fs_res_low, -20 degC, 1.55 V, sample 15). On the 30 samples at fs, 85 degC and 1.55 V the line sensitivity was at most 0.570 mV/V DC and 0.626 mV/V at 1 kHz. The ``vref_no_kick`` fault, which leaves out the four injectors, fails the start-up row in 11 of the 28 cases, by up to -443.8 mV (sf, 1 us ramp, 27 degC), while the operating point still finds the running state. That is the failure that the start-up bench exists to catch. In the other 17 cases leakage alone starts both loops. Plain ngspice transients of the netlist outside signoff, a 100 ms ramp to 1.55 V, a dip from 1.8 V to 0.9 V for 10 us, and a staircase of 0.8, 1.2 and 1.55 V in 1 ms steps, at every corner and at -20, 27 and 85 degC, each brought vref back within 1 mV of the same case's operating point within 2 ms of the last step.

Note that the line sensitivity is higher than with the first sizing (0.38 to 0.50 mV/V), because a plain-diode input no longer moves its drain with the outputs'. The output cascodes' drain-induced barrier lowering moves each mirror output's drain by about 21 mV/V at tt (an ngspice operating point at VIN 1.55 and 1.95 V), and the input diode's drain stays where it is. In ngspice operating-point probes of an intermediate sizing, output cascodes of eight units instead of four lowered the line sensitivity by about 11 %. They were not taken, because the rows hold with more than 50 % margin at four units and eight would double the cascodes' area.

Mismatch and resistor corners
-----------------------------

``signoff sim signoff/supply.toml vref --schematic --corner tt --samples 30 --at vdd=1.8 --at temp=27`` gave, over the 30 samples, vref from 575.99 to 610.22 mV with a standard deviation of 6.42 mV, drift from 13.42 to 16.58 mV, line sensitivity at most 0.688 mV/V DC and 0.672 mV/V at 1 kHz, and supply current from 6.72 to 8.97 uA. The same command gave a sigma of 5.88 mV on the first sizing. The 1:8 pair's threshold mismatch dominates it, because it moves the multiplier's 71 mV.

``signoff sim studies/vref_spread/spread.toml vref --schematic`` crosses the five process corners with resistors high and low at 27 degC and VIN 1.8 V. The level spans 552.45 mV (sf, resistors high, -7.27 %) to 643.13 mV (fs, resistors low, +7.95 %). Both loops set their currents through res_xhigh_po, so the resistor corner alone moves vref by about -13.7 mV and +17.2 mV at every process corner. The drift reaches 20.47 mV and the supply current 9.77 uA in those crossings. studies/vref_spread gives the whole table, and shows that a weaker-inversion diode, which would lower that sensitivity, costs the drift row. With three sigma of this mismatch and of the amplifier's offset added in quadrature, the trim must cover -10.77 % to +11.45 %, and studies/trim_range sizes the divider to -12.507 % to +11.757 %.

The probe that first showed the reference losing saturation on samples is repeated by these commands, each on 30 samples:

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Command
     - First sizing
     - This netlist
   * - ``signoff sim signoff/supply.toml vref_op --schematic --corner fs --samples 30 --at vdd=1.55 --at temp=85``
     - -13.1 mV least margin
     - 121.5 mV
   * - the same at ff, ``--at vdd=1.95 --at temp=85``
     - -5.5 mV
     - 149.5 mV
   * - the same at fs, ``--at vdd=1.55 --at temp=-20``
     - -5.8 mV
     - 80.9 mV
   * - ``signoff sim signoff/supply.toml vref --schematic --corner fs --samples 30 --at vdd=1.55 --at temp=85``
     - 2.24 mV/V at 1 kHz, 1.78 mV/V DC
     - 0.626 mV/V at 1 kHz, 0.570 mV/V DC

The same configuration with ``--samples 30 --corner`` naming all fifteen corners, ``--at vdd=1.55,1.95`` and ``--at temp=-20,27,85`` runs the device bench on 2700 samples. Its least saturation margin was 43.4 mV (fs with resistors low, -20 degC, 1.55 V), with a sample sigma of 14.3 mV there against 4 to 10 mV at the five plain corners. The vref bench on 930 samples of the fifteen corners at -20 degC and VIN 1.55 and 1.95 V gave line sensitivity at most 0.874 mV/V DC and 0.969 mV/V at 1 kHz (sf with resistors low, 1.55 V) and supply current at most 10.79 uA (fs with resistors low, 1.95 V). The vref bench on 30 samples at each of the five resistors-low corners at 85 degC and VIN 1.95 V (``--corner fs_res_low,ff_res_low,tt_res_low,ss_res_low,sf_res_low --at vdd=1.95 --at temp=85``) gave at most 11.90 uA (fs), under the 12 uA of the vref_current row but by only 0.1 uA. That row holds at 27 degC and 1.8 V, where the same corner gives 9.77 uA.

Corner crossings
----------------

The reference was run once at VIN 1.55 V and -20 degC in ss and sf, with ``signoff sim signoff/supply.toml vref --corner ss --at vdd=1.55 --at temp=-20 --schematic``, the same for ``vref_op`` and the same for sf. The vref column is the bench's 27 degC level at VIN 1.55 V. The operating point at -20 degC gives 574.9 mV in sf.

.. list-table::
   :header-rows: 1
   :widths: 10 16 18 14 22 20

   * - Corner
     - vref (mV)
     - Line, 1 kHz (mV/V)
     - Drift (mV)
     - Least VDS - VDSAT (mV)
     - Device
   * - ss
     - 617.4
     - 0.762
     - 14.12
     - 125.5
     - xbeta_out1
   * - sf
     - 565.9
     - 0.818
     - 15.91
     - 109.6
     - xbeta_out1

Every device stays in saturation there. Note that the amplifier budget assumed 0.55 V of reference at sf and -20 degC, and the reference gives 574.9 mV there, which leaves the amplifier's input chain about 25 mV less headroom at VIN 1.55 V than that budget.
