===========
MX2 op-amp
===========

The op-amp mx2_opamp drives the residue of the stage. It is a fully differential two-stage Miller op-amp built from g5v0d10v5 devices and MIM units at 3.3 V, and suitra sizes it from its own gm/ID tables each time you run ``make``. You change its targets in the ``[opamp]`` section of design/mx2_stage.toml, and ``suitra size`` derives the currents and widths from them.

Design
======

The first stage is a PMOS pair in its own well (its bulk is its common source TAIL), fed by a PMOS tail source and loaded by two NMOS devices. The second stage is an NMOS common-source device on each side with a PMOS source above it. Each side is compensated by a MIM capacitor Cc in series with an NMOS nulling device, whose gate sits at VDD so that it works in triode. All PMOS sources are mirrored from a PMOS diode that carries the IBIAS current.

Each side of the input pair has an even count of fingers, because the pair is drawn interleaved ABBA in one row, which has an exact common centroid only for an even count. The sizer keeps the pair's total width and lets the finger width move instead of adding a finger, so the current density stays as sized, and with it the pair's gm/ID and the predicted GBW.

The common mode of the outputs is held by a switched-capacitor CMFB. Sense capacitors tie both outputs to the node VC. While PHI1 is high, a refresh capacitor on each side is moved from VCM onto the output and VC, and while PHI2 is high it is charged from VCM again. A PMOS pair compares VC with VCM and steers its tail current into an NMOS diode, whose gate VLOAD biases the first-stage loads. The refresh happens in the sample phase, so its charge kick does not disturb the amplify phase.

The CMFB tail carries the bias units of the design input ``cmfb_units`` (8 units, 40 uA), and at balance each side of the pair and the diode carry half of it. The diode has one finger of the loads' size for each unit that it carries, so VLOAD gives every load finger one unit. Balance alone needs a quarter of this current, 2 units with a diode of one finger. The loop's second pole lies at VLOAD, where the diode drives the gates of both loads. With a diode of one finger the output common mode rang through the stage's settling window, with a period of about 75 ns at ss_hot ("MX2 stage", section Settling). Four times the current keeps the ratio of the pair's gm to the diode's, so the loop gain stays. The diode's gm is four times larger while the gate area at VLOAD grows from 11 to 14 fingers, so the pole at VLOAD moves up by about three times. The settle bench's error fell from 0.256 mV to 0.110 mV at tt and from 0.138 mV to 0.064 mV at ss_hot, and it rose from 0.042 mV to 0.064 mV at ff_cold (``suitra study-settle`` of 2026-12-21 on the earlier and on the present design). The op-amp's predicted supply current rises by 30 uA, to 660 uA.

The start-up clamp is a cell of its own, mx2_opamp_clamp, inside mx2_opamp. Its detector is a PMOS device of two fingers of the bias diode's size, whose source is the pair's common source TAIL and whose gate is the bias node PBIAS. It conducts only when TAIL rises to within the tail source's own saturation voltage of VDD, which happens when the pair is cut off. It then takes the tail current into the node DET, two long NMOS devices (0.42/20) hold DET low otherwise, and DET turns on an NMOS device on each output that pulls the output down. The clamp also holds the continuous sense path of the CMFB, two long NMOS devices (0.42/20) in series from each output to VC. That path defines VC in an operating point, where no clock runs, and speeds up the recovery of the sense capacitors.

When PD is high, the IBIAS diode is opened from its pin, PBIAS is pulled to VDD so that every PMOS source is off, and VLOAD is parked at VSS.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Description
   * - INP, INN
     - in
     - inputs, OUTP - OUTN = A (INP - INN)
   * - OUTP, OUTN
     - out
     - outputs
   * - VCM
     - in
     - reference of the CMFB and of its refresh, 1.50 V
   * - PHI1, PHI2
     - in
     - clocks of the CMFB refresh
   * - PD
     - in
     - power-down, active high
   * - IBIAS
     - in
     - 10 uA sunk from the pin
   * - VDD, VSS
     - supply
     - 3.0 V to 3.6 V

In the stage, the top plates of the positive side's capacitors (SUMP) go to INN and those of the negative side to INP, so C2 and C3 close a negative loop from OUTP and OUTN.

Sizing
======

``make size`` runs ``suitra size``, which first measures one finger of a transmission gate at every corner and sizes the comparator. It then sizes the op-amp at the slow corner (ss_hot, with cap high) in these steps:

