==============
MX2 comparator
==============

The comparator mx2_comparator decides the bit D of the stage from the stage input at the end of the sample phase. It is a preamplifier feeding a clocked regenerative latch, followed by an SR latch that holds D from one strobe to the next. suitra sizes it from its own gm/ID tables each time you run ``make``, and you change its targets in the ``[comparator]`` section of design/mx2_stage.toml.

Design
======

The preamplifier is an NMOS pair on an NMOS tail source. Each side is loaded by a long PMOS device whose gate sits at VSS, so the load works in triode as a resistor to VDD. The preamplifier output therefore sits a few hundred millivolts below VDD, and the gain is gm1 times the load's resistance.

The latch is a StrongARM latch. It resets while PHI1E is high and regenerates while PHI1E is low, so the strobe is PHI1E falling at 94 ns of the period. Its tail is a switch on the inverted PHI1E in series with a limiting NMOS device on the bias node NBIAS. The limiter holds the input pair of the latch near its own gm/ID while it integrates, although the preamplifier outputs sit close to VDD. Without it the latch's integration gain fell to about 1 at ff_cold, and its decision in the reset-to-strobe cycle depended on the state that the SR latch held.

Each latch output drives an inverter, and the two inverters set and reset an SR latch of two NOR gates. The inverters keep the SR latch's state from loading the two latch outputs unequally. D rises when the latch output LN falls, which happens when INP is above INN by more than the trip point.

The bias is the op-amp's. IBIAS (10 uA sunk from the pin) flows through a PMOS diode, a PMOS mirror feeds an NMOS diode NBIAS, and NBIAS sets the preamplifier tail and the latch limiter. When PD is high, the IBIAS diode is opened from its pin, PBIAS is pulled to VDD and NBIAS is parked at VSS, so every static current is off. The latch, the inverters and the SR latch draw current only while the clocks run.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Description
   * - INP, INN
     - in
     - stage input, common mode VCM
   * - PHI1E
     - in
     - early sample phase; its falling edge is the strobe
   * - D, DB
     - out
     - decision and its complement, valid from the strobe until the next strobe
   * - PD
     - in
     - power-down, active high
   * - IBIAS
     - in
     - 10 uA sunk from the pin
   * - VDD, VSS
     - supply
     - 3.0 V to 3.6 V

Sizing
======

``make size`` runs ``suitra size``, which sizes the comparator before the op-amp, because the comparator's input capacitance is part of the op-amp's load. The offset budget comes from the residue boundary of the stage (5.0 mV worst of 30 samples, so a sigma of at most 1.27 mV), not from the specification's 17.5 mV row. The sizer aims at the design target of 1.10 mV, because a sigma read from 30 samples scatters by about 13%.

