Regulator
=========

The regulator closes a loop around the reference (doc/vref.rst) and gives the wake-up receiver its 1.2 V supply. It follows the regulator of "A Cryogenic Voltage Regulator with Integrated Voltage Reference in 22 nm FDSOI Technology" (Section III and Fig. 6): level-shifting source followers in front of a differential first stage, a second stage that drives the gate of an NMOS pass device, and a resistive feedback divider. Four cells make it up, each a hand-written schematic listed in ``signoff/supply.toml`` with ``layout = ""``:

.. list-table::
   :header-rows: 1
   :widths: 16 30 54

   * - Cell
     - Netlist
     - Contents
   * - erramp
     - ``netlist/erramp.spice``
     - followers, first stage with resistive common-mode feedback, second stage, Miller capacitor and nulling resistor
   * - passdev
     - ``netlist/passdev.spice``
     - native pass device, p-well select, 15 uA bleeder
   * - divider
     - ``netlist/divider.spice``
     - top and bottom resistors, 31-segment string with 32 taps, five-level switch tree, five inverters; typed out by ``tools/divider_netlist.tcl``
   * - cout
     - ``netlist/cout.spice``
     - 56 cap_mim_m3_1 units of 30 um by 30 um, 101.8 pF at tt
   * - supply
     - ``netlist/supply.spice``
     - the whole block: vref, erramp, passdev, divider and cout

No layout is drawn yet. The benches whose rows hold a trimmed output (trim, load, psrr, dropout, settle, startup, step and noise) first run the trim search described below. The iq, loop and slew benches hold trim code 16 (trim4 high, the others low), which gives 1.2 V only where the reference sits at its tt level.

Circuit
-------

The operating figures in this section and in the device tables come from an ngspice operating point of ``netlist/supply.spice`` at tt, 27 degC, VIN 1.8 V and 1 mA of load, on libs.tech/combined with signoff's ngspice start-up settings, run outside signoff.

Error amplifier
~~~~~~~~~~~~~~~

