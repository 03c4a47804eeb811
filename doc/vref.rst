Reference
=========

The reference cell ``vref`` (``netlist/vref.spice``) gives the regulator its 0.6 V input and the bias current that the amplifier tails and the bleeder mirror. It follows the threshold-voltage reference of "A Cryogenic Voltage Regulator with Integrated Voltage Reference in 22 nm FDSOI Technology" (Section III-A and Fig. 2). A beta multiplier and a self-biased gate-source voltage source each feed copies of their current into one diode-connected nfet_01v8_lvt, and the diode's gate-source voltage is vref. The cell holds nfet_01v8_lvt, pfet_01v8_lvt and res_xhigh_po devices only, and no layout is drawn yet.

Circuit
-------

The operating figures in this section and in the device table come from ngspice operating points and DC sweeps of ``netlist/vref.spice`` on libs.tech/combined with signoff's ngspice start-up settings, run outside signoff, at tt unless a corner is named.

The beta multiplier is a 1:8 pair of W 2 um, L 1 um units (``xbeta_in`` and ``xbeta_out1`` to ``xbeta_out8``) with 103 kohm in the source of the eight-unit side. It runs in weak inversion, so its current is about n Ut ln 8 over the resistor (71.9 mV across 103 kohm, 0.697 uA at tt and 27 degC). The current rises by about 35 % from -20 to 85 degC, because Ut rises and the resistor falls by 0.25 %/K. The eight-unit side is cascoded (``xbeta_casc1`` to ``xbeta_casc8``), because its drain sits on the pfet mirror's gate and would otherwise move with VIN. Without that cascode, an early version of the multiplier changed its current by 6 % over the supply range.

The gate-source voltage source holds the gate-source voltage of ``xvgs_sense`` across 664 kohm through the follower ``xvgs_follow``, which gives 0.68 uA. Its current falls by about 17 % from -20 to 85 degC.

Four copies of the multiplier's current and one of the source's current flow into the reference diode ``xref`` (W 4 um, L 4 um), 3.47 uA at tt. The strongly rising multiplier current lifts the diode's gate-source voltage as its threshold falls, which is why the multiplier has four copies and the source one. The ratio and the diode size set both the level and the drift. A larger multiplier share flattens the drift further but raises vref, and the amplifier's input headroom at VIN 1.55 V cannot afford much more level.

Every pfet branch is a low-voltage cascode. The main devices are W 4 um with L 4 um in the multiplier's branches and L 8 um in the source's, and every cascode is W 8 um, L 1 um. Each loop makes its own cascode gate at a quarter of its current. The multiplier's is a quarter-size replica of its main device (``xbeta_pcreplica``, W 1 um, L 4 um) stacked over a W 8 um diode in its own n-well (``xbeta_pcdiode``), so the main devices keep a drain-source voltage that follows their gate-source voltage over temperature. A single long diode held that voltage nearly fixed, and the input-side cascode then left saturation at 85 degC in ff and fs by up to 83 mV. The source's cascode gate comes from a long pfet diode (``xvgs_pcdiode``, W 0.42 um, L 11 um). The multiplier's nfet cascodes take their gate from an nfet diode (W 0.42 um, L 8 um) fed by a half-current pfet copy.

Each loop has a start-up. Four W 0.42 um, L 20 um pfets in series pull a node up (0.29 uA at tt and 1.8 V). A W 8 um detector on the loop's nfet gate pulls that node down once the loop runs, and while the node is high two W 1 um injectors pull the loop's pfet gate and cascode gate low. One pull-up device of the longest modelled length still draws about 2 uA at 1.95 V, so four are used in series. The injectors do not rely on a fast VIN edge, and the 10 ms ramp of the start-up bench shows that.

Simulation hazard
-----------------