1. It takes the MIM unit from the kit's model expression at the corner's cap setting, and forms the feedback factor β = (C2 + C3)/(C1 + C2 + C3 + Cp) and the load per side: the next stage's 56 units and its comparator, C2 + C3 in series with C1 + Cp, the CMFB sense capacitors and the wiring.
2. It finds the least op-amp GBW that settles the largest residue step, C1/(C2 + C3) of the reference, to the settling error of the design input within the window (90 ns after PHI2 rises, less 5 ns for the decision and the reference switch). The step model has a tanh input pair, which ends slewing at V_L = 2/(β gm/ID), and a second pole placed for the amplify phase margin. Its single-pole form is T = τ[(V0/V_L - 1) + ln(V_L/ε)].
3. It sets gm1 = 2π GBW Cc and the tail current, rounded up to an even number of bias units, and sizes the pair at its gm/ID in the even count of fingers nearest to the finger width of the design input.
4. It gives each load finger one bias unit and sizes the loads at their gm/ID. The CMFB diode gets ``cmfb_units``/2 fingers of the same size, each of which carries one unit at balance.
5. It sizes the second stage for the second pole, with the first-stage node's capacitance from the tables, and raises its current to deliver the next stage's stored charge in the time of the design input.
6. It sizes the nulling device for a multiple of 1/gm6 from the table's triode current. It sizes each device of the CMFB pair at the gm/ID of the design input (``cmfb_gm_id``) on half of the ``cmfb_units`` of the CMFB tail, and it sizes the clamp's pull devices.
7. It predicts every corner from the tables at the fixed currents: gm, DC gain, GBW, the op-amp's own unity-gain frequency and margin with its load, the loop crossover and margin in the amplify and in the unity-gain connection (with the switch's pole), the settling time and the slew rate.

The op-amp's devices do not depend on the unity-gain switch, so the sizer repeats these steps with 1, 2, 3 and more switch fingers and keeps the fewest that hold the unity-gain margin of the design input at every corner ("MX2 stage", section Switches and gating).

If a DC gain falls short of the specification's 72 dB plus the design margin, the sizer lengthens the loads and then the second stage. If the amplify margin falls short, it raises gm6 by 15%. It stops after 8 passes at most, and every target that is still missed is printed as a line that starts with MISS. The sizer picks only lengths that the gm/ID tables hold, because a lookup between two table lengths can be several percent off (see the gm/ID tables). It writes build/sizing/mx2_opamp.json, which ``suitra netlist`` turns into views/mx2_opamp.spice, and a report build/sizing/mx2_opamp.txt.

In the sizing of ``make verify`` of 2026-12-21 the sizer needed 4 passes. The slow corner asked for these figures:

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - feedback factor β
     - 0.481
   * - load per side
     - 5.30 pF
   * - largest step V0
     - 0.966 V
   * - end of slewing V_L
     - 0.297 V
   * - least GBW
     - 38.7 MHz
   * - loop crossover
     - 16.9 MHz
   * - stored charge of the next stage per side
     - 4.03 pC
   * - gm1
     - 344 uS

.. list-table::
   :header-rows: 1
   :widths: 22 18 30 30

   * - Device
     - Type
     - Fingers x W/L (um)
     - Current
   * - bias diode
     - pfet
     - 2 x 10/2
     - 10 uA
   * - tail
     - pfet
     - 10 x 10/2
     - 50 uA
   * - pair
     - pfet
     - 14 x 9.355/1
     - 25 uA each
   * - loads
     - nfet
     - 5 x 9.24/2
     - 25 uA each
   * - second stage
     - nfet
     - 20 x 10.18/1
     - 280 uA each
   * - sources
     - pfet
     - 56 x 10/2
     - 280 uA each
   * - nulling devices
     - nfet
     - 2 x 10.02/1
     - none
   * - CMFB tail
     - pfet
     - 8 x 10/2
     - 40 uA
   * - CMFB pair
     - pfet
     - 3 x 10.01/1
     - 20 uA each
   * - CMFB diode
     - nfet
     - 4 x 9.24/2
     - 20 uA
   * - clamp detector
     - pfet
     - 2 x 10/2
     -
   * - clamp hold and sense path devices
     - nfet
     - 1 x 0.42/20, two in series
     -
   * - clamp pull devices
     - nfet
     - 3 x 10/1
     -
   * - Cc, sense, refresh
     - MIM units
     - 23, 4 and 8 units
     -

Predicted against simulated
===========================