vref (596 mV at tt) and the feedback node fb are too low for an NMOS pair at VIN 1.55 V, so each goes through a pfet source follower that lifts it by about 0.38 V (``ref_shift`` and ``fb_shift``, 0.978 V). Each follower is eight W 2 um, L 1 um units (the tiler's pfet unit) in weak inversion, 0.100 uA each, with the body at the follower's own source. A body at vin would add about 0.1 V to the shift, which the input chain cannot afford at VIN 1.55 V. Each follower is fed by one pfet_01v8_lvt of W 4 um and L 4 um (``xshift_refsrc``, ``xshift_fbsrc``, 0.80 uA) from ``pbias``. ``pbias`` is a W 4 um, L 4 um pfet diode fed by one nfet unit (``xbias_sink``) on the reference's ``nbias``.

The first stage is a pair of two nfet units a side (``xpair_ref1`` and 2, ``xpair_fb1`` and 2, 0.33 uA each) over a tail of two nfet units on ``nbias`` (1.32 uA). Each side has four W 4 um, L 4 um pfet loads whose gates sit on ``cm``, the midpoint of two res_xhigh_po_0p35 bodies of L 272 um (about 2 Mohm each) between the two outputs. The resistors set the common mode of ``first`` and ``first_b`` at the loads' gate voltage, 1.30 V at tt, and leave the differential gain to the pair's gm and the resistors.

The second stage is sixteen W 4 um, L 4 um pfets (``xdrive1`` to 16) with their gates on ``first``, and a sink of four nfet units on ``nbias`` cascoded by four nfet units whose gate is ``ref_shift`` (``xsink_casc1`` to 4). The drive units equal the load units, so at balance the sixteen carry four times the tail current, 2.61 uA, which the four sink copies take. A cascode of ``xbias_sink`` from the same ``ref_shift`` closed a bias loop through ``pbias`` that ngspice's gmin stepping could not solve, so that copy is plain and runs about 20 % above the others; it only sets the followers' current.

The Miller capacitor is two cap_mim_m3_1 of 30 um by 30 um (``xmiller1`` and 2, 3.64 pF together, the unit of the output array, whose 56 units give 101.8 pF) from the gate node to ``comp``, and the nulling resistor ``xnull`` (res_xhigh_po_0p35, L 5.5 um) joins ``comp`` to ``first``. A MOS capacitor could not serve here: at VIN 1.55 V and 5 mA the gate node and ``first`` sit within 0.1 V of each other.

The amplifier draws 6.3 uA at tt and 1.8 V: 0.80 uA in ``pbias``, 1.60 uA in the followers, 1.32 uA in the tail and 2.61 uA in the second stage, against a budget of 18 uA.

Pass device and bleeder
~~~~~~~~~~~~~~~~~~~~~~~

The pass device ``xpass`` is a native nfet_03v3_nvt of 60 fingers of W 10 um and L 0.5 um, written as m=60 on the kit device, because with nf ngspice 45 bins the model on the total width and finds no bin for 600 um. Its p-well is the net ``pwell``. When ``wellsel`` is high a pfet (``xwell_source``, W 0.42 um, L 0.35 um) ties it to vout, and when low an nfet (``xwell_ground``, W 0.42 um, L 0.15 um) ties it to gnd, with an inverter on vin for the complement. The deep n-well that isolates the p-well is drawn only in the layout, so nothing is tied for it here. Nineteen nfet units on ``nbias`` (``xbleed1`` to 19) sink 15.25 uA from vout at tt. At 1 mA the pass device's gate sits at 1.039 V, 0.16 V below vout.

Divider
~~~~~~~

A top resistor (one res_xhigh_po_0p69, L 120.50 um) runs from sense to tap 31, a string of 31 equal segments runs down to tap 0, and a bottom resistor (L 117.55 um) runs from tap 0 to gnd, 0.85 Mohm in all. Each segment is two res_xhigh_po_2p85 units of L 8.88 um in parallel, about 3.2 kohm. A five-level tree of 62 nfet switches (W 0.42 um, L 0.15 um) connects the tap chosen by trim4 to trim0 to fb, and five inverters on vin make the complements. VOUT falls as the code rises. At code 16 and tt fb is 0.595771 V with sense at 1.2 V, the ratio of the trim range study (studies/trim_range) to within 0.001 %. The fb node sees about 231 kohm and 198 fF, a pole at 3.47 MHz (studies/divider_points, Impedance at fb).

The plan drew each segment as two half units in series. That form reached false DC points more often than the parallel form (studies/divider_points), so the generator writes the parallel form. Its unit, L 8.88 um, is not an existing leaf, and the layout step must draw it (``buttile:cell:divider``).

Output capacitor
~~~~~~~~~~~~~~~~

``netlist/cout.spice`` is 56 cap_mim_m3_1 units of 30 um by 30 um, each its own instance, 101.8 pF at tt. buttile::mimarray already builds the same 7 by 8 array as gallery_cout.

Simulation hazard
-----------------

The res_xhigh_po model's resistance falls to zero and then turns negative some tens of volts across a body, beyond which it runs in a constant-current regime. The divider's string is long and lightly loaded, and ngspice can settle there on a false DC point: taps at tens of volts, ``cm`` near 1e8 V, vout near vin or near 0.3 V. studies/divider_points sweeps the divider alone over seven corners and still finds 11 single false sweep points, none of them at a fresh operating point, and exits with an error. Clamps on the taps, nodesets, a larger iteration limit and 200 source steps were tried on the block and did not remove the false points. A transient of 20 us from zero was not yet settled (the PSRR read 5 dB off), and one of 1 ms was.

Every regulator bench therefore solves by source stepping alone (``.options noopiter gminsteps=0``) and checks every point with ``benches/rails.inc`` against the nets listed in ``benches/solve_setup.inc``: vout, fb, the gate node, ``cm``, ``comp``, ``first``, ``first_b`` and all 32 taps must lie between 0.2 V below gnd and 0.2 V above vin. ngspice only warns when a vector does not exist, so the check reads each net's length first, and a net that the netlist lacks fails the point with the message ``rail check: no net NAME``. While a point fails, the bench solves again, first on the circuit loaded afresh by ``reset``, then by a transient from zero whose state after 1 ms is taken as the point, then by gmin stepping. After the last method fails it prints a message and no figure, so signoff fails the run. Where a point came from the transient, signoff notes that the bench's operating point converged only by ngspice's transient fallback; the rail check is what the bench holds it to, and the 1 ms transient is 50 times the 20 us that left the PSRR 5 dB off. The transient's steps are held to 1 us. On sample 10 of the trim rows at tt, where source stepping found a false point at every code, 1 us steps gave the trimmed error within 0.11 uV of 100 ns steps in 2.4 times less time (three ngspice runs of the CI deck outside signoff). ``tests/solve_nodes.tcl`` checks that every net of the list is a net of the netlists and that every bench reads it.

ngspice solves the operating point again for each ac, noise or tran analysis, and a solve that starts from a solved state can settle on a false point where a fresh solve does not. The first full signoff run with checked points showed it at two corner points of the loop bench: at tt, 1.95 V and 200 uA, the checked point was correct, and the next solve put the taps at 20 to 48 V and vout at 0.33 V, so the AC runs gave a loop gain of -240 dB and the bench printed no phase margin. On mismatch samples, 4 of 210 PSRR runs read about 0 dB in the same way. The benches first answered this by loading the circuit afresh before every solve and every analysis, and the reloads then cost more than the solves (Sign-off time). A bench now solves each point from the state that the solve before it left, with the new values set by ``alter``, and keeps the operating point of every ac and noise analysis beside it (``.options keepopinfo``), where the rail check reads it. A false point is caught where it happens, and only then is the circuit loaded afresh. The step and noise benches still reload before their analysis, because a noise analysis from the solved state once failed to converge, and the transients of the slew and step benches are checked at their first point.

A solve on the freshly loaded block and a solve from a solved state do not settle on the same point at ngspice's default gmin of 1e-12 S. At tt, VIN 1.8 V and no load VOUT differs by 78 uV, nearly all of it across the divider's top resistor, and reltol, vntol, abstol and the linear solver do not change that. The gap comes from picoampere currents in the trim multiplexer's off switches, which gmin sets, and it scales with gmin: 7.7 uV at 1e-13 S and 0.023 uV at 1e-15 S. At 1e-15 S both solves settle at 1.200493 V, 38 uV below the fresh and 116 uV below the warm point of the default gmin (studies/solve_scatter). Mixed in one figure, as when the rail check sends one of two points back to ``reset``, the two states moved the load regulation by a third of its value. ``signoff/supply.toml`` therefore sets ``gmin=1e-13`` in its [spice] options, which brings the gap to 7.7 uV, a tenth of its value at the default. ``gmin=1e-15`` closed it to 0.023 uV, but in a full sign-off run with it one trim sample at tt, VIN 1.55 V and no load found no operating point, and one reference sample at fs, -20 C and 1.95 V settled on a false point whose saturation margin read -6796 mV, so that setting is not used.

A transient from 0 V can fall into the same false state. In the first runs of the settle bench, with the trapezoidal rule and ngspice's default trtol of 7, one step just after the 1 us ramp threw several taps to tens of volts at once, and they stayed there. Five of the 56 cases failed in this way, with VOUT ending anywhere from 0 V to VIN (``signoff run signoff/supply.toml``, first settle deck). Which cases failed depended only on the step sequence. Gear integration with steps held to 2 us passed all five, but held to 10 us or to 1 us it failed another case. With trtol=1 the truncation error check refuses such a step, and every case checked so far passed on its first transient. The settle, startup and step benches therefore integrate by gear with trtol=1 (settle and startup) and check every listed node over the whole transient, within 1 V of the rails, and at its end, within 0.2 V. Settle and startup run the transient again with other step settings while a node is outside, and print nothing when every setting fails. The step bench prints nothing at once.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 14 70

   * - Port
     - Direction
     - Function
   * - vin
     - supply
     - 1.55 to 1.95 V
   * - gnd
     - ground
     - ground and substrate
   * - vout
     - output
     - 1.2 V once trimmed, 0 to 5 mA. The loop figures hold with no capacitance on vout besides the block's own MIM array. Capacitance added on vout lowers the margin at light load and has not been characterised.
   * - sense
     - input
     - the divider's top, tied to vout at the load
   * - trim0 to trim4
     - input
     - the trim code, logic levels on vin; VOUT falls as the code rises
   * - wellsel
     - input
     - high ties the pass device's p-well to vout, low to gnd

The reference's output ``vref`` and bias ``nbias`` are nets of ``supply`` (``xdut.vref`` in a bench), so benches can probe them.

Devices
-------

Currents are at tt, 27 degC, VIN 1.8 V and 1 mA of load, from the operating point named under Circuit. Every transistor is written as the units that the layout will draw, repeated as instances, because ngspice picks a model bin by W and L.

.. list-table::
   :header-rows: 1
   :widths: 34 22 8 8 8 20

   * - Devices
     - Type
     - W (um)
     - L (um)
     - Count
     - Current each (uA)
   * - xbias_sink
     - nfet_01v8_lvt
     - 2
     - 1
     - 1
     - 0.796
   * - xbias_diode, xshift_refsrc, xshift_fbsrc
     - pfet_01v8_lvt
     - 4
     - 4
     - 3
     - 0.796, 0.801, 0.801
   * - xshift_ref1 to 8, xshift_fb1 to 8
     - pfet_01v8_lvt
     - 2
     - 1
     - 16
     - 0.100
   * - xtail1, 2
     - nfet_01v8_lvt
     - 2
     - 1
     - 2
     - 0.659
   * - xpair_ref1, 2, xpair_fb1, 2
     - nfet_01v8_lvt
     - 2
     - 1
     - 4
     - 0.329
   * - xload1 to 4, xload_b1 to 4
     - pfet_01v8_lvt
     - 4
     - 4
     - 8
     - 0.165
   * - xdrive1 to 16
     - pfet_01v8_lvt
     - 4
     - 4
     - 16
     - 0.163
   * - xsink1 to 4, xsink_casc1 to 4
     - nfet_01v8_lvt
     - 2
     - 1
     - 8
     - 0.653
   * - xcmfb, xcmfb_b
     - res_xhigh_po_0p35
     - 0.35
     - 272
     - 2
     -
   * - xnull
     - res_xhigh_po_0p35
     - 0.35
     - 5.5
     - 1
     -
   * - xmiller1, 2
     - cap_mim_m3_1
     - 30
     - 30
     - 2
     -
   * - xpass
     - nfet_03v3_nvt
     - 10
     - 0.5
     - 60 (m)
     - 1017 in all
   * - xbleed1 to 19
     - nfet_01v8_lvt
     - 2
     - 1
     - 19
     - 0.803
   * - xwell_invp, xwell_source
     - pfet_01v8_lvt
     - 0.42
     - 0.35
     - 2
     -
   * - xwell_invn, xwell_ground
     - nfet_01v8_lvt
     - 0.42
     - 0.15
     - 2
     -

The units that the tiler has are the nfet and pfet units of W 2 um and L 1 um. The layout step needs new leaves for the W 4 um, L 4 um pfet, the res_xhigh_po_0p35 bodies of L 272 and 5.5 um, the res_xhigh_po_2p85 unit of L 8.88 um and the res_xhigh_po_0p69 bodies of L 120.50 and 117.55 um (``buttile:cell:erramp``, ``buttile:cell:divider``).

Loop
----

The loop has one dominant pole, set by the Miller capacitor at ``first``, and the output pole of the pass device's source follower, which moves with the load. The output pole is the pass device's gm over the output capacitor. Every loop figure holds with no capacitance on vout besides the block's own MIM array (``netlist/cout.spice``), and capacitance added on vout lowers the margin at light load by an amount that has not been characterised. From the operating points at tt and 1.8 V:

.. list-table::
   :header-rows: 1
   :widths: 30 22 24 24

   * - Load
     - Pass current (uA)
     - gm (mS)
     - Output pole (MHz)
   * - bleeder alone
     - 16.7
     - 0.411
     - 0.64
   * - 50 uA
     - 66.7
     - 1.58
     - 2.5
   * - 200 uA
     - 217
     - 4.78
     - 7.5
   * - 1 mA
     - 1017
     - 18.2
     - 28
   * - 5 mA
     - 5018
     - 54.2
     - 85

The crossover lies at 191 to 359 kHz over the corners. At tt it stays below half of the output pole even with the bleeder alone (269 kHz against 0.64 MHz), and the fb pole (3.47 MHz) lies well above it. The output pole at the other corners was not worked out; the bleeder-alone margin of at least 64 deg at every corner stands for it. A rough estimate from the pair alone, half the side's gm (7.55 uS) over the Miller capacitor times the divider ratio and the follower gain, gives about 160 kHz, while the bench gives 248 to 269 kHz at tt. The common-mode resistors account for most of the difference: ``first`` is held near still by the Miller capacitor, so ``first_b`` swings, ``cm`` follows at half its swing, and the loads on the ``first`` side return that as current, much as a mirror load would. The ``cm`` node carries the eight loads' gates (about 48 fF each) behind about 1 Mohm, which puts a pole near 0.4 MHz where this doubling fades. This estimate was not checked further, and the hand equations are still open (``buttile:handcalc``).

``benches/loop.sp`` breaks the loop with a Tian probe between vout and sense, sweeps 100 points a decade from 10 mHz to 1 GHz, and prints the phase margin at the worst 0 dB crossing, the crossover (the last fall through 0 dB), the loop gain at DC and at 1 kHz, and the margin with the bleeder as the only load. The figures at tt below come from ``signoff run signoff/supply.toml`` when the bench still swept 200 points a decade. At tt, 1.8 V and 1 mA the 100-point sweep gives the same margin (84.329 deg), crossover (261.24 kHz) and bleeder-alone margin (65.173 deg) to the digits shown (``signoff sim signoff/supply.toml loop --schematic``).

.. list-table::
   :header-rows: 1
   :widths: 14 10 16 18 14 14 14

   * - Load
     - VIN (V)
     - Margin (deg)
     - Crossover (kHz)
     - DC gain (dB)
     - 1 kHz gain (dB)
     - Bleeder alone (deg)
   * - 50 uA
     - 1.55
     - 79.5
     - 253
     - 60.9
     - 47.9
     - 66.4
   * - 50 uA
     - 1.95
     - 78.9
     - 269
     - 62.7
     - 48.4
     - 64.8
   * - 200 uA
     - 1.55
     - 83.1
     - 252
     - 60.5
     - 47.8
     - 66.4
   * - 200 uA
     - 1.95
     - 82.8
     - 269
     - 62.6
     - 48.4
     - 64.8
   * - 1 mA
     - 1.55
     - 84.5
     - 248
     - 59.4
     - 47.6
     - 66.4
   * - 1 mA
     - 1.95
     - 84.3
     - 266
     - 62.4
     - 48.3
     - 64.8
   * - 5 mA
     - 1.55
     - 84.8
     - 250
     - 56.7
     - 47.4
     - 66.4
   * - 5 mA
     - 1.95
     - 84.7
     - 259
     - 62.0
     - 48.1
     - 64.8

Over all 56 points of the phase_margin row (seven corners, four loads, two supplies) the margin is 76.37 to 85.83 deg, least at fs_res_low, 50 uA and 1.95 V, and the crossover is 190.8 kHz (sf_res_high, 5 mA, 1.55 V) to 359.4 kHz (fs_res_low, 200 uA, 1.95 V). The margin with the bleeder alone is 64.05 to 67.27 deg, least at ff and 1.95 V. The DC loop gain is 46 to 63 dB and the 1 kHz loop gain 44 to 51 dB everywhere except at fs_res_low, 5 mA and 1.55 V, where code 16 leaves vout at 1.295 V and the pass device 0.26 V of drain-source voltage: 39.7 and 39.3 dB there. The 1 kHz figure is under the plan's 49.5 dB target at most points. The psrr bench runs at the trimmed code, and the PSRR row, which that target serves, is met at every corner there (Results).

The Tian figure was checked by a second method at one point (tt, 1.8 V, 1 mA): ``studies/loop_check`` closes the loop at DC through a 1 GH inductor and breaks it for AC. The probe gave 84.329 deg at 261.24 kHz and the broken loop 84.328 deg at 261.27 kHz (``tclsh studies/loop_check/run_check.tcl``, on the benches that load the circuit afresh for every analysis), well inside the 3 deg and 10 % that the comparison allows.

Benches
-------

Every bench ties the p-well to the source unless a row sets ``wellsel=0``. The trim pins are driven from vin by the bits of the parameter ``trimcode`` through controlled sources, so they carry VIN's steps and ripple as logic on vin would.

.. list-table::
   :header-rows: 1
   :widths: 18 50 32

   * - Deck
     - Prints
     - Rows
   * - ``benches/iq.sp``
     - ``iq_ua``, the VIN current at no load. The trim4 and wellsel pins follow vin through controlled sources, so the figure is the VIN pin alone.
     - quiescent_current
   * - ``benches/load.sp``
     - vout at 0 and 5 mA and ``regulation_mv``, the magnitude of the difference
     - load_regulation
   * - ``benches/dropout.sp``
     - vout at VIN 1.8 and 1.55 V at 5 mA, ``vout_shift_pct``, ``gate_155_v``, and ``amp_saturation_mv``, the least VDS over VDSAT of the amplifier's 58 transistors at VIN 1.55 V, with the device named
     - vin_low_output, vin_low_output_well_ground (stretch), amp_saturation (own)
   * - ``benches/psrr.sp``
     - ``psrr_1k_db``, the rejection of VIN ripple at 1 kHz at 5 mA as a positive number, and ``vref_1k_db``
     - psrr_1k
   * - ``benches/loop.sp``
     - ``phase_margin_deg``, ``crossover_hz``, ``loop_gain_dc_db``, ``loop_gain_1k_db``, ``bleeder_phase_margin_deg``
     - phase_margin, phase_margin_bleeder (own)
   * - ``benches/slew.sp``
     - ``gate_slew_up_v_per_us`` and ``gate_slew_down_v_per_us``: sense is lifted 0.6 V above vout for 20 us and dropped back at 1 mA, and each slew is the slope of the gate between 20 and 80 % of its move, with the transient's steps held to 80 ns (both slews within 0.12 % of 20 ns steps at tt, ss, ff and sf_res_high, and 20 ns within 0.01 % of 5 ns at sf_res_high)
     - gate_slew_up, gate_slew_down (own)
   * - ``benches/trim.sp``
     - ``trim_code`` and ``trim_vout_v`` from the search, then ``vout_trimmed_v`` and ``vout_error_mv``, VOUT minus 1.2 V at the row's VIN and load with the code held
     - trimmed_output, trimmed_output_mismatch
   * - ``benches/settle.sp``
     - ``vout_running_v``, the running point, a DC solution of the same deck at the row's VIN and load with the code held; then ``vout_error_mv``, the worst deviation of VOUT from it between 1 and 2 ms after VIN has ramped from 0 V to 1.55 V, in a transient from 0 V on every node (``uic``, no nodesets) with the load as the resistor that draws it at 1.2 V (240 ohm for 5 mA); and ``tran_attempts``
     - startup_settles
   * - ``benches/startup.sp``
     - ``vout_final_v`` at VIN 1.8 V and 240 ohm, and ``time_us``, the time from the start of a 1 us ramp to 1.8 V until VOUT stays within 1 % of it, from 0 V on every node
     - startup_time (stretch)
   * - ``benches/step.sp``
     - ``undershoot_mv``, VOUT before the step minus its lowest point, for a load ramped from 0 to 5 mA in 1 us at VIN 1.8 V, with ``dip_time_us`` and ``vout_after_v``
     - load_step_undershoot (stretch)
   * - ``benches/noise.sp``
     - ``vout_noise_uvrms``, the output noise from 10 Hz to 100 kHz at VIN 1.8 V and 5 mA, and ``noise_1k_nv_per_rthz``
     - output_noise (stretch)

The own rows of ``signoff/supply.toml``:

.. list-table::
   :header-rows: 1
   :widths: 22 34 16 28

   * - Row
     - Figure
     - Limit
     - Where
   * - phase_margin_bleeder
     - loop.bleeder_phase_margin_deg
     - at least 45 deg
     - corners, 1.55 and 1.95 V, the four loads of phase_margin
   * - amp_saturation
     - dropout.amp_saturation_mv
     - at least 20 mV
     - corners at -20, 27 and 85 degC
   * - gate_slew_up, gate_slew_down
     - slew.gate_slew_up_v_per_us, slew.gate_slew_down_v_per_us
     - at least 0.2 V/us
     - corners
   * - amp_saturation_mismatch
     - dropout.amp_saturation_mv
     - at least 20 mV
     - 30 samples at fs_res_low, -20 degC
   * - gate_slew_up_mismatch, gate_slew_down_mismatch
     - slew.gate_slew_up_v_per_us, slew.gate_slew_down_v_per_us
     - at least 0.2 V/us
     - 30 samples at sf_res_high

``tests/supply_benches.tcl``, ``tests/loop_benches.tcl``, ``tests/start_benches.tcl`` and ``tests/stretch_benches.tcl`` run every deck on stand-in cells whose figures can be worked out by hand, with cases just past each limit, worsts in both orders, misnamed and garbled cells, a divider tap outside the rails, which must make each deck solve three times and print nothing, and transients that leave the rails, which the settle, startup and step benches must refuse. ``tests/trim_search.tcl`` checks the trim search against a sweep of all 32 codes (Trim search). ``tests/amp_saturation.tcl`` checks the saturation figure against node voltages read at two points.

Trim search
-----------

``benches/trim_search.inc`` is the trim search, in ngspice control language, and every bench that needs a trimmed output includes it between its control blocks, before its first analysis. It runs at VIN 1.8 V and no load, at the run's own temperature and mismatch sample. VOUT falls as the code rises, and the search returns the code that a binary search from trim4 down returns, the highest code whose VOUT is at or above 1.2 V (code 0 when none is). That code is then compared with both neighbours, and the search returns the lowest of the three codes whose VOUT lies within 0.1 mV of the one closest to 1.2 V. That is the tie rule of the exhaustive sweep of the calibration step too, so with two shorted taps both give the same code.

The search does not set the bits one by one. Its first solve, at code 16 on the freshly loaded circuit, predicts the code from the tap voltages: the loop holds the selected tap at the reference, so VOUT at code c is VOUT at code 16 times tap 16 over tap c, and the prediction is the highest code where that is at or above 1.2 V. The search then solves the predicted code and the one above it, and walks one code at a time until two neighbouring codes straddle 1.2 V, which makes them the binary search's code and the next. A wrong prediction costs a solve for each step of the walk but never changes the code. The code below the pair, whose VOUT is higher still, is solved only where the taps put its VOUT less than 1 mV above that of the pair's lower code. Further up it can be neither the code closest to 1.2 V nor within the 0.1 mV of the tie rule, and its VOUT is taken from the taps; the search then prints ``trim search: code N taken from the taps``. One code step moves VOUT by about 9 mV (Results). The first solve also stands for code 16, so the search does not solve code 16 again. That solve starts from the freshly loaded circuit and the others from a solved state, which at the sign-off's gmin puts them up to 7.7 uV apart (Simulation hazard), far under the 0.1 mV of the tie rule. Every other code is solved from the state that the solve before it left, with the trim pins set by ``alter`` on their controlled sources, and checked against the rails as in every bench. VOUT under 0.6 V at a code, a dead state that the DC solution can find, fails the check too.

The search alters ``trimcode`` to the chosen code and sets the trim pins to it, gives the bench back the row's VIN and load, and prints ``trim_code``, ``trim_vout_v`` and ``trim_solves``. It takes three solves when the prediction is right, and two where the code found or the one above it is 16. In the sign-off of commit c93200d (Sign-off time) the predicted code and the one above it straddled 1.2 V in all 332 searches, and the search returned one of the two. The eight searches that took four or five solves are the trim runs of mismatch samples 10 and 19 at tt, where a solve fell back to the circuit loaded afresh. The search reads the load off the current source ``iload``, or off the resistor ``rload`` where the bench sets the variable ``trim_rload`` (settle.sp). It runs at the temperature of each run, so a run at -20 degC is trimmed at -20 degC.

``tests/trim_search.tcl`` runs ``benches/trim.sp`` on stand-in supplies whose VOUT follows the divider's law from a table of 32 codes, with taps that follow the stand-in's own divider, and compares the code with a sweep of all 32 codes under the same tie rule. The cases are reference errors of +2 % and -2 %, taps 16 and 17 shorted with 1.2 V on each side of the tied value, outputs 0.09 and 0.11 mV apart around the tie limit, the closer neighbour above and below, both ends of the range, taps that mislead the prediction below the code (17 for 19, and 8 for 13) and above it (14 for 13), a lost tap, and broken cells. All agree with the sweep. Three shorted taps in a row (15, 16 and 17) do not. The search returns 16, the code that the binary search returned there too, because both compare only the code found and its neighbours, while the sweep returns 15. That case stays in the test as the listed miss ``buttile:test:trim_three_taps``. The planted fault shorts only two taps.

Sign-off time
-------------

``signoff run signoff/supply.toml`` runs every corner, at-point and mismatch sample as its own ngspice process, so nothing can be shared between runs and each run must get cheaper by itself. ``tools/runcost.tcl`` reads a sign-off's run folders and prints, for each bench and each fault's rerun, the runs, the circuit loads, the solves (one for each op, dc, ac, noise or tran command) and the processor-seconds, taken as the wall time of each single-threaded ngspice run. ``tests/runcost.tcl`` tests it on written run folders.

The table compares commit 1f75fa8, before the changes below, with commit c93200d. Both sign-offs ran at once from clean checkouts, each held to two cores of its own (``taskset -c 0,1 signoff run -j 2`` and ``taskset -c 2,3``), as CI on two cores would run them. For their first 31 minutes a clean-clone CI run held to cores 4 and 5 ran beside them, and for 4 minutes a timing study on core 7, so the machine was never quiet; both sign-offs shared it alike while both ran, and 1f75fa8 ran its last 24 minutes without c93200d beside it, the last 18 of them alone.

.. list-table::
   :header-rows: 1
   :widths: 30 10 14 14 16 16

   * - bench
     - runs
     - loads, before / after
     - solves, before / after
     - processor-s, before
     - processor-s, after (ratio)
   * - trim
     - 148
     - 1190 / 173
     - 1042 / 557
     - 1377
     - 690 (0.50)
   * - fault mim_quarter: loop
     - 56
     - 392 / 56
     - 336 / 224
     - 1166
     - 493 (0.42)
   * - loop
     - 56
     - 392 / 56
     - 336 / 224
     - 585
     - 246 (0.42)
   * - settle
     - 56
     - 483 / 114
     - 427 / 278
     - 562
     - 434 (0.77)
   * - vref_op
     - 942
     - 942 / 942
     - 942 / 942
     - 450
     - 390 (0.87)
   * - vref
     - 37
     - 37 / 37
     - 148 / 185
     - 424
     - 98 (0.23)
   * - dropout
     - 65
     - 560 / 66
     - 495 / 321
     - 400
     - 231 (0.58)
   * - slew
     - 37
     - 112 / 37
     - 75 / 37
     - 380
     - 115 (0.30)
   * - step
     - 7
     - 61 / 14
     - 54 / 27
     - 185
     - 133 (0.72)
   * - load
     - 21
     - 183 / 21
     - 162 / 102
     - 138
     - 93 (0.67)
   * - psrr
     - 21
     - 183 / 21
     - 162 / 81
     - 128
     - 76 (0.59)
   * - startup
     - 7
     - 61 / 15
     - 54 / 35
     - 105
     - 64 (0.61)
   * - fault pass_width_quarter: dropout
     - 7
     - 61 / 7
     - 54 / 34
     - 91
     - 51 (0.56)
   * - fault vref_no_kick: vref_startup
     - 28
     - 28 / 28
     - 56 / 56
     - 67
     - 67 (1.01)
   * - noise
     - 7
     - 61 / 14
     - 54 / 27
     - 48
     - 22 (0.46)
   * - vref_startup
     - 28
     - 28 / 28
     - 56 / 56
     - 38
     - 29 (0.76)
   * - iq
     - 7
     - 14 / 7
     - 7 / 7
     - 8
     - 9 (1.11)
   * - total
     - 1530
     - 4788 / 1636
     - 4460 / 3193
     - 6150
     - 3240 (0.53)

The ratio of processor time, user and system time of the whole ``signoff run`` from the shell's ``time``, is 0.55 (2957 s against 5369 s), and the sum of the run folders' times gives 0.53 (3240 s against 6150 s; the folders count waiting time too, which the fault reruns have most of). That misses the half that the plan asks for (CI time), and ``signoff/pending`` holds it as ``buttile:ci:supply_time``. The ratio depends on how many runs share the machine, and it was not the same in every measurement:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - How the two sign-offs ran
     - 1f75fa8 (s)
     - later commit (s)
     - ratio
   * - at once, two cores each (the table above)
     - 5369
     - 2957 (c93200d)
     - 0.55
   * - at once, four cores each, ``-j 4``; 1f75fa8 on cores 0 to 3, with short single ngspice runs beside them
     - 6256
     - 3331 (91b0066)
     - 0.53
   * - at once, four cores each, ``-j 4``; 1f75fa8 on cores 4 to 7
     - 6414
     - 4075 (c93200d)
     - 0.64
   * - one after the other, all eight cores, ``-j 8``
     - 6094
     - 4475 (91b0066)
     - 0.73

Commit 91b0066 lacks only the 80 ns slew steps and the reuse of the trim search's first solve. The same commit c93200d took 4075 s in one four-core run and about 3220 s in the next on the same cores (the second figure is the shell's total less that of the 1f75fa8 run, which ended while it ran), while 1f75fa8 took 5369 to 6414 s in every run. The later benches lose more when eight of their runs share the machine. A likely reason, which was not checked, is that they spend their time in Newton iterations over the block, which share the processor's cache, while the earlier ones spent much of theirs reading the netlist again at every ``reset``. CI must end within 60 minutes on two cores, where the ratio is the one of the table above.

