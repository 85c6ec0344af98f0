=========
MX2 stage
=========

The block mx2_stage is one 1-bit stage of a pipeline ADC whose gain is below 2. It follows the MX2 stage of "A 15-b 1-Msample/s Digitally Self-Calibrated Pipeline ADC" (sections II to V), made fully differential, with a nominal gain of 56/29. In each clock cycle the stage samples its input, decides the bit D, and then amplifies the input while the reference is subtracted or added according to D. The reduced gain keeps the residue inside the reference boundary at the major carry. The missing codes that this leaves are removed in the digital domain by calibration.

Design
======

The stage contains the capacitor network, the fully differential op-amp mx2_opamp, the comparator mx2_comparator, the switches with their gating logic, and the bias mirrors with power-down. All devices are sky130_fd_pr__nfet_g5v0d10v5, sky130_fd_pr__pfet_g5v0d10v5 and sky130_fd_pr__cap_mim_m3_1 at a 3.3 V supply. The comparator looks at the stage input at the sampling instant. This is equivalent to the comparator of the paper that watches the previous output, because that output is this input.

Each side has C1 = C2 = 28 units and C3 = 1 unit. The unit is one cap_mim_m3_1 drawn 5.0 um x 5.0 um, and the top plates face the summing node. The network works in three steps:

- In the sample phase (PHI1) the op-amp is in unity-gain connection, the bottom plates of C1 and C2 follow the input, and the bottom plate of C3 is tied to VCM. The op-amp offset is stored on the capacitors.
- PHI1E falls before PHI1 and opens the unity-gain switch first. The sampled charge is fixed at that instant (bottom-plate sampling).
- In the amplify phase (PHI2) the bottom plates of C2 and C3 are switched to the output and the bottom plate of C1 to REFP or REFN according to D.

Charge balance gives the residue