``make verify`` runs ``suitra verify``. At every corner it runs the opamp_ac bench on the sized schematic and an operating point of the op-amp, and it prints each prediction of the sizer against the simulation with the factor between them. A transconductance must lie within a factor of 1.10, and a unity-gain or crossover frequency within 1.30. Margins, the DC gain and the supply current are printed with their difference. A miss is printed, and ``suitra verify`` fails unless the miss has its row in signoff/pending (``suitra:verify:mx2_opamp:FIGURE``) and is no worse than the figure that the row gives. It also fails when such a row no longer misses. ``make test`` prints the same comparison, but it reads the figures of the benches from its own signoff run and simulates only the operating point.

The table gives the comparison that ``make verify`` of 2026-12-21 printed, with the stage's 3-finger unity-gain switch. Every figure with a bar met it.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure (predicted / simulated)
     - tt
     - ss_hot
     - ff_cold
   * - gm of the pair (uS)
     - 403 / 394
     - 350 / 337
     - 485 / 479
   * - gm of the loads (uS)
     - 293 / 288
     - 250 / 243
     - 366 / 362
   * - gm of the second stage (uS)
     - 3304 / 3349
     - 2800 / 2836
     - 4135 / 4239
   * - gm of the sources (uS)
     - 2299 / 2327
     - 2077 / 2084
     - 2688 / 2749
   * - DC gain (dB)
     - 88.7 / 88.8
     - 86.8 / 83.7
     - 90.8 / 90.7
   * - op-amp unity-gain frequency (MHz)
     - 43.1 / 40.1
     - 32.8 / 29.7
     - 59.6 / 56.1
   * - op-amp phase margin (degrees)
     - 52.8 / 57.5
     - 55.6 / 62.9
     - 50.7 / 54.3
   * - amplify loop crossover (MHz)
     - 23.5 / 21.4
     - 17.9 / 16.0
     - 32.4 / 29.7
   * - amplify loop phase margin (degrees)
     - 68.0 / 71.0
     - 69.7 / 73.5
     - 66.6 / 69.4
   * - unity-gain loop crossover (MHz)
     - 44.0 / 40.7
     - 33.0 / 29.5
     - 61.2 / 57.7
   * - unity-gain loop phase margin (degrees)
     - 47.4 / 55.0
     - 45.1 / 56.7
     - 47.6 / 53.5
   * - supply current with IBIAS (uA)
     - 660 / 672
     - 660 / 668
     - 660 / 680

The DC gain is met with 11.7 dB or more over the specification's 72 dB at every corner. The sizer predicts the margins 3 to 12 degrees low, because it treats the nulling device's zero and pole as ideal. The unity-gain margin is predicted lowest, and the unity-gain switch is sized on that prediction. The predicted settling time at the slow corner is 65.6 ns of the 85 ns window, and the stage's settle bench checks it ("MX2 stage", section Settling).

.. image:: images/mx2_opamp_bode.png

The Bode plot is drawn by ``make doc-images`` from the opamp_ac bench at tt, and the present picture is from its run of 2026-12-21. The figures of this paragraph are from the run of 2026-12-20, on the design before the two-finger detector and the present CMFB branch, and were not read again from the present picture. Below about 10 kHz the loop gain lies 7.5 dB further below the op-amp's gain than β alone gives. The pair's gate-drain capacitance, multiplied by the full first-stage gain, loads the summing node there (about 5 pF per side). Above 10 kHz the loop gain is β times the op-amp's gain, so the crossover and the margins are not affected.

Note that every operating point of the op-amp, in the benches and in ``suitra verify``, converges only through ngspice's transient fallback, because gmin stepping and source stepping fail. signoff notes this for the opamp_ac bench.

Layout
======

suitra draws mx2_opamp with its device generator from the flat netlist of the op-amp and its clamp ("Device generator"), so every finger has the size of the schematic. You find the cell in build/gds/mx2_opamp.gds and its abstract in views/mx2_opamp.lef after ``make``.

.. image:: images/mx2_opamp.png
   :alt: Layout of mx2_opamp