What each change saved, from the counts and from single runs of one deck outside signoff:

- Solving each point from the state that the solve before it left, with the trim pins and loads set by ``alter``, instead of loading the circuit afresh before every solve and every analysis (Simulation hazard). Loads fell from 4788 to 1636 over the 1530 runs. One load of the block costs about as much as one solve.
- Predicting the trim code from the taps of one solve at code 16 and confirming it and the code above (Trim search). The trim bench solves 557 times in 148 runs against 1042 before, and the search takes two or three solves against seven or more. Taking the code below the pair from the taps where it lies 1 mV or more above the pair, and letting the first solve stand for code 16, saved about one solve more in every search.
- The loop bench's search for the crossover, written with ngspice's vector functions instead of a loop over the 1100 points, took its run at tt, 1.55 V and 1 mA from 9.4 to 4.3 s with the same figures.
- The reference bench sweeps temperature in 5 degC steps instead of 1 degC, which gave the same drift within 0.004 mV at every corner, and reads its DC line sensitivity from two points, 1.55 and 1.95 V, instead of nine, the same to six digits.
- The slew bench's steps are held to 80 ns instead of 20 ns, which reads both slews within 0.12 % of 20 ns steps at tt, ss, ff and sf_res_high. One run at sf_res_high took 3.8 s instead of 11.5 s.
- ``gmin=1e-13`` (Simulation hazard) showed no cost that single runs can tell apart: 0.92 to 1.21 times the default on seven decks at tt (studies/solve_scatter, Cost).