.. math::

   V_{out} = \frac{(C_1 + C_2) V_{in} - D' C_1 V_{ref}}{C_2 + C_3}

where D' is +1 when D = 1 and -1 when D = 0. The gain of 56/29 is 1.931, and the residue at the major carry is ±28/29 = ±0.9655 Vref.

The stage drives the next stage, whose input is C1 + C2 (56 units) plus its comparator. That load is not reset between cycles. When the next stage starts sampling, its C1 bottom plates still sit at a reference and its C2 and C3 bottom plates at its previous residue, and the output must move that charge within one phase.

Ports
=====

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Description
   * - VINP, VINN
     - in
     - differential input, common mode VCM
   * - VOUTP, VOUTN
     - out
     - differential residue
   * - D
     - out
     - decision bit, valid from the comparator strobe until the next strobe
   * - REFP, REFN
     - in
     - reference, VCM + 0.5 V and VCM - 0.5 V (Vref = 1.0 V differential)
   * - VCM
     - in
     - common-mode reference, 1.50 V
   * - PHI1, PHI1E, PHI2
     - in
     - sample phase, early sample phase, amplify phase (3.3 V logic)
   * - CAL
     - in
     - calibration, active high. While CAL is high, the stage samples VCM instead of VINP and VINN.
   * - DCAL
     - in
     - forced decision. While CAL is high, DCAL replaces the decision of the comparator in the reference gating.
   * - PD
     - in
     - power-down, active high
   * - IBIAS
     - in
     - 10 uA reference current, sunk from the pin by the bias generator
   * - VDD, VSS
     - supply
     - 3.0 V to 3.6 V, one substrate ground

The full scale is ±1.0 V differential. In the testbenches REFP, REFN, VCM, IBIAS and the phases come from ideal sources, because the DLL phase generator and the shared bias generator are later blocks.

While PD is high, the mirror gates are pulled to their off rails, the IBIAS diode is opened and the CMFB node is parked. The bias generator is powered down with the stage, so you must turn the IBIAS source off while PD is high. A sink that stays on pulls the opened pin below VSS and forward-biases a junction.

Timing
======

The stage runs from a 5 MHz clock (T = 200 ns).

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Event
     - Time in the period
   * - PHI1 high
     - 0 to 96 ns
   * - PHI1E falls, comparator strobe
     - 94 ns
   * - PHI1 falls
     - 96 ns
   * - PHI2 high
     - 100 to 196 ns
   * - residue settled (settling row)
     - 190 ns, 90 ns after PHI2 rises
   * - next stage samples
     - 194 ns (its PHI1E)

The reference switches are gated by PHI2 AND D and by PHI2 AND NOT D, and the unity-gain switch is driven by PHI1E. D and the reference gating must be valid before PHI2 rises. A late decision shortens the settling window, and it matters most at the carry, where the comparator input is smallest and regeneration is slowest.

Note that a late decision cannot be seen in the peak residue. Until the new decision arrives, the SR latch holds the previous D, and PHI2 first connects the wrong reference. The residue magnitude then ends below its correct value, and the peak_residue row still passes. The rule is therefore checked separately at every corner on the extracted stage, with the input set 0.5 mV past the trip point in a cycle that follows an opposite decision.

Switches and gating
===================

Every switch is a transmission gate of an nfet_g5v0d10v5 and a pfet_g5v0d10v5, each a number of fingers of 10/0.5. ``suitra size`` measures one finger at every corner at VCM and half the full scale either side, and sizes each switch at its own worst corner by one of three rules:

- The unity-gain switch takes the fewest fingers that keep the op-amp's predicted phase margin in the sample phase at 45 degrees or more and its resistance below 400 Ohm at every corner.
- The input, reference and feedback switches keep the time constant with the plate that they drive at one tenth of the amplify loop's time constant at the same corner or less. An input switch then raises the driving stage's error at the sampling instant by about a tenth, and a reference or feedback switch delays the settling by about a tenth of a time constant.
- The CAL switches and the C3 switch to VCM settle a full-scale step to the design's 0.25 mV within the 94 ns before the strobe.

.. list-table:: Switches of each side (``suitra size`` of 2026-12-21 in ``make test``; resistance at the node voltage where it is largest)
   :header-rows: 1
   :widths: 18 30 8 10 11 11 11 12

   * - Switch
     - Between
     - Fingers
     - At (V)
     - tt (Ohm)
     - ss_hot (Ohm)
     - ff_cold (Ohm)
     - ss_hot tau / limit (ns)
   * - unity
     - VOUTP and SUMP, on PHI1E
     - 3
     - 1.50
     - 158
     - 316
     - 89
     - 1.17 / margin
   * - input
     - VINP and B1P, B2P, on PHI1 and not CAL
     - 4
     - 2.00
     - 258
     - 464
     - 96
     - 0.80 / 0.89
   * - reference
     - B1P and REFP or REFN, on PHI2 and D or not D
     - 4
     - 2.00
     - 258
     - 464
     - 96
     - 0.80 / 0.89
   * - feedback_c2
     - B2P and VOUTP, on PHI2
     - 4
     - 2.00
     - 258
     - 464
     - 96
     - 0.80 / 0.89
   * - feedback_c3
     - B3P and VOUTP, on PHI2
     - 1
     - 2.00
     - 1031
     - 1858
     - 383
     - 0.11 / 0.89
   * - cal
     - VCM and B1P, B2P, on PHI1 and CAL
     - 1
     - 1.50
     - 473
     - 947
     - 267
     - 1.63 / 11.3
   * - c3_sample
     - VCM and B3P, on PHI1
     - 1
     - 1.50
     - 473
     - 947
     - 267
     - 0.06 / 11.3

The sample phase's predicted margin with the 3-finger unity-gain switch is 45.1 degrees at ss_hot, and ``make test`` of 2026-12-21 simulated 56.7 degrees. Every bench draws these switches, the capacitor network and its loads from the view mx2_loads.spice, which ``suitra netlist`` writes from the same sizing, so a re-sized stage is simulated as sized.

The gating logic is drawn from the same devices. Each control is driven by two gates, the first giving the complement for the pfets and the second the true level for the nfets. The drivers have one nfet finger for every 8 fingers of switch gate that they drive, and twice as many pfet fingers.

.. list-table:: Switch controls
   :header-rows: 1
   :widths: 15 45 40

   * - Control
     - Logic
     - Switches
   * - U
     - PHI1E
     - unity
   * - S
     - PHI1 AND NOT CAL
     - input
   * - C
     - PHI1 AND CAL
     - cal
   * - Z
     - PHI1
     - c3_sample
   * - F
     - PHI2
     - feedback_c2, feedback_c3
   * - GP
     - PHI2 AND D
     - reference: B1P to REFP, B1N to REFN
   * - GN
     - PHI2 AND NOT D
     - reference: B1P to REFN, B1N to REFP

D is the decision that the reference gating uses: the comparator's bit while CAL is low, and DCAL while CAL is high. It is chosen by NAND gates, and its complement by a second set of NAND gates from the comparator's DB and from DCAL inverted, so both paths have two gate delays.

Bias and power-down
===================

IBIAS flows through a PMOS diode of the stage (2 fingers of 10/2). A PMOS mirror feeds an NMOS diode, and two NMOS sinks of the same size draw 10 uA each from the op-amp's and the comparator's own IBIAS pins, whose diodes set their currents. While PD is high, the stage's diode is opened from its pin, its gate is pulled to VDD and the NMOS diode is parked at VSS, and the op-amp and the comparator turn their own mirrors off.

With PD high, the clock stopped and the IBIAS source off, the opened IBIAS pin is left floating and rises toward VDD through the junction of its PD switch. The powerdown bench runs one period, then asserts PD, and averages the VDD current over 1.1 us to 1.2 us. It refuses a figure when the pin leaves the supply.

Settling
========

The settle bench drives the stage 5 mV (differential) either side of the trip point in two periods, so the residues lie near both carry branches (-0.956 V and +0.956 V differential). The next stage's input network loads the outputs: its C1, C2 and C3 of each side behind their switches as sized (mx2_next_stage of the loads view), its comparator, and its summing nodes held at VCM through its unity-gain switches. In the next stage's amplify phase its C1 is held at the opposite reference and its C2 at the opposite carry residue, so the output must move the largest stored charge.

The error of each branch is the differential output at 90 ns after PHI2 rises, less its value 500 ns after PHI2 rises in a run that holds PHI2 high. The settling time is the last time before the next stage's strobe at which the output lies more than the specification's 0.5 mV from that held value. The bench prints two more figures, which no row judges:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Figure
     - Meaning
   * - window_mv
     - the largest error from 85 ns to 95 ns after PHI2 rises, the larger of the two branches
   * - drift_mv
     - the change of the held value from 290 ns to 500 ns after PHI2 rises, positive when it carries the held value away from the output at 190 ns, the lesser of the two branches

Each figure is also printed for each branch (low_window_mv, high_window_mv, low_drift_mv, high_drift_mv). The window is read in each branch's held run, because in a clocked run the next stage's comparator strobes 94 ns after PHI2 rises and kicks the output by a few millivolts after the next stage has sampled. A positive drift makes the error read larger than the settling alone, so it lies on the safe side.

.. figure:: images/mx2_stage_settle.png

   Residue at the upper carry branch at ss_hot (``suitra stage-plots`` in ``make doc-images`` of 2026-12-21). PHI2 first connects the next stage's stored charge, which pulls the output to -0.45 V before it slews.

.. figure:: images/mx2_stage_settle_error.png

   Residue less its held value at ss_hot (``suitra stage-plots`` in ``make doc-images`` of 2026-12-21). The error overshoots to about 1.2 mV at 53 ns after PHI2 rises and settles without the ring of the first CMFB branch.

.. list-table:: Settling and supply at each corner (``make verify`` of 2026-12-21, and the power-down current from ``make test`` of 2026-12-21; predicted / simulated)
   :header-rows: 1
   :widths: 30 23 23 24

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - settling time (ns), bar 1.50
     - 51.5 / 50.6
     - 64.9 / 62.0
     - 39.9 / 39.6
   * - supply current (mA), bar 1.10
     - 0.821 / 0.835
     - 0.802 / 0.844
     - 0.839 / 0.866
   * - power-down current (uA), limit 1.0
     - 0.084
     - 0.114
     - 0.071

The predicted settling time is the step model's time to 0.5 mV with the amplify loop of each corner, plus the time constants of the reference and C2 feedback switches. The predicted supply current adds the op-amp, the comparator and the stage's two bias branches, scaled by the mirrors' errors read from the gm/ID tables, and the charge of the switch gates and drivers once a period.

The supply bench averages the VDD current over the third period, with the input alternating between +0.3 V and -0.3 V. The figure includes the 10 uA that the IBIAS sink draws through the stage's diode.

A real next stage
-----------------

``make settle-study`` runs the settle bench and the deck study/settle_real_stage.sp at the three corners and prints them side by side. The deck loads the stage with a second mx2_stage, whose outputs carry the next stage's input and comparator load (mx2_output_load of the loads view). It runs four periods with the input 5 mV above, below, above and below the trip point, and it measures the last two. The second stage then holds its own residue of the period before, 0.88 V of the opposite sign, with its C1 at the opposite reference, and the deck refuses a figure when it does not. Each branch is read as in the settle bench against its own held run.

.. list-table:: Settle bench and real second stage (``make settle-study`` of 2026-12-21, with the earlier op-amp pair of 13 fingers of 10.075/1 and not repeated)
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Figure (mV)
     - tt, bench
     - tt, real
     - ss_hot, bench
     - ss_hot, real
     - ff_cold, bench
     - ff_cold, real
   * - error at 190 ns (error_mv), limit 0.5
     - 0.110
     - 0.091
     - 0.064
     - 0.221
     - 0.064
     - 0.057
   * - largest error from 185 ns to 195 ns (window_mv)
     - 0.113
     - 0.106
     - 0.086
     - 0.243
     - 0.067
     - 0.060
   * - drift of the held value (drift_mv)
     - +0.0431
     - +0.0424
     - +0.0426
     - +0.0335
     - +0.0125
     - +0.0123

Note that at ss_hot the real second stage reads 0.221 mV against the bench's 0.064 mV, so the bench's network is not the heaviest load there. Most of the difference comes from the second stage's sample phase, in which its summing nodes are held by its own op-amp in unity-gain connection instead of by VCM. The stage's load is then the second stage's 56 units in series with the output impedance of that loop. On the design before the CMFB change below, the study gave 0.363 mV against the bench's 0.138 mV at ss_hot, and a copy of the second stage whose unity-gain switches tied its summing nodes to VCM read 0.195 mV (the study deck on copies of the second stage, 2026-12-21). The row holds with either load, and signoff/pending lists the bench's lighter load.

The drift of the held value
---------------------------

The held value is not only the settled residue. While PHI2 is held, the CMFB is not refreshed, and the output common mode creeps up through the clamp's continuous sense path. The differential output follows, and the held value drifts by the figures of drift_mv. The drift is positive on both branches at every corner, so it reads on the safe side. Extrapolated linearly from 90 ns to 500 ns after PHI2 rises, it makes up about 0.08 mV of the tt error of 0.110 mV. With the drawn array inside, the differential output follows the common mode several times more, because the array's summing nodes carry unequal parasitics ("Capacitor array", section Sign-off and extracted figures), and the drift then takes the bench's figure past the limit at tt.

The ring of the CMFB loop
-------------------------

After slewing, the output common mode swings by about 40 mV, and the CMFB loop pulls it back. With the CMFB branch as first sized (a tail of 2 bias units and a diode of one finger), the loop rang with a period of about 75 ns at ss_hot and 60 ns at tt, and the differential output followed by a few tenths of a millivolt. At ss_hot the error swung from -0.54 mV at 71 ns to +0.33 mV at 103 ns after PHI2 rises, so 90 ns fell on the steep side of that swing (probes of the bench's held run, 2026-12-21). The loop's second pole lies at VLOAD, the gate of the first-stage loads, where the CMFB diode (one finger carrying 5 uA) drove the gates of both loads, eleven fingers of 9.245/2 in all.

Copies of the op-amp that change only the CMFB loop show the cause. Each was run through the settle bench at ss_hot with ``suitra bench settle --views``.

.. list-table:: Settle bench at ss_hot on copies of the first op-amp (``suitra bench settle`` of 2026-12-21)
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Copy
     - error_mv
     - window_mv
     - drift_mv
     - ring
   * - as first sized
     - 0.138
     - 0.261
     - +0.042
     - 75 ns period
   * - 10 MIM units from VLOAD to VSS
     - 0.867
     - 1.009
     - -0.022
     - 110 ns period, larger
   * - 8 MIM units from VC to VSS, half the loop gain
     - 0.259
     - 0.332
     - -0.046
     - none, one slow overshoot
   * - CMFB tail, pair and diode with twice the fingers
     - 0.128
     - 0.146
     - +0.043
     - one overshoot at 97 ns
   * - CMFB tail, pair and diode with four times the fingers
     - 0.063
     - 0.086
     - +0.043
     - none

A slower pole at VLOAD slows and enlarges the ring, and a lower loop gain removes it. Four times the fingers in the CMFB tail, pair and diode keep the ratio of the pair's gm to the diode's, so the loop gain stays, while the pole at VLOAD, four times the diode's gm over 14 fingers of gate instead of 11, moves up by about three times. The op-amp is therefore sized with four times the current that balance needs, from the design input cmfb_units = 8 (the CMFB tail XM8 has 8 fingers of 10/2, each side of the CMFB pair 3 fingers of 10.01/1 and the diode XM11 4 fingers of 9.245/2). This costs 30 uA of supply current (0.805 mA before and 0.835 mA after at tt). The op-amp's own guide ("MX2 op-amp", section Design) describes the branch.

The first trial of this copy gave no decision_timing figure at ff_cold and no noise figure there. Both were numerical. The decision_timing bench decided the timed input wrongly at the default tolerance, and the noise bench's operating point sat 2.5 mV from its ties at the default tolerance. Both benches now solve to a relative tolerance of 1e-4 (sections Decision timing and Noise), and with it the stage meets every row with the changed op-amp.

.. list-table:: The stage with the CMFB branch of 8 units (``make test`` of 2026-12-21, and the corners of the residue from its comparison's own runs)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - settling error (mV), limit 0.5
     - 0.110
     - 0.060
     - 0.065
   * - supply current (mA), limit 1.0
     - 0.835
     - 0.844
     - 0.866
   * - op-amp DC gain (dB), limit 72
     - 88.8
     - 83.7
     - 90.7
   * - op-amp recovery in opamp_start (ns), limit 1000
     - 751
     - 870
     - 529
   * - start-up time (us), limit 2.0
     - 0.79
     - 0.99
     - 0.79
   * - peak residue without mismatch (Vref), limit 0.98
     - 0.9660
     - 0.9659
     - 0.9659
   * - decision timing margin (ns), limit 0
     - 3.928
     - 3.229
     - 4.418
   * - power-down current (uA), stretch limit 1.0
     - 0.084
     - 0.114
     - 0.071
   * - input-referred noise (uV rms), stretch limit 80
     - 167.0
     - 161.9
     - 161.9


Residue at the carry
====================

The peak_residue row holds the residue on both sides of the comparator's trip point at the major carry. The residue bench finds the trip point in one transient of six periods by a tracking input. The first period takes zero input, and each later one steps the differential input against the last decision, by 4 mV and then by half the step before, so the search reaches 7.75 mV either side of zero, ten times the trip point's sigma over the samples. Each period's residue is read at 190 ns in the same period as its decision, so a slow decision reaches the figure. After six decisions the trip point lies in a bracket of 0.25 mV between the least input decided high and the greatest decided low. The residue of each branch is extrapolated from its input to the far edge of the bracket with a slope of 2, more than the stage gain, so the figure lies on the safe side. The bench prints ``peak_vref``, the larger of the two in units of the 1.0 V differential reference.

Before it extrapolates, the bench checks the sign and size of each branch as read in its own period. The branch decided high must end at -0.869 Vref or below, and the branch decided low at +0.869 Vref or above, which is 0.9 of the carry residue of 28/29 Vref. A stage whose output is stuck at VCM, or whose reference gating is swapped, would otherwise pass the row by its magnitude alone. The bench prints no figure when a branch ends short of that bound or on the wrong side, or when the trip point lies beyond the search's reach of 7.75 mV. With C3 deleted (the planted fault delete_c3_tile), both branches still end near 1.0 Vref, so the fault fails by its figure. Its 30 samples at tt gave peaks of 0.9998 Vref to 1.0044 Vref (the fault's run in ``make test`` of 2026-12-21, with the six-period search).

The bench integrates by gear. With the trapezoidal method, the run of the C3 fault at the mismatch of seed 6 stopped with a timestep too small at PHI2 of the last period of the earlier seven-period search, so the fault ended in a void run instead of a failed row.

The next stage's input network loads each output as in the settle bench (mx2_next_stage of the loads view), its stored-state inputs at VCM, with the comparator's input as MIM units to VCM.

.. list-table:: Residue at the carry (``make test`` of 2026-12-21, its signoff run over the 30 samples and its comparison's own runs at the corners)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - peak residue without mismatch (Vref)
     - 0.9660
     - 0.9659
     - 0.9659
   * - peak residue over the 30 samples at tt (Vref)
     - 0.9648 to 0.9699
     -
     -
   * - trip point over the 30 samples (mV)
     - -1.62 to +1.37
     -
     -

These figures are from the op-amp's schematic. With the drawn op-amp inside, both carry residues shift the same way, because its INP spine runs beside the PHI2 spine while INN runs beside VCM, and the row fails at ff_cold without mismatch.

The worst sample (seed 21) leaves 0.0101 Vref (10.1 mV) to the specification's 0.98 Vref. The stage's trip point scatters with a sigma of 0.76 mV over the samples, near the comparator's own 0.78 mV. signoff runs the residue over the samples alone, because the row has samples, so the comparison in ``make test`` runs the three corners itself.

Decision timing
===============

D and its complement DB gate the references, so both must be valid before PHI2 rises, 6 ns after the strobe. The slowest decision comes just past the trip point in a period that follows an opposite decision. The comparator's trip point can depend on the decision before, so the decision_timing bench searches it separately after each kind of decision. Every fourth period takes -0.3 V and the next one searches the rising decision, and every fourth from the third takes +0.3 V and the next one searches the falling decision. Each search starts at zero and halves its step from 1 mV, and after five decisions the trip point lies within 0.0625 mV of its searched input. Two more pairs of periods then put the input 0.3125 mV past each searched input, so each timed decision is 0.25 mV to 0.375 mV past its trip point. This is the harder end of the 0.25 mV to 0.5 mV that the project row names.

The bench prints ``margin_ns``, the least time from the later of D and DB crossing half the supply to PHI2 rising. A late decision gives a negative margin. A decision that is still wrong 90 ns after PHI2 rises, or a search that stays on one side of its trip point beyond 1.875 mV, prints no figure. The project row decision_timing holds the margin at 0 ns or more.

The bench solves with a relative tolerance of 1e-4 and gear integration, as the settle and startup benches do. At the default tolerance of 1e-3, the decisions at ff_cold moved by more than 0.25 mV of input with the history of the run, so the timed rising decision came out low and the bench printed no figure (``signoff sim`` of 2026-12-21).

.. list-table:: Decision timing (``make test`` of 2026-12-21)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - margin to PHI2 (ns)
     - 3.928
     - 3.229
     - 4.418
   * - trip point after a low decision (mV)
     - +0.06
     - -0.06
     - -0.06
   * - trip point after a high decision (mV)
     - -0.06
     - -0.06
     - +0.06

Note that the two searches end in the same bracket at ss_hot and one step (0.125 mV) apart at tt and ff_cold, in opposite senses: after a high decision the trip point lies lower at tt and higher at ff_cold. Any memory that the comparator keeps of its last decision therefore lies within the resolution of the search, which the comparator's own guide ("MX2 comparator", section Results) also finds with a finer search. Each search still follows an opposite decision, because that is the case that the project row names.

Op-amp start-up
===============

The op-amp is a two-stage Miller design. Its common-mode feedback is switched-capacitor on the output, refreshed in PHI1, with a continuous path for start-up. A start-up clamp (the devices M25 and M26 of the paper, section V-A) senses an output common mode near a rail and forces the CMFB control node toward its operating range. The clamp carries no current in normal operation.

Whether a topology has a stuck state, and at which rail, is not known before simulation. A switched-capacitor refresh or a continuous start-up path can pull a control node back by itself. A stuck state can also hold both outputs at VSS. For example, with an NMOS input pair folded into an NMOS second stage, PHI1 ties outputs that sit at VSS to the inputs, the pair is off, and the second-stage NMOS devices hold the outputs at VSS.

Before the op-amp is sized, the clamp-less op-amp is simulated in the PHI1 connection at the three corners of the specification, once with both outputs forced to VDD and once with both forced to VSS. The outputs are set with .ic and without uic, because with uic only the named piece of an extracted RC net is set. The node that holds each stuck state is identified, and the clamp must release every stuck state found. A continuous start-up path counts as part of the clamp, and the remove_startup_clamp fault removes both.

The op-amp's own guide ("MX2 op-amp", section Stuck-state study) gives the study's results. The clamp-less core stays stuck with both outputs at VDD at every corner, and the clamp releases that state. The same section records the crossing of ff, 3.6 V and -40 C with res and cap high, at which the clamp's detector needs its two fingers to release the op-amp in time. The project row opamp_start holds the op-amp's own recovery in the sample phase to 1000 ns, read from the peak error of each clock period as that guide's section Benches describes.

The time that the clamp-less copy stays stuck is recorded. If it does not exceed the startup limit of the specification, the design is not weakened to make it so, and the fault stays a listed miss. The startup bench releases PD in two copies of the stage, one with both outputs at VDD and one with both at VSS, and reports the longer of the two start times (section Start-up).

Start-up
========

The startup bench releases PD at the start of PHI1 in two copies of the stage. One copy starts with both outputs at VDD and the other with both at VSS, held with .ic in the operating point and without uic. Each copy has its own 10 uA IBIAS sink, which is off while PD is high. Each output carries the next stage's input and comparator load (mx2_output_load of the loads view), and the input is +0.3 V, so the residue is -0.386 V.

A start is valid from the first amplify phase whose residue at 190 ns, and that of every later period, lies within 0.5 mV of the residue of the last period of the 2.4 us run, which is a little longer than the 2 us that the specification allows. A stuck start holds a constant residue, so a start whose output common mode ends more than 0.2 V from VCM, or whose residue ends more than 20 mV from the ideal of the charge balance (the loads view's mx2_gain times 0.3 V less its mx2_carry times 1 V), is flagged stuck and given the run length. The bench prints ``time_us``, the longer of the two starts, measured from the start of the PD release.

.. list-table:: Start-up (``make test`` of 2026-12-21, with the clamp from its signoff run and without it from the run of the remove_startup_clamp fault)
   :header-rows: 1
   :widths: 22 19 19 20 20

   * - Corner
     - From VDD (us)
     - From VSS (us)
     - Without the clamp, from VDD
     - Without the clamp, from VSS (us)
   * - tt
     - 0.79
     - 0.79
     - stuck for the whole run
     - 0.79
   * - ss_hot
     - 0.99
     - 0.79
     - stuck for the whole run
     - 0.79
   * - ff_cold
     - 0.79
     - 0.79
     - stuck for the whole run
     - 0.59

Without the clamp the start from VSS is still valid at every corner. The remove_startup_clamp fault therefore fails the startup row through the start from VDD.

Noise
=====

The noise bench gives the input-referred noise of the stage as four terms, each differential and added as powers. The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, so the bench draws every switch as a resistor of its value measured at the corner, and it runs ``.noise`` on two copies of the op-amp with their networks.

.. list-table:: Noise terms
   :header-rows: 1
   :widths: 24 46 30

   * - Figure
     - Term
     - Referred to the input by
   * - sampled_uv
     - kT(C1 + C2 + C3) of charge on each summing node from the sample-phase switches, by calculation
     - C1 + C2
   * - phi1_opamp_uv
     - the op-amp's noise frozen as summing-node charge when PHI1E falls
     - C1 + C2
   * - amplify_opamp_uv
     - the op-amp's noise at the next stage's capacitors in the amplify phase
     - the stage gain 56/29
   * - switch_uv
     - the reference and feedback switches in the amplify phase
     - the stage gain 56/29

The integrals run from 1 MHz to 100 GHz. Below about 1 MHz the offset storage cancels the op-amp noise that both phases share, because the two sampling instants lie 100 ns apart.

.. list-table:: Input-referred noise in uV rms (``make test`` of 2026-12-21)
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Corner
     - sampled
     - PHI1 op-amp
     - amplify op-amp
     - switches
     - total
   * - tt
     - 53.3
     - 135.0
     - 82.0
     - 11.0
     - 167.0
   * - ss_hot
     - 54.1
     - 129.0
     - 80.4
     - 12.8
     - 161.9
   * - ff_cold
     - 50.7
     - 131.5
     - 79.3
     - 8.9
     - 161.9

The bench measures each switch kind, the MIM unit and C1, C2 and C3 at the corner, and takes the stage's gain and capacitances from them, so a re-sized network reaches its terms. It solves its operating point to a relative tolerance of 1e-4, because at the default tolerance the amplify copy's summing nodes sat up to 2.5 mV from their ties, past the bench's guard of 2 mV.

The stretch row of 80 uV is missed by about a factor of 2. The PHI1 term dominates, and within it the first-stage load devices, because the kit gives the load nfet a noise factor γ of 1.37 against 0.54 for the pair pfet. A larger Cc or a smaller gm_load/gm_pair would help most.

You can check the amplify term by hand. The first stage of a Miller op-amp in a single-pole loop puts a noise power of 2kT(γp + γn gm_load/gm_pair)/(β Cc) on the output. At tt the kit gives γp = 0.540 for the input pair and γn = 1.367 for the load at 25 uA, with gm_pair = 401 uS and gm_load = 293 uS. Cc is 23 units of 53.05 fF (1.220 pF). The pair's gate capacitance of 179 fF joins the summing node, so β = 29 Cu/(57 Cu + Cgg) = 0.480. With kT = 4.144e-21 J the output noise is 147.5 uV rms, which is 76.4 uV at the input after the stage gain of 1.931. The bench gives 82.0 uV, because the second stage and the nulling device add noise that the hand calculation leaves out. The sampled term sqrt(2kT 57 Cu)/(56 Cu) is 53.3 uV at tt, the plan's sqrt(2kT/(57 Cu)) = 52.4 uV times 57/56, because a charge on the summing node reaches the input through C1 + C2 only.

Margins
=======

``suitra verify`` prints each binding row's margin to the specification's limit at the worst run of its bench, and that of the project row decision_timing. The residue row counts the 30 mismatch samples at tt and the three corners. In ``make test`` it reads the benches' figures from the signoff run that has just finished and simulates only what signoff does not give (section Status). It fails when a binding row misses its limit, unless signoff/pending lists the row with a worst figure at least as bad, as in "worst 0.52 mV at ss_hot".

.. list-table:: Margins at the worst run (``make verify`` of 2026-12-21, schematic)
   :header-rows: 1
   :widths: 24 16 18 22 20

   * - Row
     - Limit
     - Worst
     - At
     - Margin
   * - opamp_dc_gain
     - at least 72 dB
     - 83.66 dB
     - ss_hot
     - 11.66 dB
   * - settling_error
     - at most 0.5 mV
     - 0.110 mV
     - tt
     - 0.390 mV
   * - peak_residue
     - at most 0.98 Vref
     - 0.9699 Vref
     - tt, sample 21
     - 0.0101 Vref
   * - comparator_offset
     - 3 sigma at most 17.5 mV
     - 2.42 mV
     - 30 samples
     - 15.08 mV
   * - supply_current
     - at most 1.0 mA
     - 0.866 mA
     - ff_cold
     - 0.134 mA
   * - startup
     - at most 2.0 us
     - 0.99 us
     - ss_hot
     - 1.01 us
   * - decision_timing (project row)
     - at least 0 ns
     - 3.23 ns
     - ss_hot
     - 3.23 ns

CI time
=======

CI must end within 60 minutes on 2 cores. The table gives the core-seconds of every bench's runs in the ``signoff run`` of ``make test``, with the op-amp as its schematic (the fresh-clone CI of 2026-12-21 on commit 41ae671, 8 cores) and as its extracted layout (the fresh-clone CI of 2026-12-21 on commit 28fb474, 6 cores). Each run's time runs from the writing of its deck to the last write of its log, as ``python3 doc/run_times.py`` reads them from a sign-off run's folder, and each run is one ngspice process with one thread.

.. list-table:: Core-seconds of the sign-off runs, schematic op-amp against extracted op-amp (the stage's benches held the schematics of its cells in both runs, so only the op-amp's own benches ran on its extracted netlist)
   :header-rows: 1
   :widths: 22 30 16 16 16

   * - Bench
     - Runs
     - Schematic op-amp
     - Extracted op-amp
     - Factor
   * - opamp_ac
     - 3 corners
     - 37
     - 1,096
     - 30
   * - opamp_start
     - 3 corners (5 us, then 2.4 us)
     - 47
     - 430
     - 9.1
   * - noise
     - 3 corners
     - 34
     - 1,545
     - 45
   * - residue
     - 30 samples
     - 1,102
     - 1,005
     - 0.91
   * - decision_timing
     - 3 corners
     - 439
     - 496
     - 1.13
   * - startup
     - 3 corners
     - 369
     - 310
     - 0.84
   * - comparator
     - 30 samples
     - 215
     - 185
     - 0.86
   * - settle
     - 3 corners
     - 200
     - 182
     - 0.91
   * - comparator_decision
     - 3 corners
     - 110
     - 91
     - 0.83
   * - supply, powerdown, cap_array
     - 3 corners each
     - 56
     - 49
     - 0.88
   * - all benches
     -
     - 2,609
     - 5,389
     - 2.07

The stage's benches held the schematics of its cells in both runs, so only the op-amp's own benches ran on its extracted netlist. The three benches of the op-amp alone take 9 to 45 times as long, because each of their operating points comes from a transient of the whole extracted op-amp, whose every finger is a device of its own on a resistor mesh. The opamp_start bench was shortened from 5 us to 2.4 us for this, and on the schematic it now takes 6 s to 7 s a corner (``signoff sim --schematic`` of 2026-12-21). opamp_ac and opamp_start solve with KLU, which finds their operating points about five times faster than ngspice's default solver. The noise bench cannot, because ngspice runs no noise analysis with KLU, and its four operating points come from a transient of 3 ms instead of 100 ms.

With the extracted op-amp, ``make test`` took 2,736 s on 6 cores (taskset -c 2-7) with 9,801 s of user time, and the whole CI 45:40 (the fresh-clone CI of 2026-12-21 on commit 3574d5d, while two other CI runs shared the other two cores). With the schematic op-amp it took 1,875 s on 8 cores with 5,685 s of user time (commit 41ae671). The faults took 1,231 s and the specification's benches 1,041 s of that run. On 2 cores the user time alone gives about 82 minutes, so the CI no longer fits its 60 minutes there. The op-amp's three benches are the cause, about 3,070 core-seconds of the specification's runs and about 430 more in the clamp fault's opamp_start runs, and the stage's own extraction will add to every stage bench. The stage layout therefore needs shorter forms of these three benches before it is extracted.

Calibration
===========

Each stage has two calibration constants, S1 and S2. They are the codes X that the later stages give for the residue of this stage at zero input, with D forced to 0 for S1 and to 1 for S2 (section III-C of the paper). When D = 1 the corrected code is Y = X + S1 - S2, which removes the missing codes at the carry. Stages are calibrated from the end of the pipeline toward its input, each through later stages that are already calibrated.

To measure S1 you hold CAL high and DCAL low. To measure S2 you hold CAL high and DCAL high. Each constant is the mean of 2048 samples, taken without truncation. Inputs near the trip point cannot replace CAL and DCAL, because at any input the comparator picks one D. Inputs 5 mV either side of the trip point would put about 19 mV of error into S1 - S2, the stage gain times their 10 mV spacing.

The chain bench drives two extracted stages across the major carry of the first. It measures S1 and S2 through CAL and DCAL and shows that the calibrated code steps by one code at the carry.

Status
======

The capacitor array mx2_cap_array exists with its GDS, LEF and SPICE views, its layout check (``suitra check-layout``) and its capacitance bench. The op-amp mx2_opamp exists as a sized schematic and as a layout drawn by the device generator, clean in DRC, LVS and RC extraction, with its opamp_ac and opamp_start benches run on the extracted layout, and its guide is "MX2 op-amp". Every bench of the stage runs on the stage's schematic with the schematics of its cells. With the drawn op-amp inside, the peak_residue row fails at ff_cold, and with the drawn array inside, the settle bench fails at tt. The comparator mx2_comparator exists as a sized schematic with its offset and decision benches, and its guide is "MX2 comparator". The stage mx2_stage exists as a schematic over the three cells with its switches, gating logic and bias, and with its settle, supply, powerdown, residue, decision_timing, startup and noise benches. Every binding row is met on the schematic at the three corners, and peak_residue and comparator_offset over the 30 samples. The faults delete_c3_tile, halve_tail_width and remove_startup_clamp fail the peak_residue, settling_error and startup rows. Every bench draws its networks and loads from the generated view mx2_loads.spice, and signoff loads that view into every run. ``make test`` compares the sizing's predictions with the figures of its own signoff run, and it simulates only the op-amp's operating point, the comparator's preamplifier and the residue's corners, which signoff does not run. The layouts of the comparator and the stage, and the later blocks, are listed in signoff/pending.