The groups are stacked from the bottom edge, where every port is a metal 3 pin, to the capacitors at the top. The lowest group holds the nfets in a p-tap ring: the CMFB switches with the clock inverters and the power-down devices, the loads M3 and M4 on either side of the CMFB diode M11, the second stages M6P and M6N with the nulling devices beside them, and the clamp's long devices in three rows. Above it the input pair sits alone in its TAIL well, interleaved ABBA, and the CMFB pair M9 and M10 in its CTAIL well. The pfet group holds the output sources M7P and M7N in four rows of 14 fingers a side, the tail, CMFB and bias sources with the clamp's detector, and the small pfets in a last row. Every row is centred on the cell's vertical axis, so the loads, second stages, output sources and CMFB switches of the two sides are mirror images. The compensation, sense and refresh capacitors are MIM blocks above the pfet group, each side's blocks the mirror image of the other's, with the sense blocks on the axis. Nets that leave their row run on metal 3 spines over the groups, and the spines of each mirror pair (INP and INN, OUTP and OUTN, X1 and X2, and the plates of each side) lie at mirrored places with equal lengths. Their neighbours differ: INP's spine runs beside PHI2's and INN's beside VCM's, so the extraction couples INP alone to PHI2 ("MX2 stage", section Residue at the carry). The top-plate nets have their spines beside the capacitors.

The capacitors do not sit over the device rows. The spines run on metal 3 over the rows, where a MIM block would need its bottom plate, so the blocks take their own band above the pfet group. That band, with the metal 2 lines of the bottom plates below it and the metal 4 lines of the top plates above it, is 49.3 um of the cell's 212.6 um height, about 4,900 um2, of which the 70 top plates cover 1,750 um2 (the GDS of ``make`` of 2026-12-21).

The cell measures 98.88 um by 212.57 um (21,019 um2), against the estimate of 12,579 um2 that ``make layout`` prints from its 263 fingers and 70 MIM units, so the estimate reads 1.7 times low. Magic's RC extraction, as signoff runs it, gives the op-amp 313 transistors, the 263 fingers of the schematic and 50 dummies, 70 MIM units, 5,291 resistors and 1,309 capacitors, with 2,226 fF of wiring capacitance (signoff's mx2_opamp.wiring_fF in the fresh-clone CIs of 2026-12-21 on commits 28fb474 and 3574d5d, which gave the same figures).

.. list-table:: Schematic against extracted layout (schematic: ``signoff sim --schematic`` of 2026-12-21 with the present decks; extracted: ``signoff run`` in the fresh-clone CI of 2026-12-21 on commit 28fb474)
   :header-rows: 1
   :widths: 24 13 13 13 13 12 12

   * - Figure
     - tt schematic
     - tt extracted
     - ss_hot schematic
     - ss_hot extracted
     - ff_cold schematic
     - ff_cold extracted
   * - DC gain (dB)
     - 88.80
     - 88.80
     - 83.66
     - 83.62
     - 90.72
     - 90.77
   * - unity-gain frequency (MHz)
     - 40.06
     - 37.73
     - 29.74
     - 28.25
     - 56.14
     - 52.42
   * - phase margin (deg)
     - 57.45
     - 55.71
     - 62.92
     - 61.19
     - 54.28
     - 52.54
   * - loop crossover, amplify phase (MHz)
     - 21.41
     - 20.11
     - 16.02
     - 15.17
     - 29.67
     - 27.63
   * - loop phase margin, amplify phase (deg)
     - 70.98
     - 69.80
     - 73.51
     - 72.38
     - 69.40
     - 68.23
   * - recovery (opamp_start, ns)
     - 751
     - 749
     - 869
     - 970
     - 521
     - 616

The extracted wiring lowers the unity-gain frequency and the loop crossover by 5% to 7% and the margins by 1.1 to 1.7 degrees. The DC gain moves by 0.05 dB at most. The recovery from VDD takes 101 ns longer at ss_hot and 95 ns longer at ff_cold, so the project row opamp_start keeps only 30 ns at ss_hot. The op-amp still meets opamp_dc_gain and opamp_start at the three corners. Note that a copy of the opamp_ac deck that found the operating point by a transient of 5000 s instead of 1000 s read 87.55 dB at ss_hot on the same extracted op-amp, so the DC gain at ss_hot depends by about 4 dB on which operating point the transient settles into. Both readings are far above the specification's 72 dB.

``make check-layout`` checks the cell's tap rings, row-end dummies and the centroids of the input pair ("Device generator", section Layout check). signoff runs three planted faults on it, each a patch in tests/faults/ that ``make layout`` draws in a copy of the project. The layout check must print the failure line given with each fault.

.. list-table::
   :header-rows: 1
   :widths: 24 46 30

   * - Fault
     - Patch
     - Failure line
   * - open_tap_ring
     - opens the left side of the TAIL ring by 0.5 um between two contacts
     - ``FAIL tap ring of XM1 is open``
   * - remove_pair_dummy
     - draws the pair's row without its left dummy
     - ``has no dummy on its left end``
   * - swap_pair_fingers
     - swaps two drain strips of the pair, so two fingers of each device change places with two of the other
     - ``FAIL XM1 and XM2: centroids differ``