Ideas that were tried and not kept:

- A warm solve that starts with a plain Newton iteration from the solved state, without source stepping: ngspice starts every operating point from its junction guesses, the iteration fails after its 100 steps, and source stepping follows, so each solve cost 100 iterations more.
- A DC sweep over a code source, to solve all 32 codes by continuation: at tt it took 120 s and 64694 iterations, most steps fell back to source stepping or to the transient solve, and code 8 settled on a false point at 1.7995 V.
- Source stepping alone for the reference's operating point: on 24 vref_op decks it gained nothing and moved saturation margins by up to 0.4 mV.
- One bench for the psrr and load rows, which share their at-points: each row's figure is named by its bench in the locked specification (``psrr.psrr_db``, ``load.regulation_mv``), so one bench cannot serve both.
- Fewer AC points below the loop's crossover: ngspice's ``ac`` takes one grid, and a second grid would cost a second operating point, about 0.5 s, against about 0.1 s that 10 points a decade below 1 kHz would save in each sweep. The four AC sweeps of a loop run take about 1.1 s of its 4.7 s (tt, 1.55 V, 1 mA, run outside signoff), and the loop bench keeps 100 points a decade from 10 mHz to 1 GHz.

Every figure of the specification's rows was compared between 1f75fa8 and c93200d, in the two four-core sign-offs that ran at once on cores 4 to 7 and 0 to 3, at all 1625 points that both print (``values.csv`` of each run, which the two c93200d runs printed alike to the last digit). The largest changes:

