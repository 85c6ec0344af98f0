=============
Design review
=============

This table gives you every finding against the plan in "suitra architecture", the fix made in the plan, and the test or run that covers it. Rows R1 to R9 are the findings of "Design review of the architecture". Rows R10 to R12 come from a second review of the plan, whose cases were worked from the plan and the specification without simulation. Rows R13 to R16 come from the review of the plan's layout sections before the first transistor cell was drawn.

Where a row says that its cover is not built yet, its key (suitra:review:R1 and so on) is listed in signoff/pending until that cover exists.

.. list-table::
   :header-rows: 1
   :widths: 12 34 8 26 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1. Settling split was inconsistent
     - The plan ended slewing at 0.1 V after 20 ns and counted linear settling from there. A Miller op-amp leaves slewing only when the error falls to 2/(β gm/ID), which is 0.36 V at ss and 85 C. With the plan's values a single-pole model ends 2.2 mV off at 190 ns.
     - high
     - The time constant comes from T = τ[(V0/V_L - 1) + ln(V_L/ε)] and a step model with both poles, sized at the slow corner with cap high. The op-amp needs at least 37 MHz there.
     - The tests of tests/step.rs compare the step model with hand calculations of the settling formula at both edges of slewing and with an ngspice macro-model of the loop at β = 0.49, 40 MHz and 65 degrees. The settle bench ("MX2 stage", section Settling) runs the stage at the three corners, and ``suitra verify`` holds its settling time to the step model's within a factor of 1.50.
   * - R2. Settle load was too light
     - A fixed 3.0 pF per side assumed a 50 fF unit and a next stage starting from the common mode. The kit's MIM unit is 53.0 fF (61.3 fF at cap high). The real next stage keeps C1 at a reference and C2 and C3 at its old residue, and the output must move up to 3 pC per side instead of 1.5 pC.
     - high
     - Unit values come from the model expression at each corner. Every settling bench is loaded by a real next stage that carries the worst stored state.
     - The test mim_unit_matches_an_ac_run (tests/tables.rs) compares the unit value that suitra reads from the model expression with an ngspice AC run of one cap_mim_m3_1 at the three cap corners. The settle bench loads the stage with the next stage's input network of kit MIM units, its switches and its comparator, with C1 at the opposite reference and C2 at the opposite carry residue.
   * - R3. Mismatch constants were per device
     - The kit's 8.2 mV um (nfet) and 12 mV um (pfet) are single-device σ(VT). A pair sized with 8.2 mV um for σ = 1.27 mV gave σ = 1.71 mV, and the worst of 30 samples pushed the residue to 0.983 Vref.
     - high
     - Pairs are sized with 11.6 and 17.0 mV um. The load pair and the latch are added to the offset budget, and the comparator input capacitance (about 0.2 pF per side) is carried into the load.
     - The test pair_constants_match_the_kit_line (tests/tables.rs) reads the kit's constants and compares the nfet pair constant with the kit's own note. The comparator is sized with the pair constants, its loads and its latch, and its input capacitance is carried into the op-amp's load ("MX2 comparator"). The comparator_offset row is met on the schematic over 30 mismatch samples. The residue bench runs the peak_residue row over the same 30 samples ("MX2 stage", section Residue at the carry).
   * - R4. CI time did not fit
     - The CI table was summed wrongly and counted each fault at 8 minutes. Because signoff re-extracts each fault's copy and re-runs its whole row with the samples, the estimated run exceeded 60 minutes on 2 cores.
     - high
     - The faults are costed in full. The rate r of the extracted stage is measured at its first extraction and the CI table is rebuilt from it. The residue bench finds the trip point in one transient of at most 7 cycles and reports a safe-side peak.
     - Not built yet (suitra:review:R4). The planned cover is the measured r with the rebuilt CI table when mx2_stage is first extracted, and the CI run time recorded when each issue is closed.
   * - R5. Clamp-removal fault was not shown to fail
     - At ss and 3.0 V the switched-capacitor CMFB refresh from ideal sources pulls the control node back by charge sharing in every PHI1. The clamp-less copy may then leave the rail in about 1 us and still meet the startup row. A continuous start-up path outside the clamp and an .ic with uic weakened the test further.
     - high
     - Before sizing, the clamp-less op-amp is simulated in the PHI1 connection with the outputs at VDD at the three corners to find the node that holds the stuck state. The clamp and any continuous start-up path act on that node. The stuck time without the clamp is recorded, and the startup bench uses .ic without uic. If the clamp-less copy is not stuck past the specification's 2 us, the design is not weakened and the fault stays a listed miss.
     - ``make stuck-study`` runs the clamp-less op-amp core in the sample phase's connection at the three corners. It stays stuck from VDD at every corner and recovers from VSS by itself, and the op-amp with its clamp recovers from both ("MX2 op-amp", section Stuck-state study). The clamp holds the CMFB's continuous sense path, and the remove_startup_clamp fault removes both and fails the op-amp's project row opamp_start. The stage's startup bench ("MX2 stage", section Start-up) releases PD with the outputs at both rails, and the remove_startup_clamp fault fails the specification's startup row, because the clamp-less stage stays stuck from VDD at every corner.
   * - R6. A one-unit C3 cannot be centred on an even core
     - In the 12 x 10 core the centre is a corner shared by four units. A one-unit C3P or C3N sits half a pitch off centre, and a check for exact centring fails on every build.
     - medium
     - C3P and C3N take diagonally opposite cells of the central 2 x 2 block. The check requires their joint centroid at the centre and exact centring of each C1 and C2 group.
     - ``suitra check-layout`` on the built GDS, which also confirms that the dummy ring is complete and tied to VSS. Its tests in tests/layout_check.rs include a moved C1 unit (moved_c1_unit_fails), both C3 units on one side (c3_pair_on_one_side_fails), a missing ring dummy (missing_ring_dummy_fails), a garbled GDS and a missing GDS. The faults move_c1_unit, c3_same_side and remove_ring_dummy in signoff/mx2_stage.toml must make the check fail.
   * - R7. Pending keys under suitra: excused no sign-off row
     - The configuration is named mx2_stage, and signoff treats a key such as suitra:spec:settling_error as a project item. An unmet binding row then ends SIGNOFF FAIL instead of OPEN.
     - medium
     - Sign-off items are listed under mx2_stage:spec:ROW (ROW/schematic before the layout exists) or mx2_stage:CHECK:ITEM. Keys under suitra: are kept for the project's deliverables.
     - ``signoff run`` in CI, which ends SIGNOFF OPEN and not FAIL, with the unmet rows listed in signoff/pending under mx2_stage:spec:ROW keys. signoff refuses a ROW/schematic row while nothing fails under it, so those rows are added with the first schematic benches.
   * - R8. Noise figure read low and missed a term
     - ``.noise`` through a fully-on nfet_g5v0d10v5 switch read 46.9 uV rms against a kT/C of 64.3 uV, because the kit gives such a device negative thermal noise. The op-amp noise frozen on the top plates in PHI1 (about 72 uV for Cc = 1.06 pF) was left out.
     - medium
     - The op-amp noise comes from ``.noise`` without switches, and the sampled, PHI1 and switch terms are added by calculation. Cc and the tail current are sized with the PHI1 term in view, and the best figure is printed if the stretch row stays unmet.
     - The noise bench ("MX2 stage", section Noise) takes the op-amp's noise from ``.noise`` with the switches drawn as resistors of their measured values, and adds the sampled term by calculation. The test of tests/noise.rs compares its amplify term with a hand calculation, and a stand-in op-amp of known noise checks every term. The figure misses the stretch row (167 uV at tt), and the PHI1 term is about twice the plan's estimate.
   * - R9. Power-down with an ideal IBIAS sink
     - With PD high and the ideal 10 uA sink of the bench still on, the opened IBIAS pin falls to -0.56 V or -28 V and forward-biases a junction. VDD then supplies 5 to 10 uA, the powerdown row fails, and the startup bench starts outside the device ratings.
     - medium
     - Every bench turns its IBIAS source off while PD is high, as the shared bias generator will. The powerdown bench checks that the pin stays between VSS and VDD.
     - The powerdown bench turns its IBIAS source off with PD and refuses a figure when the pin leaves the supply. The test powerdown_refuses_an_ibias_source_left_on (tests/stage.rs) leaves the source on and sees the pin at -23 V and no figure. The startup bench turns each copy's source on only at the PD release, and its tests leave a source on and see the pin at -6.7 V and no figure.
   * - R10. S1 and S2 cannot be measured at transistor level
     - Calibrating a stage in a chain needs its codes at one zero input with D forced to 0 and then to 1. The stage can neither force D nor zero its input, and at any input the comparator picks one D, so only one of the two codes exists. Inputs 5 mV either side of the trip point put 1.931 x 10 mV = 19 mV of error into S1 - S2. The fault would appear only in the third release, after the layout, LEF and symbol are signed off.
     - high
     - The stage gets two more inputs. While CAL is high, the stage samples VCM instead of VINP and VINN, and DCAL replaces the comparator's bit in the reference gating. The chain bench measures S1 and S2 through them.
     - The stage has the CAL and DCAL inputs ("MX2 stage", section Switches and gating). The chain bench that measures S1 and S2 through them is not built yet (suitra:review:R10).
   * - R11. A late decision hides below the peak residue
     - At the slow corner, with the input just past the trip point and the previous D opposite, the SR latch holds the old D until the new decision, and PHI2 first connects the wrong reference. If D changes 10 ns after PHI2 rises, the output may have to cross up to 1.9 V in 80 ns. With τ = 9 ns about 3.6 mV of error is left at 190 ns. The residue magnitude is then about 0.962 Vref, below the specification's 0.98 Vref, and the peak_residue row passes.
     - high
     - A check on the extracted stage at every corner shows that, with 0.5 mV of overdrive after an opposite decision, D and the reference gating are valid before PHI2 rises.
     - The decision_timing bench ("MX2 stage", section Decision timing) searches the trip point after each opposite decision and times D and its complement 0.25 mV to 0.375 mV past it at every corner. The project row decision_timing holds the margin to PHI2 at 0 ns or more. Its tests in tests/residue.rs run it on a behavioural stage with known delays, either of the two signals later, and delays just before and just after PHI2.
   * - R12. The stuck state can be at VSS
     - The stuck state is searched for and tested only with the outputs at VDD. With an NMOS input pair folded into an NMOS second stage, both outputs sit at VSS after a long sleep. PHI1 ties them to the inputs and the pair is off. The fold current drives the first-stage outputs high, and the second-stage NMOS devices hold the outputs at VSS.
     - high
     - The search starts from VSS as well as from VDD, and the clamp must release every stuck state found. The startup bench reports the longer of the two start times.
     - The stuck-state study and the opamp_start bench start from both rails and report the longer recovery. The stage's startup bench starts one copy from each rail, with .ic and without uic, and reports the longer time.
   * - R13. A thick-oxide marker drawn per device fails every pfet group
     - M5 (10 fingers of 10/2) sits in a VDD well. The n-tap ring lies at least 0.27 um from the device's diffusion and the well encloses the ring by 0.33 um (hvdifftap.19), so the well edge lies at least 0.75 um outside the device. A marker drawn over each device with the kit's enclosure stops short of that edge, and the ring's tap straddles or lies outside it (hvdifftap.21, hvdifftap.22). Two separate high-voltage wells of one net placed 1.27 um apart also fail, because hvnwell.8 asks for 2.0 um between any two such wells whatever their nets.
     - high
     - One thick-oxide shape covers each ringed group whole, wells and tap rings included, with 0.18 um of enclosure. Wells that are not merged keep 2.0 um.
     - The device generator's test cell mx2_devices holds a pfet pair in a TAIL well beside a VDD well, and mx2_opamp holds a VDD well, the input pair's TAIL well and the CMFB pair's CTAIL well, each group 2.0 um from the next. Both cells pass signoff's drc in the kit's KLayout deck and in Magic's full rules ("Device generator", and "MX2 op-amp", section Layout). The test every_group_has_one_marker_over_its_ring_and_well (tests/device.rs) checks the marker's enclosure of every diffusion and tap and the gap between the wells.
   * - R14. The CI table did not hold the benches as built
     - The table was written before the benches. decision_timing (24 periods, 4.8 us a corner) and opamp_start (two op-amp copies of 5 us) were not in it, startup runs two stage copies of 3 us, and the clamp fault on opamp_start is a fourth fault. Each fault copy also rebuilt suitra and re-ran the tables and the sizing before its re-extraction. The corrected table reaches 50 minutes on 2 cores at r = 22 s/us, and the schematic stage already runs at 20 to 30 s/us.
     - high
     - ``suitra verify`` reads the figures of the sign-off run that ``make test`` has just made, tables and sizing are file targets that a fault copy reuses, and each bench is as long as its row needs. The table is rebuilt from measured core-seconds when the op-amp is first extracted and again for the stage.
     - The CI time on 8 cores and on 2 cores is recorded in the closing note of every issue from the op-amp layout on. The op-amp's extraction is costed bench by bench in "MX2 stage", section CI time. The table for the extracted stage comes with the stage's layout (suitra:review:R14).
   * - R15. The area estimate was below the bare device area
     - The netlists hold 247 fingers in the op-amp, 81 in the comparator and 257 in the stage's switches, logic and bias. Their bare diffusion is 7,740 um2, and the op-amp's 70 MIM units take another 3,240 um2. With tap rings, well spacing and channels (about 1.6 times the devices) and the array's 8,940 um2, the stage is about 24,600 um2 before its supply ring and the gaps of the floorplan, against 8,800 um2 planned for everything but the array and the 30,000 um2 stretch row.
     - medium
     - The area is estimated per cell from its finger and MIM counts, and the op-amp's MIM capacitors may sit over its own device rows.
     - ``make layout`` prints the estimate of every cell beside the drawn area, and signoff prints mx2_opamp.area_um2. The drawn op-amp is 1.7 times its estimate ("MX2 op-amp", section Layout), so the estimate still reads low. The stretch row on the area of mx2_stage is judged when the stage is laid out (suitra:review:R15).
   * - R16. Coupling that is positive feedback was not budgeted
     - A coupling Cx from a summing node to the output that is not in its own feedback path, or to the C2 and C3 bottom plates of the other side, which PHI2 ties to that output, lowers the effective feedback capacitance to 1,538 fF - Cx and raises the carry residue by about 0.63 mV per fF. Twenty micrometres of wire at minimum spacing is about 1.5 fF, so about 0.9 mV, against the 0.3 mV that the residue boundary leaves unallocated.
     - medium
     - The opposite output and the opposite feedback bottom plates join the nets that may not run beside a summing node, and suitra reads the extracted stage and fails when a summing node's coupling to its own C1 bottom plate plus its positive-feedback coupling exceeds 2.2 fF.
     - Not built yet (suitra:review:R16). The planned cover is that coupling check on the extracted mx2_stage with its tests, and peak_residue over the 30 samples after extraction.