1. It sizes each triode load for its drop (0.5 V) at half the tail current at the slow corner. The load's current against its drop comes from the tables at VGS = VDD, as a quadratic through the origin, 0.3 V and 0.8 V (exact for a square-law device in triode) and straight lines through 0.8, 1.5 and 2.5 V. Above a drop of about 0.55 V a load could no longer carry the whole tail current when a full-scale input steers it to one side, and the preamplifier would then take far longer to recover.
2. It places the pair's common source from the pair's VGS at its body bias, and forms the gain gm1/(gds1 + gds_load) and the output pole.
3. It sums the offset. The pair contributes 11.6 mV um / sqrt(WL), the kit's nfet constant of 8.2 mV um times sqrt(2). The loads contribute 17.0 mV um / sqrt(WL) times gm_load/gm1. The latch's own input pair acts while the latch integrates, and its cross-coupled pairs act after it, so they are divided by the integration gain (gm/ID of the latch input times the cross device's VT). The latch's offset is divided by the preamplifier gain.
4. It adds pair fingers of 10/2, two at a time from the pair's own need rounded up to an even count, until the pair's share, beside the loads and the latch at the worst corner, is met. It stops with an error if the pair needs more gate area than ``max_pair_area_um2`` allows.
5. It predicts the input capacitance per side, Cgg + (Cgd + overlap) times the gain, and the decision time at 0.5 mV of overdrive: three gate delays, the integration and the regeneration from the integrated difference to VDD/2 with the latch time constant.

The input pair and the latch's input and cross-coupled pairs have an even count of fingers a side, because each is drawn interleaved ABBA ("MX2 op-amp", section Design). The latch's pairs keep the counts of the design input, and the sizer stops with an error if either count is odd.

The sizer writes build/sizing/mx2_comparator.json, which ``suitra netlist`` turns into views/mx2_comparator.spice, and a report build/sizing/mx2_comparator.txt.

In the sizing of ``make verify`` of 2026-12-21 the sizer chose 8 fingers of 10/2 for each input device (160 um2) and loads of 3.565/4.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Predicted figure
     - tt
     - ss_hot
     - ff_cold
   * - preamplifier gain
     - 6.00
     - 7.97
     - 4.74
   * - preamplifier bandwidth (MHz)
     - 48.1
     - 30.9
     - 76.1
   * - input capacitance per side (fF)
     - 534
     - 597
     - 495
   * - offset sigma, pair (mV)
     - 0.917
     - 0.917
     - 0.917
   * - offset sigma, loads (mV)
     - 0.107
     - 0.160
     - 0.068
   * - offset sigma, latch (mV)
     - 0.445
     - 0.337
     - 0.560
   * - offset sigma (mV)
     - 1.024
     - 0.990
     - 1.077
   * - latch time constant (ns)
     - 0.022
     - 0.028
     - 0.017
   * - decision time (ns)
     - 0.62
     - 0.81
     - 0.45
   * - static current (uA)
     - 60
     - 60
     - 60

The static current is the IBIAS diode's 10 uA, the NBIAS branch's 10 uA and the preamplifier's 40 uA. The latch's current flows only while it regenerates and is not in this figure.

Bench
=====

Two benches run unchanged under ``suitra verify``, ``suitra bench`` and signoff. The offset bench (comparator, benches/comparator.sp) prints offset_mv alone, because the specification's offset row runs it over the 30 mismatch samples at tt. signoff runs it over the samples only, and ``suitra verify`` runs it at the three corners itself for the offsets without mismatch. The decision bench (comparator_decision, benches/comparator_decision.sp) runs the same offset search first, as the centre of its later searches, and prints every figure of the table. It runs at the three corners only, because the project row comparator_decision has no samples. At tt the offset bench takes about 6 s a run and the decision bench about 29 s, on one core (``signoff sim`` of 2026-12-21).

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Meaning
   * - offset_mv
     - trip point, found by halving a bracket of +-16 mV in 11 steps after checking both ends, one period from the operating point per try, within one ngspice run (so a mismatch sample keeps its devices)
   * - trip_low_mv, trip_high_mv
     - trip point after a full-scale low and after a full-scale high decision, each found by halving a bracket of +-0.25 mV about offset_mv in 4 steps, one run of two periods per try whose first period takes the opposite decision
   * - decision_ns
     - strobe to D within 10% of its new rail, with the input 0.5 mV past trip_low_mv (rising) or trip_high_mv (falling) in a period that follows a full-scale opposite decision, the larger of the rising and falling decision (decision_rise_ns and decision_fall_ns)
   * - kickback_mv
     - largest disturbance of either input from its source, from one strobe through the latch's reset to the next strobe, with the sources behind 51 kOhm (the op-amp's largest output resistance) and no load capacitance
   * - kickback_diff_mv, kickback_strobe_mv
     - the same as a differential disturbance, and its value at the second strobe

A try of any search counts only if D and DB both lie within 10% of a rail 14 ns after the strobe. A try after an opposite decision also needs D on the opposite rail 4 ns before its strobe. The bench stops with an error line if a try gives no decision, if offset_mv lies outside its bracket, or if all tries of a search after an opposite decision fall on one side, which happens when that trip point lies more than 0.219 mV from offset_mv. The final bracket of offset_mv is 15.6 uV wide, and that of each later search 31.3 uV. D and DB are each loaded with 20 fF, the input of two gates.

The searches after an opposite decision run with a step of 0.05 ns. In runs of their tries at ff_cold outside the project (2026-12-21), a step of 0.09 ns or more let the decisions near the trip point flip back and forth over about 0.1 mV, while 0.08 ns and less gave one clean trip point. Their first strobe comes at 14 ns instead of 94 ns, because the operating point already holds the full-scale input, and the same runs found the same trip points with either lead at 1 uV steps. The search of offset_mv keeps ngspice's default step of 0.1 ns.

The specification's row comparator_offset takes 3 sigma of the offset bench's offset_mv over 30 mismatch samples at tt. The project row comparator_decision holds the decision bench's decision_ns to 5.0 ns at every corner, because D must be valid before PHI2 rises 6 ns after the strobe and the reference gating needs its own gate delay.

Results
=======