.. list-table::
   :header-rows: 1
   :widths: 26 22 52

   * - Row
     - Largest change
     - Where, and why
   * - phase_margin, phase_margin_bleeder
     - 0.027 deg, 0.047 deg
     - fs_res_low, 5 mA, 1.55 V and sf, 50 uA, 1.95 V; within the stated tolerance of 0.2 deg
   * - psrr_1k
     - 0.0072 dB
     - fs_res_low, 1.55 V; within the stated 0.1 dB
   * - trimmed_output, trimmed_output_mismatch
     - 0.034 mV, 0.037 mV
     - ss, 5 mA, 1.55 V and tt sample 2, no load, 1.95 V; within the stated 0.05 mV. No trimmed figure moved by a tenth of a code step, so every search chose the code it chose before.
   * - startup_settles
     - 0.093 mV
     - the offset of a fresh running point, gone (Results)
   * - load_regulation
     - 0.0092 mV of 0.283 mV
     - ss, 1.55 V; the median change is 0.13 uV
   * - vin_low_output, vin_low_output_well_ground
     - 0.0007 %, 0.0017 %
     - ss; ff with the p-well grounded
   * - load_step_undershoot
     - 0.091 mV of 170.9 mV
     - sf_res_high
   * - startup_time
     - 0.041 us of 7.23 us
     - sf_res_high
   * - gate_slew_up, gate_slew_down and their mismatch rows
     - 0.11 %, 0.20 %
     - ss and fs_res_low; the 80 ns steps
   * - amp_saturation
     - 0.157 mV of 247.7 mV
     - tt, -20 degC
   * - vref_saturation_mismatch
     - 0.639 mV of 114.1 mV
     - fs, -20 degC, 1.95 V, sample 3; the bench is unchanged, and only gmin moved it. The other 539 points moved by 0.009 mV or less.
   * - vref_startup_settles
     - 0.056 mV
     - ss, 27 degC, 1 us ramp; unchanged bench, gmin
   * - reference_drift, vref_line_dc, vref_line_1k
     - 0.003 mV, 0.0026 mV/V, 0.0026 mV/V
     - 5 degC steps and gmin