The xhigh_po model scales its body resistance by a voltage coefficient that turns the resistance negative beyond a few hundred volts across the body (about 170 V for a 14 um unit and 820 V for 90 um, worked out from the model's equations). ngspice's Newton steps can reach that region from a correct point and settle on a false one, which DC sweeps of an earlier sizing showed at single points (for example, vref 20 mV low at 28 degC in ss, with 92 kV on the 90 um resistor). The cell avoids it in two ways. Each resistor is made of long units in parallel (four of L 56 um for the multiplier, two of L 180 um for the source), and a dummy pfet with drain and source on the resistor node and its gate and well at vin holds the node within a diode drop of vin. On an earlier sizing of this cell, either measure alone still left single false points, and both together gave none in temperature sweeps of 0.5 to 1.3 degC steps. On the final netlist, with signoff's ngspice settings, DC sweeps of temperature from -20 to 85 degC in 1 and 0.7 degC steps at VIN 1.55, 1.8 and 1.95 V, and of VIN from 1.5 to 2.0 V in 10 mV steps at -20, 27 and 85 degC, at every corner, moved vref by at most 0.244 mV from one point to the next. Note that two xhigh_po units in series, with nothing else on the node between them, gave a false point with 2e15 V on that node at the first operating point of an earlier sizing, so the layout must draw these resistors as parallel units and never as a series chain.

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
     - the reference, 569 to 627 mV over the corners at 27 degC, 598 mV at tt. It drives gates only, since any DC load current changes the diode's current.
   * - nbias
     - output
     - the gate of the diode ``xbias``, an nfet_01v8_lvt of W 2 um and L 1 um (the tiler's nfet unit) carrying one copy of the source's current, 0.680 uA at tt and 27 degC, 0.56 to 0.79 uA over the corners from -20 to 85 degC. Mirror the amplifier tails and the 15 uA bleeder from it with the same unit, which gives about 22 units for the bleeder. It drives gates only.

Devices
-------

Currents are at tt, 27 degC and VIN 1.8 V, from an ngspice operating point of the netlist run outside signoff.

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
     - 0.697
   * - xbeta_out1 to 8, xbeta_casc1 to 8
     - nfet_01v8_lvt
     - 2
     - 1
     - 8 + 8
     - 0.087
   * - xbeta_r1 to 4
     - res_xhigh_po
     - 0.35
     - 56
     - 4 in parallel
     - 0.174
   * - xbeta_pin, xbeta_pout, xsum_beta1 to 4
     - pfet_01v8_lvt
     - 4
     - 4
     - 6
     - 0.697
   * - xbeta_pcin, xbeta_pcout, xsum_betac1 to 4
     - pfet_01v8_lvt
     - 8
     - 1
     - 6
     - 0.697
   * - xbeta_pcreplica, xbeta_pcdiode, xbeta_pcsink
     - pfet / pfet / nfet_01v8_lvt
     - 1 / 8 / 0.5
     - 4 / 1 / 1
     - 1 + 1 + 1
     - 0.206
   * - xbeta_ncsrc, xbeta_ncsrcc, xbeta_ncdiode
     - pfet / pfet / nfet_01v8_lvt
     - 2 / 4 / 0.42
     - 4 / 1 / 8
     - 1 + 1 + 1
     - 0.384
   * - xvgs_sense, xvgs_follow
     - nfet_01v8_lvt
     - 4 / 10
     - 1
     - 1 + 1
     - 0.679
   * - xvgs_r1 to 2
     - res_xhigh_po
     - 0.35
     - 180
     - 2 in parallel
     - 0.340
   * - xvgs_pin, xvgs_pout, xsum_vgs, xbias_p
     - pfet_01v8_lvt
     - 4
     - 8
     - 4
     - 0.68
   * - xvgs_pcin, xvgs_pcout, xsum_vgsc, xbias_pc
     - pfet_01v8_lvt
     - 8
     - 1
     - 4
     - 0.68
   * - xvgs_pcdiode, xvgs_pcsink
     - pfet / nfet_01v8_lvt
     - 0.42 / 1
     - 11 / 1
     - 1 + 1
     - 0.129
   * - xref
     - nfet_01v8_lvt
     - 4
     - 4
     - 1
     - 3.47
   * - xbias
     - nfet_01v8_lvt
     - 2
     - 1
     - 1
     - 0.680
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

The supply current is 8.19 uA at tt, of which the reference diode takes 3.47 uA, the two loops 2.75 uA, the cascode biases 0.72 uA, the bias output 0.68 uA and the two start-ups 0.57 uA. The multiplier's current checks against the hand figure: n Ut ln 8 over 103 kohm with n = 1.33 gives the 71.9 mV that the operating point shows. Note that ``xbeta_pcdiode`` sits in an n-well of its own, tied to its source, which the layout must draw.

Benches
-------

``benches/vref.sp`` prints the supply current at the corner's own supply and temperature, the drift over a DC sweep from -20 to 85 degC in 1 degC steps (``drift_mv``, the reference_drift row), the level at 27 degC (``vref_mv``), the DC line sensitivity from VIN 1.55 to 1.95 V (``line_dc_mv_per_v``) and the line sensitivity from an AC run at 1 kHz (``line_1k_mv_per_v``). ``benches/vref_startup.sp`` ramps VIN to 1.55 V in 1 us or 10 ms from 0 V on every node with no nodesets, and prints the signed worst difference between vref and the same deck's DC operating point from 1 ms to 2 ms after the ramp (``vref_error_mv``). It integrates with Gear's method, because the trapezoidal rule rang by about 2 mV from step to step on the slow tail at a 2 us step. ``benches/vref_op.sp`` prints the least VDS over VDSAT of every mirror, cascode and diode device (``saturation_margin_mv``, with the device named in the log) and the larger start-up pull-up current (``startup_ua``). It reads devices by their schematic names, so it runs on the schematic only.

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

Results
-------

The figures below come from ``signoff run signoff/supply.toml`` on the schematic, at 27 degC and VIN 1.8 V unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 10 14 14 18 18 14

   * - Corner
     - vref (mV)
     - Drift (mV)
     - Line, DC (mV/V)
     - Line, 1 kHz (mV/V)
     - Current (uA)
   * - tt
     - 598.2
     - 16.45
     - 0.388
     - 0.373
     - 8.19
   * - ss
     - 620.4
     - 15.56
     - 0.387
     - 0.371
     - 8.16
   * - ff
     - 576.3
     - 17.21
     - 0.400
     - 0.385
     - 8.24
   * - sf
     - 569.4
     - 17.25
     - 0.377
     - 0.364
     - 7.88
   * - fs
     - 627.4
     - 14.92
     - 0.497
     - 0.470
     - 8.49

The corners span -4.8 % to +4.9 % of the tt level, inside the 5 % that the trim budget assumes. In the same run the start-up bench gave at most 0.0005 mV in all 20 cases, so both ramps settle well inside the 1 mV row. The larger start-up current was 0.507 uA at most (ff, -20 degC, 1.95 V). The least VDS over VDSAT over the 30 cases of the saturation row was 34.1 mV (``xbeta_pcin``, ff, 85 degC, 1.95 V), and 42.1 mV from -20 to 27 degC (fs, -20 degC, 1.55 V). The ``vref_no_kick`` fault, which leaves out the four injectors, fails the start-up row in all 20 cases, by -17.5 to -483.5 mV, while the operating point still finds the running state. That is the failure that the start-up bench exists to catch.

``signoff sim signoff/supply.toml vref --corner tt --samples 30 --schematic`` gave, over the 30 mismatch samples and the nominal run, vref 597.5 mV mean with a standard deviation of 5.78 mV (581.0 to 613.5 mV), drift 14.9 to 17.9 mV, DC line sensitivity 0.355 to 0.453 mV/V, line sensitivity at 1 kHz at most 0.432 mV/V and supply current 7.21 to 9.14 uA. Every sample meets the rows of the vref bench, and no sample's temperature sweep showed a false point. The start-up and device benches were not run on the samples.

Corner crossings
----------------

The reference was run once at VIN 1.55 V and -20 degC in ss and sf, with ``signoff sim signoff/supply.toml vref --corner ss --at vdd=1.55 --at temp=-20 --schematic``, the same for ``vref_op`` and the same for sf. The vref column is the bench's 27 degC level at VIN 1.55 V. The operating point at -20 degC gives 578.9 mV in sf.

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
     - 620.3
     - 0.489
     - 15.56
     - 51.0
     - xvgs_pout
   * - sf
     - 569.3
     - 0.463
     - 17.25
     - 71.6
     - xvgs_pout

Every device stays in saturation there. Note that the amplifier budget assumed 0.55 V of reference at sf and -20 degC, and the reference gives 578.9 mV there, which leaves the amplifier's input chain about 29 mV less headroom at VIN 1.55 V than that budget.