The figures below come from ``make verify`` of 2026-12-21 on the schematic, at each corner and over the 30 samples at tt.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Simulated figure
     - tt
     - ss_hot
     - ff_cold
   * - decision time (ns)
     - 1.55
     - 2.22
     - 1.11
   * - trip point after a low decision (mV)
     - -0.008
     - -0.008
     - +0.008
   * - trip point after a high decision (mV)
     - -0.008
     - -0.008
     - +0.008
   * - offset without mismatch (mV)
     - +0.008
     - +0.008
     - -0.133
   * - kickback, either input (mV)
     - 166
     - 156
     - 167
   * - kickback, differential (mV)
     - 4.1
     - 6.9
     - 3.1
   * - kickback at the next strobe, differential (uV)
     - 1.0
     - 0.6
     - 0.7

Over the 30 samples at tt the offset has a mean of -0.07 mV and a sigma of 0.78 mV, so 3 sigma is 2.34 mV against the specification's 17.5 mV, and the worst sample is 1.41 mV against the residue boundary's 5.0 mV.

The trip points after a low and after a high decision fall in the same 31.3 uV bracket at every corner, and in every sample at tt of ``signoff sim`` of 2026-12-21, which ran both searches in one bench before the benches were split, so the bench resolves no hysteresis. Over the samples they lie within 0.05 mV of offset_mv. At ff_cold they lie within 0.03 mV of zero while offset_mv reads -0.133 mV, because the default step of the first search lets its decisions near the trip point flip. The bench of ``make test`` of 2026-12-20 placed the timed inputs about offset_mv, so at ff_cold it timed the rising decision about 0.36 mV past the trip point after a low decision and found 1.12 ns.

.. image:: images/mx2_comparator_offset.png

The single-ended kickback is large because the sources have no capacitance. In the stage the input node also holds C1 and C2 of the stage (3 pF per side) and the previous op-amp's load, so the same charge moves it by far less. The differential kickback has decayed to a few microvolts by the next strobe.

The waveform shows the decision at ss_hot. PHI1E falls at 294 ns, the latch's limited tail pulls both preamplifier outputs down by about 0.7 V in common mode, LN falls and D rises.

.. image:: images/mx2_comparator_regeneration.png

``make doc-images`` draws both pictures with ``suitra comparator-plots``. The histogram counts the samples of the last ``make verify``, and the waveform comes from a copy of the decision bench that writes the first timed decision's waveforms.

Predicted against simulated
===========================

``suitra verify`` compares the offset sigma of the 30 samples (bar 1.30), the preamplifier gain from an AC run of the preamplifier (bar 1.20), and prints the input capacitance and the decision time with their factors. Each cell gives the predicted and the simulated figure, with the factor between them. The figures come from ``make verify`` of 2026-12-21.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - offset sigma (mV)
     - 1.024 / 0.782 (1.311, a miss)
     -
     -
   * - preamplifier gain
     - 6.00 / 6.38 (1.063)
     - 7.97 / 8.96 (1.125)
     - 4.74 / 5.03 (1.061)
   * - input capacitance (fF)
     - 534 / 522 (1.023)
     - 597 / 569 (1.050)
     - 495 / 502 (1.014)
   * - decision time (ns)
     - 0.62 / 1.55 (2.51)
     - 0.81 / 2.22 (2.74)
     - 0.45 / 1.11 (2.48)

The offset sigma of the 30 fixed samples misses its bar by a little, and signoff/pending lists it. A run of the bench over seeds 31 to 90 outside the project (same netlist, 60 samples) gave a sigma of 1.06 mV, a factor of 1.03 on the prediction, so the first 30 draws read low rather than the sizing high. The decision time is predicted 2.5 to 2.7 times short. The prediction takes the regeneration with the full gm of the cross pairs at mid-rail, while the limited tail slows the NMOS side, so it is only a guide.

Hand calculation of the offset
==============================

The pair's share follows from the device sizes alone. Each input device is 8 fingers of W = 10 um and L = 2 um, so WL = 160 um2 and the pair's sigma is 11.6 / sqrt(160) = 0.917 mV. The loads (3.565/4, WL = 14.3 um2) differ by 17.0 / sqrt(14.3) = 4.5 mV, and gm_load/gm1 = 7.4/343 at tt refers this to 0.10 mV at the input. The latch's input pair (4 fingers of 10/0.5, WL = 20 um2) differs by 2.6 mV, and the preamplifier gain of 6.4 refers it to 0.41 mV. Together this gives sqrt(0.917² + 0.10² + 0.41²) = 1.01 mV, against 0.78 mV over the bench's 30 samples and 1.06 mV over 60 further samples.