No row changed its verdict, and the same 12 mismatch samples stay under the gate-slew limit.

Extraction and the budget on two cores
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan gives the supply's sign-off, faults included, 40 minutes on 2 cores, which is 4800 processor-seconds, on the extracted block. studies/extraction_cost runs one short deck of two built gallery cells on the schematic and on the extracted netlist, back to back on one core: the extracted run takes f = 2.0 times as long for gallery_string, whose 66 devices carry 2889 parasitic elements, and 1.04 times for gallery_cout, with 84. In a long run, where the fixed cost of starting ngspice fades, f tends to the ratio of one Newton iteration, 3.2 and 4.8 in those cells. The study judges that a block of about 330 devices extracted at the string's density would cost 5 to 10 times the schematic per iteration, and one at the output capacitor's density about 1.1 times. The schematic sign-off now takes 2957 processor-seconds on 2 cores, so the budget holds for f up to about 1.6, less the time that extraction and the rebuilt copies of layout faults take. An extraction as sparse as gallery_cout fits; one as dense as gallery_string does not, and the layouts must keep the parasitic elements of body, well and supply nets few. f is measured on the first extracted cell of the supply before its layout joins CI.

Results
-------

The figures below come from ``signoff run signoff/supply.toml`` on the schematic, within the clean-clone CI run of commit 9460e0b held to 2 cores (README, Continuous integration). The corners are the five of the specification and the two crossings with the resistor corner, fs_res_low and sf_res_high, at 27 degC and VIN 1.8 V unless the row sets other values. The trim, load, psrr, dropout, settle, startup, step and noise benches run at the code that the trim search finds in each run.

.. list-table::
   :header-rows: 1
   :widths: 22 16 22 40

   * - Row
     - Limit
     - Worst
     - Where and range
   * - trimmed_output
     - -12 to 12 mV
     - +4.93 mV
     - sf_res_high, 1.95 V, no load; 28 points from -4.58 mV (fs_res_low, 1.55 V, 5 mA)
   * - trimmed_output_mismatch
     - -12 to 12 mV
     - -5.12 mV
     - tt sample 5, 1.55 V, 5 mA; 120 sample runs up to +4.73 mV
   * - quiescent_current
     - at most 60 uA
     - 39.68 uA
     - fs_res_low; 24.70 (sf_res_high) to 39.68 uA
   * - load_regulation
     - at most 4 mV
     - 0.319 mV
     - fs, 1.55 V; 0.176 to 0.319 mV
   * - vin_low_output
     - at most 1 %
     - 0.0532 %
     - sf_res_high; 0.0470 to 0.0532 %
   * - psrr_1k
     - at least 40 dB
     - 43.91 dB
     - sf_res_high, 1.55 V; up to 50.19 dB
   * - phase_margin
     - at least 45 deg
     - 76.37 deg
     - fs_res_low, 50 uA, 1.95 V; 56 points up to 85.83 deg
   * - startup_settles
     - -12 to 12 mV
     - +0.020 mV
     - fs_res_low, 27 degC, 5 mA, 1 us ramp; 56 cases from -0.010 mV (run of commit c93200d, Sign-off time); +0.093 mV at sf_res_high, 27 degC, no load, 1 us ramp before it
   * - phase_margin_bleeder
     - at least 45 deg
     - 64.05 deg
     - ff, 1.95 V; up to 67.27 deg
   * - amp_saturation
     - at least 20 mV
     - 140.9 mV
     - fs, 85 degC, ``xload1``; 21 points up to 390.2 mV
   * - amp_saturation_mismatch
     - at least 20 mV
     - 127.5 mV
     - fs, 85 degC, sample 16; 30 samples up to 146.8 mV
   * - gate_slew_up
     - at least 0.2 V/us
     - 0.209 V/us
     - sf_res_high; up to 0.397 V/us (fs_res_low)
   * - gate_slew_down
     - at least 0.2 V/us
     - 0.227 V/us
     - sf_res_high; up to 0.438 V/us (fs_res_low)
   * - gate_slew_up_mismatch
     - at least 0.2 V/us
     - 0.164 V/us, missed
     - sf_res_high sample 6; 30 samples up to 0.257 V/us
   * - gate_slew_down_mismatch
     - at least 0.2 V/us
     - 0.182 V/us, missed
     - sf_res_high sample 6; 30 samples up to 0.278 V/us
   * - vin_low_output_well_ground (stretch)
     - at most 1 %
     - 0.0618 %
     - fs_res_low with the p-well at gnd; from 0.0524 % (ff)
   * - load_step_undershoot (stretch)
     - at most 60 mV
     - 170.9 mV, missed
     - sf_res_high; from 139.9 mV (fs_res_low), 154.7 mV at tt
   * - startup_time (stretch)
     - at most 50 us
     - 7.23 us
     - sf_res_high; from 4.09 us (fs_res_low)
   * - output_noise (stretch)
     - none
     - 104.8 uVrms
     - sf_res_high; from 85.3 uVrms (fs_res_low), 94.6 uVrms at tt