Note that a pair whose fingers share their drain strips cannot exchange one finger of each device without a second, because each inner drain strip carries two fingers of one device, so the smallest swap moves two of each.

Stuck-state study
=================

``make stuck-study`` runs the op-amp core without its clamp (mx2_opamp_core) and the whole op-amp in the sample phase's unity-gain connection at the three corners, once from both outputs at VDD and once from both at VSS, set with .ic and without uic. It uses the deck study/stuck_state.sp for the core and the opamp_start bench for the whole op-amp, both with the stage's 3-finger unity-gain switch, and both read the recovery time as the opamp_start bench does (section Benches). ``suitra study-stuck --limits study/ff_cold_high.toml --out build/study_crossing`` runs the same study at the crossing ff_cold_high alone (ff, 3.6 V, -40 C, res and cap high), because suitra takes only the corners that the given file itself holds. The runs that this section names were made with the earlier input pair of 13 fingers of 10.075/1, which has the same total width as the present pair, and were not repeated. They also used the opamp_start bench's earlier run of 5 us, and study/stuck_state.sp still runs for 5 us. ``make stuck-study`` and this crossing study of 2026-12-21 gave:

.. list-table::
   :header-rows: 1
   :widths: 16 10 37 37

   * - Corner
     - Start
     - Without the clamp
     - With the clamp
   * - tt
     - VDD
     - stuck for the whole 5 us run
     - recovers in 753 ns
   * - tt
     - VSS
     - recovers in 1131 ns
     - recovers in 479 ns
   * - ss_hot
     - VDD
     - stuck for the whole 5 us run
     - recovers in 897 ns
   * - ss_hot
     - VSS
     - recovers in 1120 ns
     - recovers in 561 ns
   * - ff_cold
     - VDD
     - stuck for the whole 5 us run
     - recovers in 543 ns
   * - ff_cold
     - VSS
     - recovers in 1171 ns
     - recovers in 343 ns
   * - ff_cold_high
     - VDD
     - stuck for the whole 5 us run
     - recovers in 584 ns
   * - ff_cold_high
     - VSS
     - recovers in 1162 ns
     - recovers in 384 ns

Without the clamp, the start from VDD stays stuck at every corner. The state is held at the pair's common source: with the outputs at VDD, the unity-gain connection puts the inputs at VDD as well, the pair is cut off, TAIL sits at VDD (3.299 V at tt) and the loads pull the first-stage outputs to VSS (-7 mV at tt). The second stage is then off and the PMOS sources hold the outputs at VDD. This state is also the operating point that ngspice finds for the clamp-less core with no start given, at every corner. The start from VSS recovers by itself in 1.12 us to 1.17 us, because the pair conducts with its inputs low and the CMFB refresh moves the sense capacitors back in a few periods. The clamp acts on TAIL, the node that holds the stuck state, and releases it as soon as the tail source regains saturation, which is when the pair carries the tail current again.

With the clamp, the start from VDD at tt and ss_hot is set by the CMFB refresh. In the operating point that starts the run, VC can rise only to VDD less the threshold of the sense path's devices, so the sense capacitors start about 1 V from their balance (VC at 1.99 V against outputs at 3.0 V at ss_hot, in a copy of the ``signoff sim`` run's deck on the earlier design that also saves VC). Each refresh removes two thirds of that, because the sense and refresh capacitors share their charge in the ratio 4 to 8, and the path of 0.42/20 adds little at ss_hot. The start from VDD at ss_hot therefore takes 897 ns, 103 ns inside the project row (``signoff run`` of 2026-12-21). With the present pair of 14 fingers of 9.355/1, the signoff run of ``make test`` of 2026-12-21 reads 751 ns, 870 ns and 529 ns from VDD at tt, ss_hot and ff_cold, so the start at ss_hot keeps 130 ns to the row.

A study on the earlier design, with a CMFB tail of 2 units and a diode of one finger, tried to shorten this start, which then took 905 ns. A sense path of 0.42/10 brought it to 718 ns, and 2 sense units instead of 4 brought it to 618 ns, but they raised the stage's settling error at tt from 0.257 mV to 0.429 mV and 0.442 mV (``signoff sim`` and ``suitra bench settle`` of 2026-12-21 on views changed in this way). More refresh units need a fourth finger in the unity-gain switch to keep the sample-phase margin. The sense path and the sense and refresh capacitors are therefore left as they are. The CMFB branch's current was raised later, for the ring in the settling window and not for the start (section Design).

