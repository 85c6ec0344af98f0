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

Op-amp start-up
===============

The op-amp is a two-stage Miller design. Its common-mode feedback is switched-capacitor on the output, refreshed in PHI1, with a continuous path for start-up. A start-up clamp (the devices M25 and M26 of the paper, section V-A) senses an output common mode near a rail and forces the CMFB control node toward its operating range. The clamp carries no current in normal operation.

Whether a topology has a stuck state, and at which rail, is not known before simulation. A switched-capacitor refresh or a continuous start-up path can pull a control node back by itself. A stuck state can also hold both outputs at VSS. For example, with an NMOS input pair folded into an NMOS second stage, PHI1 ties outputs that sit at VSS to the inputs, the pair is off, and the second-stage NMOS devices hold the outputs at VSS.

Before the op-amp is sized, the clamp-less op-amp is simulated in the PHI1 connection at the three corners of the specification, once with both outputs forced to VDD and once with both forced to VSS. The outputs are set with .ic and without uic, because with uic only the named piece of an extracted RC net is set. The node that holds each stuck state is identified, and the clamp must release every stuck state found. A continuous start-up path counts as part of the clamp, and the remove_startup_clamp fault removes both.

The op-amp's own guide ("MX2 op-amp", section Stuck-state study) gives the study's results. The clamp-less core stays stuck with both outputs at VDD at every corner, and the clamp releases that state.

The time that the clamp-less copy stays stuck is recorded. If it does not exceed the startup limit of the specification, the design is not weakened to make it so, and the fault stays a listed miss. The startup bench releases PD with the outputs at each rail in turn and reports the longer of the two start times.

Calibration
===========

Each stage has two calibration constants, S1 and S2. They are the codes X that the later stages give for the residue of this stage at zero input, with D forced to 0 for S1 and to 1 for S2 (section III-C of the paper). When D = 1 the corrected code is Y = X + S1 - S2, which removes the missing codes at the carry. Stages are calibrated from the end of the pipeline toward its input, each through later stages that are already calibrated.

To measure S1 you hold CAL high and DCAL low. To measure S2 you hold CAL high and DCAL high. Each constant is the mean of 2048 samples, taken without truncation. Inputs near the trip point cannot replace CAL and DCAL, because at any input the comparator picks one D. Inputs 5 mV either side of the trip point would put about 19 mV of error into S1 - S2, the stage gain times their 10 mV spacing.

The chain bench drives two extracted stages across the major carry of the first. It measures S1 and S2 through CAL and DCAL and shows that the calibrated code steps by one code at the carry.

Status
======

The capacitor array mx2_cap_array exists with its GDS, LEF and SPICE views, its layout check (``suitra check-layout``) and its capacitance bench. The op-amp mx2_opamp exists as a sized schematic with its opamp_ac and opamp_start benches, and its guide is "MX2 op-amp". The comparator mx2_comparator exists as a sized schematic with its comparator bench, and its guide is "MX2 comparator". The layouts of the op-amp and the comparator, the switches, the stage and its other benches are listed in signoff/pending.