Every row waits in ``signoff/pending`` for the block layout. The gate slew on mismatch samples at sf_res_high stands there as a miss (Mismatch probe), as does the load-step stretch row. The gate slew up at sf_res_high is only 4.5 % above its row. A tail of three units instead of two gave 0.32 V/us there, but moved the crossover to 385 kHz and cut the bleeder's margin to 55.6 deg, so it was not adopted.

Trimmed output
~~~~~~~~~~~~~~

The search picks code 16 at tt, and codes from 6 (sf_res_high) to 27 (fs_res_low) at the other corners. The residual at VIN 1.8 V and no load is at most half a step, about 4.5 mV, and VIN and load move VOUT by about 1 mV more. On 30 samples at tt the codes run from 10 to 19. Two more sets of 30 samples were run outside CI at the crossings (``signoff sim signoff/supply.toml trim --schematic --samples 30``): at sf_res_high, 1.95 V and no load the error is -4.49 to +4.90 mV with codes 1 to 9, and at fs_res_low, 1.55 V and 5 mA it is -4.85 to +2.86 mV with codes 21 to 29. Code 1 at sf_res_high is one step from the end of the range, so a sample there that runs a little lower still could reach the end code. The untrimmable decision that would report it belongs to the calibration step (``buttile:calibration``).

The loop bench holds code 16. At the codes that the search picks at the two crossings, 27 at fs_res_low and 6 at sf_res_high, the phase_margin points were run once outside CI (``signoff sim signoff/supply.toml loop --schematic`` on copies whose loop bench holds those codes): the least margin is 75.53 deg (fs_res_low, 50 uA, 1.95 V; 76.37 deg at code 16) and the bleeder-alone margin 62.13 deg (64.05 deg least at code 16), and at sf_res_high 81.19 and 66.61 deg.

Start-up and settling
~~~~~~~~~~~~~~~~~~~~~

In the CI run of commit 9460e0b every one of the 56 cases of startup_settles settled to within +0.060 to +0.093 mV of its running point, at both ramps, both temperatures and both loads, and every running point regulated at the first solve. 55 cases ran on the first transient and one (sf, 27 degC, 5 mA, 1 us ramp) on the fourth step setting. The figure was positive everywhere by about 0.08 mV. That offset was the gap between a fresh solve and a solve from a solved state at ngspice's default gmin (Simulation hazard): the running point was then solved on the circuit loaded afresh, and the transient's end state sits where a solve from a solved state does. Since the running point is solved from the trim search's state and gmin is 1e-13 S, the 56 cases read -0.010 to +0.020 mV (run of commit c93200d, Sign-off time). 54 of them ran on the first transient and two (sf, 27 degC, no load, 1 us ramp, and ss, -20 degC, 5 mA, 1 us ramp) on the second step setting. The mismatch probe below runs three of the cases on 30 samples each.

Load step, start-up time and noise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The load step dips 139.9 to 170.9 mV below the no-load level, against the stretch row's 60 mV. The lowest point comes 0.1 to 0.35 us into the 1 us edge, while the load is still 0.5 to 1.7 mA: the pass device's gate-source voltage must rise about 0.18 V from the bleeder's 15 uA to 1 mA, and the gate, slewing at about 0.2 V/us, has moved only about 20 mV by then. VOUT is back within 0.1 mV about 5 us after the edge. The load-tracking bias or pull-up boost that the plan proposes is not built, so the row stands in ``signoff/pending`` as a miss.

From a 1 us ramp to 1.8 V at 5 mA, VOUT stays within 1 % of its final value after 4.09 to 7.23 us, against the row's 50 us. The output noise from 10 Hz to 100 kHz at 5 mA is 85.3 to 104.8 uVrms, and at tt the density is 630.6 nV per root hertz at 1 kHz. A run of the noise bench at tt while it was written (``signoff sim signoff/supply.toml noise --schematic --corner tt``) showed flicker noise below about 1 kHz over a white floor of about 240 nV per root hertz.

Faults
~~~~~~

Each fault of ``signoff/supply.toml`` is a patch in ``tests/faults`` that signoff applies to a copy of the project, after which it simulates the row that the fault must fail, alone. The figures come from the same CI run as the Results.

.. list-table::
   :header-rows: 1
   :widths: 20 26 18 36

   * - Fault
     - Change
     - Row
     - What it did
   * - vref_no_kick
     - the reference's four start-up injectors left out
     - vref_startup_settles
     - caught: vref_startup_settles fails in 11 of 28 cases, by up to -443.8 mV (sf, 27 degC, 1 us ramp)
   * - pass_width_quarter
     - the pass device keeps 15 of its 60 fingers
     - vin_low_output
     - not caught: vin_low_output reaches 0.209 % at worst (fs_res_low) against 1 %
   * - mim_quarter
     - the output capacitor keeps 14 of its 56 units
     - phase_margin
     - not caught: phase_margin is 81.16 deg least (fs_res_low, 50 uA, 1.95 V), up from 76.37 deg

Neither of the two regulator faults is caught, and neither was expected to be. The quarter-width device needs about 0.19 V more gate, which the trimmed second stage still supplies at VIN 1.55 V. A quarter of the output capacitor raises the output pole, which improves the margin. Both stand in ``signoff/pending`` as ``supply:faults:pass_width_quarter`` and ``supply:faults:mim_quarter`` with their figures. The pass device keeps its 600 um on the design's own figures (``studies/passdev_width``): narrower devices change the loop by 0.3 deg at most and cut the room to the 1.40 V gate limit from 120 mV to 85 mV (400 um) and 56 mV (300 um).

PSRR and the trim code
~~~~~~~~~~~~~~~~~~~~~~

At fs_res_low the reference is about 7.8 % above its tt level, so code 16 puts vout at 1.295 V and leaves the pass device 0.26 V at VIN 1.55 V. The deck that signoff built for psrr at fs_res_low and 1.55 V was run outside signoff with signoff's start-up settings, once for each code from 16 to 31, with each trim pin driven from vin or held at 0 V. VOUT and the rejection went as follows:

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Code
     - VOUT (V)
     - psrr_1k_db
   * - 16
     - 1.2947
     - 38.48
   * - 20
     - 1.2568
     - 43.34
   * - 24
     - 1.2210
     - 46.08
   * - 26
     - 1.2038
     - 46.96
   * - 27
     - 1.1954
     - 47.33
   * - 31
     - 1.1629
     - 48.42