In normal operation the clamp's detector and pull devices carry only leakage, but its continuous sense path does carry current. The study also runs study/clamp_idle.sp, an operating point of the whole op-amp with its outputs held 0.5 V apart, the largest residue. In the runs of 2026-12-21 the sense path carried 119 nA at tt, 30 nA at ss_hot, 316 nA at ff_cold and 312 nA at ff_cold_high, the detector 10.6 nA at ss_hot and less than 1 pA at the other corners, and each pull device less than 0.1 nA.

The remove_startup_clamp fault removes the clamp cell, with its sense path, from the op-amp. signoff then finds the start from VDD stuck and the project row opamp_start (at most 1000 ns) failed.

Recovery at the fast crossing
-----------------------------

The specification leaves its crossing corners to runs outside CI. At the crossing of ff, 3.6 V and -40 C with res and cap high, the op-amp with a one-finger detector read ``recover_ns = 1007.5`` against the project row's 1000 ns. study/ff_cold_high.toml includes signoff/mx2_stage.limits.toml and adds this crossing as the corner ff_cold_high, so you run it without touching the locked limits:

.. code-block:: console

   $ signoff sim study/ff_cold_high.toml opamp_start --corner ff_cold_high --schematic

The copy started from VDD sets the time. In the operating point that starts it, one finger of the detector delivers 4.6 uA, which the hold devices sink with DET at only 1.75 V. After the release the clamp therefore settles where its pull devices just balance the output sources, with DET at 1.17 V, both outputs at 2.52 V and TAIL 26 mV below VDD. The tail source then works in triode and gives 12.4 uA, of which the detector takes 3.7 uA and each side of the pair 4.4 uA. That current charges the first-stage outputs, loaded by Cc and the second stage's gates, at 1.9 V/us, so the second stage takes over only after about 750 ns. The CMFB then needs most of a further period, and the common mode is still 12 mV from its final waveform at the PHI1 edge at 1000 ns. Cap high raises Cc, so the crossing is slower than ff_cold. These node voltages and currents come from a copy of the ``signoff sim`` run's deck that also saves them.

The detector now has two fingers of the bias diode's size. In the starting operating point it outruns the hold devices and DET reaches 3.53 V, so the pull devices take the outputs to 0.15 V within 50 ns and the pair conducts at once. At ss_hot, by contrast, DET already starts at 2.96 V with one finger. With two fingers the crossing recovered in 598 ns on the earlier CMFB branch of 2 units, and it recovers in 584 ns with the present branch of 8 units (section Design). The table gives the recovery times in ns before and after these changes. The first three columns are from the earlier CMFB branch, with the earlier reading at the three corners from ``make stuck-study`` of 2026-12-20 and the rest from ``signoff sim`` of 2026-12-21. The last column is from ``signoff run`` of 2026-12-21 at the three corners and from ``signoff sim`` of 2026-12-21 at ff_cold_high.

.. list-table::
   :header-rows: 1
   :widths: 16 10 19 19 18 18

   * - Corner
     - Start
     - One finger, earlier reading
     - One finger, present reading
     - Two fingers, present reading
     - Two fingers and CMFB of 8 units, present reading
   * - tt
     - VDD
     - 619
     - 706.2
     - 740.2
     - 753.4
   * - tt
     - VSS
     - 415
     - 466.2
     - 478.7
     - 478.7
   * - ss_hot
     - VDD
     - 817
     - 883.5
     - 905.2
     - 897.0
   * - ss_hot
     - VSS
     - 425
     - 567.9
     - 542.5
     - 560.9
   * - ff_cold
     - VDD
     - 813
     - 864.2
     - 550.2
     - 543.1
   * - ff_cold
     - VSS
     - 328.5
     - 348.2
     - 350.3
     - 343.4
   * - ff_cold_high
     - VDD
     - 1007.5
     - 1019.1
     - 597.8
     - 583.8
   * - ff_cold_high
     - VSS
     - 341.5
     - 363.7
     - 362.7
     - 384.3

Note that the earlier reading, the last point of the 0.5 ns grid outside a band, moved by about 200 ns, a whole clock period, when one period's peak passed a band, because the CMFB corrects the common mode once a period. In the test a_ripple_peak_passing_its_band_moves_the_time_smoothly (``cargo test --release --locked --test opamp_start`` of 2026-12-21), a ripple whose peak in one period falls from 1.02 to 0.98 of the band moves the last point outside a band from 697.5 ns to 552 ns, and the present reading by 7.3 ns. The present reading (section Benches) follows the peaks of the periods, so it is later than the earlier one wherever the period after the last one outside a band peaks close to the band.