The trim search picks code 27 there, and the psrr bench, which now runs the search, gives 47.33 dB at fs_res_low and 1.55 V, as the scratch run did at that code. The miss came from the untrimmed code, and psrr_1k is met at every corner (Results).

Amplifier at the crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~

The amplifier's tightest crossings are low VIN with the slow pfet, at -20 degC, where the gate must rise and the followers sit lowest. ``signoff run signoff/supply.toml`` runs the dropout bench at VIN 1.55 V and 5 mA at every corner at -20, 27 and 85 degC (the amp_saturation row). At code 16 the least margin at sf and -20 degC was 154.1 mV (``xpair_ref1``) and at ss and -20 degC 140.1 mV (``xdrive1``), and the least of the row, 43.9 mV, was at fs_res_low and -20 degC in ``xdrive3``, where code 16 asked the gate for 1.403 V. The trimmed code takes VOUT down to 1.2 V there, and the gate with it to 1.280 V (``studies/passdev_width``), and the least margin of the row is now 140.9 mV at fs and 85 degC, in a first-stage load (``xload1``); at fs_res_low and -20 degC it is 169.5 mV (``xdrive3``), at sf and -20 degC 153.9 mV (``xpair_ref1``) and at ss and -20 degC 212.1 mV (``xdrive1``). No device left saturation, so the circuit was not changed for it.

Mismatch probe
~~~~~~~~~~~~~~

The block was probed beyond its rows on 30 fixed-seed mismatch samples at trim code 16, before the trim search existed, with ``signoff sim signoff/supply.toml BENCH --schematic --samples 30`` and the corner and points below, at the worst nominal point of each bench and at tt. Every one of the 404 runs printed its figures. Between 1 and 5 runs of each set needed the transient solve after source stepping had settled outside the rails, and none needed gmin stepping.

.. list-table::
   :header-rows: 1
   :widths: 18 30 30 22

   * - Bench
     - Corner and points
     - Samples (least to greatest)
     - Against the row
   * - psrr
     - sf_res_high, 1.55 V
     - 43.08 to 46.37 dB
     - met
   * - psrr
     - tt, 1.55, 1.8 and 1.95 V
     - 44.87 to 48.82 dB
     - met
   * - loop
     - fs_res_low, 50 uA, 1.95 V
     - margin 74.35 to 77.91 deg, bleeder alone 61.46 to 66.14 deg, crossover 297 to 418 kHz
     - met
   * - loop
     - tt, 50 uA, 1.95 V
     - margin 77.03 to 80.61 deg, bleeder alone 61.98 to 66.83 deg, crossover 219 to 318 kHz
     - met
   * - load
     - tt, 1.55, 1.8 and 1.95 V
     - 0.176 to 0.336 mV; VOUT 1.149 to 1.223 V at code 16
     - met
   * - iq
     - fs_res_low
     - 33.91 to 45.25 uA
     - met
   * - dropout
     - fs_res_low, -20 degC
     - amplifier margin 7.6 to 102.1 mV; shift 0.065 to 0.139 %
     - 3 of 30 under 20 mV
   * - slew
     - sf_res_high
     - up 0.164 to 0.257 V/us, down 0.182 to 0.278 V/us
     - 8 (up) and 4 (down) of 30 under 0.2 V/us
   * - slew
     - tt
     - up 0.227 to 0.348 V/us, down 0.254 to 0.380 V/us
     - met

Two cases failed, and each became an own row on these samples (amp_saturation_mismatch, gate_slew_up_mismatch and gate_slew_down_mismatch in ``signoff/supply.toml``). The gate-slew rows stand in ``signoff/pending`` as misses. The three amplifier samples under 20 mV were all drive units in samples where the reference runs high and code 16 left VOUT at 1.32 to 1.33 V, so the gate had to reach 1.41 to 1.43 V. With the trim search in the dropout bench the same 30 samples at fs_res_low and -20 degC keep at least 151.6 mV (``signoff run signoff/supply.toml`` with the dropout bench of commit 9013fd0, when the row still ran there), and the own row has moved to fs and 85 degC, the row's least nominal point with the trimmed code. The slew's sample sigma is 13 % of its mean. The tails mirror the reference's nbias diode with W 2 um, L 1 um units in weak inversion, where threshold mismatch moves a copy's current by roughly that much, so the spread comes from the bias mirror rather than the Miller capacitor. A third tail unit lifts the nominal slew to 0.32 V/us but breaks the plan's rule for the crossover (Results). A mirror in strong inversion is the change still to try. The PSRR runs that read about 0 dB before the fresh-load change (tt sample 17 and sf_res_high samples 8, 17 and 20 at 1.55 V) all read correctly now.

The trim and start-up benches were probed the same way, outside CI:

.. list-table::
   :header-rows: 1
   :widths: 18 30 30 22

   * - Bench
     - Corner and points
     - Samples (least to greatest)
     - Against the row
   * - trim
     - sf_res_high, 1.95 V, no load
     - -4.49 to +4.90 mV, codes 1 to 9
     - met
   * - trim
     - fs_res_low, 1.55 V, 5 mA
     - -4.85 to +2.86 mV, codes 21 to 29
     - met
   * - settle
     - sf_res_high, 27 degC, no load, 1 us ramp
     - 0.092 to 0.095 mV; 28 of 31 runs on the first transient, 2 on the second, 1 on the fourth
     - met
   * - settle
     - ss, 27 degC, 5 mA, 1 us ramp
     - 0.073 to 0.144 mV, every run on the first transient
     - met
   * - settle
     - ss, -20 degC, no load, 10 ms ramp
     - 0.071 to 0.077 mV, every run on the first transient
     - met

The settle points are those where the first deck failed on the 1 us ramp (Simulation hazard) and the slowest corner on the slow ramp. A first run of the sf_res_high set, before the running point had to regulate, read +1199 mV on sample 12: source stepping had put that point at VOUT 0 V while the transient started normally. The bench now solves such a point again, and sample 12 reads 0.094 mV from a point that the transient solve found.

Slow ramp
~~~~~~~~~

Before the settle bench existed, the block was ramped once as a probe at code 16: VIN from 0 to 1.55 V in 10 ms, a transient from 0 V on every node (``uic``, no nodesets), at tt, at -20 and 27 degC, with no load and with 240 ohm. VOUT was 1.2171 and 1.2174 V at -20 degC and 1.1997 and 1.1999 V at 27 degC at 12 ms, 2 ms after the ramp's end, within 0.1 mV of its value at 11 ms, so the block started in all four cases. These runs were made outside signoff on its deck header, and the other corners and the 1 us ramp were not run.

Open items
----------

``signoff/pending`` holds what is not met: every row above until the layout exists, the gate-slew misses on mismatch samples, the load-step stretch row, the two regulator faults that the schematic does not catch, the divider's faults, the layouts of erramp, passdev, divider and cout with the leaves they need, the calibration step, the hand equations (``buttile:handcalc``), the solver hazard (``buttile:solver``) and the three-tap case of the trim search (``buttile:test:trim_three_taps``).