The second finger also shortened the stage's start from VDD, to 0.59 us at tt, 0.99 us at ss_hot and 0.79 us at ff_cold (``make verify`` of 2026-12-21 on the earlier CMFB branch), and it moved the op-amp's DC gain by 0.02 dB at most (``signoff sim`` of 2026-12-21 with one and with two fingers) and the stage's settling error not at all. With the present CMFB branch the stage's slowest start is 0.99 us at ss_hot (``make test`` of 2026-12-21).

Benches
=======

The opamp_ac bench measures the gain of mx2_opamp and the loop gain of the stage in both phases. It holds two copies of the op-amp, each with its own clocks, capacitors and switches, and PD low. The amplify copy has PHI2 high, the bottom plates of C2 and C3 switched to the outputs and those of C1 to REFP and REFN. Each of its outputs also drives the next stage in its sample phase, 56 units behind that stage's input switches with the far plates held at VCM by its unity-gain switch, and 10 units for the comparator's input (0.53 pF at nominal, against 0.50 to 0.60 pF in the comparator's sizing). The unity-gain copy has PHI1 high, each output switched to its own summing node, and the bottom plates of C1, C2 and C3 switched to VCM. Every switch is a transmission gate of g5v0d10v5 devices with W = 10 um and L = 0.5 um, with the stage's counts: m = 3 for the unity-gain switch, m = 1 for the C3 switches and m = 4 for the others.

The summing nodes of the amplify copy have no DC path, so a resistor ties each to its own output. It is 1 MOhm in the operating point and 1e13 Ohm in the AC analyses (ngspice's ``ac`` value of a resistor). The operating point converges only by ngspice's transient fallback, in which an inductor's current cannot build, so the bench runs that transient for 1000 s and then checks that each summing node lies within 2 mV of its output. It solves with a relative tolerance of 1e-4. On the schematic, with ties of 1e13 Ohm in the operating point too, the largest distance (tie_v) was 165 uV, at ss_hot (``signoff run`` of ``make test`` of 2026-12-21). On the extracted op-amp those ties left 1.7 mV at tt, 5.9 mV at ss_hot and 1.9 mV at ff_cold even after a transient of 5000 s (the fresh-clone CI of 2026-12-21 on commit 5cf7d8f), so the operating point takes the ties of 1 MOhm, which leave about 2 uV. The tie moves the feedback factor by about 0.5% at 1 Hz, the lowest frequency of the sweep, and by less than 1e-8 at the crossovers. An earlier form of the bench tied the summing nodes with 1e15 H inductors, which never carried current in the transient fallback, so the amplify copy's outputs sat 0.35 V apart and its DC gain read 1.3 dB high at ss_hot.

Each copy is broken at the op-amp outputs by a series voltage source and a shunt current source on each side, driven antisymmetrically (Tian's method). The run with the voltage source gives Tv = -v(OUTP,OUTN)/v(RESP,RESN), where RESP and RESN are the network side of the break. The run with the current source gives Ti = -i_op/i_net, where i_net is the differential current into the network and i_op = i_net - 2 A is the current that the op-amp delivers beside the injected 2 A. The loop gain is

.. math::

   T = \frac{T_v T_i - 1}{T_v + T_i + 2}

A third run injects at the op-amp inputs instead. The outputs then drive the network as in operation, so v(OUTP,OUTN)/v(INP,INN) is the loaded gain of the op-amp. Every run sweeps 1 Hz to 10 GHz at 100 points a decade.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - out_cm_v
     - DC output common mode of the amplify copy, in V
   * - tie_v
     - larger distance of a summing node of the amplify copy from its own output in the operating point, in V
   * - dc_gain_db
     - loaded gain of the op-amp at 1 Hz
   * - ugf_hz, pm_deg
     - frequency at which the loaded gain falls to 1, and 180 degrees plus its phase there
   * - loop_crossover_hz, loop_pm_deg
     - the same for the loop gain of the amplify copy
   * - unity_crossover_hz, unity_pm_deg
     - the same for the loop gain of the unity-gain copy

A curve gives no figures, and the run fails, when it is inverted at 1 Hz, is not above 1 at 1 Hz, does not fall to 1 below 10 GHz, or crosses 1 more than once. dc_gain_db is left out, and the run fails, when the gain falls by 3 dB or more from 1 Hz to 10 Hz, because 1 Hz then lies less than a decade below the dominant pole. The deck names each reason on a line that starts with "Error: opamp_ac:", and ``suitra bench`` quotes these lines when the run fails.

The test loop_gains_match_the_hand_calculation (tests/opamp_ac.rs) runs the deck on a behavioural op-amp with known gain, poles and output resistance, and compares every figure with a hand calculation from the feedback factor (C2 + C3)/(C1 + C2 + C3) and the loads of the network. Its bounds are 0.05 dB, 2% in frequency and 1.5 degrees. In ``cargo test --release --locked --test opamp_ac`` of 2026-12-20 the largest misses were 0.64% (ugf_hz) and 0.59 degrees (pm_deg). They come from the capacitance of the kit switches, which the hand calculation leaves out. The voltage injection alone in place of T would miss the crossover by 5.7% and the margin by 6.0 degrees.

The opamp_start bench holds two copies of mx2_opamp in the PHI1 connection, each with its own unity-gain and input switches and 57 units on each summing node, and starts one copy with both outputs at VDD and the other with both at VSS. The CMFB clocks run as in the stage for 2.4 us, which is 12 periods of 200 ns. A copy counts as stuck when it recovers within the last 1 us of the run. The run is a little longer than the project row's 1000 ns plus that 1 us, so a copy that just misses the row still reads its own time and not the run length. The op-amp's recovery times that this guide quotes were read with the bench's earlier run of 5 us and were not repeated with the run of 2.4 us. Each copy is compared with its own waveform over the last clock period (2.2 us to 2.4 us) at the same phase of the clock, because the switched CMFB leaves a ripple on the common mode in every period. At each point the bench divides the common mode's deviation by its band of 10 mV and the differential output's deviation by its band of 5 mV, and takes the larger of the two as the error.

The recovery time is read from the peak error of each period, so that it does not jump by a period when one peak passes a band. Each peak is placed at the latest point of its period that comes within 0.001 of it. The bench takes the last period whose peak exceeds 1 and the period after it, draws the logarithm of the peak as a straight line between the two, and reads the time at which that line reaches zero. A peak below 0.001 in the period after counts as 0.001. An exponential approach is read exactly, and a held error is read at the time it ends. The bench prints the recovery time of each copy (recover_vdd_ns, recover_vss_ns) and the longer of the two (recover_ns), which the project row opamp_start judges.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - recover_vdd_ns, recover_vss_ns
     - recovery time of the copy started from VDD and of the one started from VSS, or the run length (2400 ns) when the copy has not recovered
   * - recover_ns
     - the longer of the two
   * - stuck_vdd, stuck_vss
     - 1 when the copy has not recovered, 0 otherwise
   * - cm_vdd_mv, cm_vss_mv
     - mean output common mode over the last period against VCM
   * - diff_vdd_mv, diff_vss_mv
     - mean differential output over the last period
   * - run_ns
     - length of the run

A copy has not recovered when its common mode over the last period averages more than 0.2 V from VCM, when its differential output there averages more than 50 mV, or when its recovery time lies within the last 1 us of the run. The differential bound catches a copy latched with OUTP at VDD and OUTN at VSS, whose common mode lies near VCM and whose waveform is as steady as a recovered one. In the unity-gain connection a recovered op-amp's mean differential output is its own offset, because the CMFB ripple is common to both outputs and the bench is symmetric. The kit's mismatch constants give that offset a sigma of 1.7 mV (1.49 mV from the pair of 14 fingers of 9.355/1, and 0.88 mV from the loads of 5 fingers of 9.24/2, whose 1.21 mV is referred to the input by gm_load/gm1 = 0.73 at tt), so 6 sigma is 10 mV. The bound of 50 mV is five times that, and a latched copy sits at the supply, 3.0 V to 3.6 V apart. When the transient stops early, the bench prints a line that starts with "Error: opamp_start:" and no figure.

The tests in tests/opamp_start.rs run the bench on a macro-model of the op-amp, which relaxes exponentially from each rail and can add a ripple, late steps, a final offset of the common mode and a held differential output. Exponentials must give their hand-calculated times within 1.5 ns, and every other case the time that the bench's rule gives from the model's own equations. A copy latched apart, a final differential output of 51 mV in either sense, a final common mode 210 mV from VCM, a step within the last 1 us and a copy that never leaves its rail must read as stuck, and a missing, garbled or NaN figure must fail.

To run the bench on another folder of views, such as a patched copy, you give it with ``suitra bench opamp_start --corner tt --views DIR``.
