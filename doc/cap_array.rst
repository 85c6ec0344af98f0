===============================
Capacitor array (mx2_cap_array)
===============================

The cell mx2_cap_array holds the MX2 capacitor network of both sides of the stage: C1, C2 and C3 for the positive side (C1P, C2P, C3P) and for the negative side (C1N, C2N, C3N). Every capacitor is built from one unit, a sky130_fd_pr__cap_mim_m3_1 drawn as the design input gives it (5.0 um x 5.0 um). The top plates (capm) of each side join its summing node, and the bottom plates (metal 3) of each capacitor join a port of their own, so the switches of the stage can drive them.

.. image:: images/mx2_cap_array.png
   :alt: Layout of mx2_cap_array

You build the cell with ``make``, which runs ``suitra netlist`` and ``suitra layout`` on design/mx2_stage.toml and writes build/gds/mx2_cap_array.gds, build/views/mx2_cap_array.spice and build/views/mx2_cap_array.lef. After a change of the design input or the tiler, ``make update-views`` copies the netlist and the LEF into views/, where signoff compares them with every build.

Ports
=====

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Layer
     - Description
   * - SUMP, SUMN
     - met4
     - summing nodes, the top plates of the positive and the negative side (pins at the top of the two side spines)
   * - B1P, B2P, B3P
     - met2
     - bottom plates of C1P, C2P and C3P (pins at the left end of the buses below the array)
   * - B1N, B2N, B3N
     - met2
     - bottom plates of C1N, C2N and C3N
   * - VSS
     - met3
     - both plates of every dummy unit (the dummy sheet, labelled at the lower left ring unit)

The netlist lists each capacitor as one instance with its multiplier (m = 28 for C1 and C2, m = 1 for C3) and the dummies as one instance with both terminals on VSS, which LVS drops as shorted.

Placement
=========

The 114 active units sit in a core of 12 x 10 cells with 6 spare cells, and a ring of one dummy unit surrounds the core. The placement follows three rules:

- Every C1 and C2 group is point-symmetric about the array centre, so its centroid lies exactly at the centre and a linear gradient cancels in each capacitor.
- The positive and the negative side take the two colours of a checkerboard, and within each colour C1 and C2 alternate in pairs of columns. This keeps C1 and C2 interleaved on both sides.
- A one-unit group cannot be centred on an even core, so C3P and C3N take diagonally opposite cells of the central 2 x 2 block, each the other's point image. Their joint centroid lies at the centre.

The 6 spare cells are the point pairs farthest from the centre that the interleave leaves over, and they become dummies like the ring. The core size is part of the design input (cap_array.core_columns and cap_array.core_rows). The tiler refuses a core with an odd side, an odd C1 or C2, and a core whose half width plus height is odd, because that core has no point-symmetric interleave.

Routing
=======

Each bottom plate has a metal-3 tab on its right side, in the column gap. A via 2 in the tab drops to a metal-2 stub under the plate, which ends on the metal-1 line of its capacitor under the column. Each column carries at most five lines (B1P, B2P, B1N, B2N and one C3 line), and they run down to the metal-2 buses below the ring. The dummy plates of the ring and the spare cells are merged into one metal-3 sheet, and each dummy's top plate is tied to that sheet by a via 3 beside it.

Each top plate has a block of eight via 3 cuts under a metal-4 strap, which runs to a trunk in the gap above or below the unit. The trunks alternate between SUMN and SUMP from gap to gap, so every core row reaches both summing nodes and every unit sees one trunk of each side. The SUMP trunks end on a spine at the left of the array and the SUMN trunks on a spine at the right. Apart from each strap crossing the edge of its own bottom plate, the summing nodes run above no bottom-plate metal except where a trunk crosses a metal-1 line at right angles. The bottom-plate ports leave the array on the side opposite the summing-node pins.

The gap between units is set by the kit's rules, not by hand. The tab needs 0.425 um beyond the top plate, and any unrelated metal 3 must stay 1.34 um from a top plate, so the gap is 1.8 um and the pitch 6.8 um.

Layout check
============

``make check-layout`` runs ``suitra check-layout`` on the GDS. It traces every top and bottom plate through metals 1 to 4, the vias and the capm layer to the port labels, and confirms what extraction cannot see:

- the units lie on one grid of the size that the design input gives, core and ring together;
- every cell of the ring holds a dummy whose plates are both on VSS;
- each of C1P, C2P, C1N and C2N has its centroid exactly at the array centre, compared in whole nanometres;
- C3P and C3N have their joint centroid at the centre, and each of them sits on one of the central cells.

The check prints the centroid offset of every group and ends with ``layout check PASS`` or ``layout check FAIL``. It reads a flat cell of rectangles only, and it fails on a missing or unreadable file, on a label that lies on no metal, on two labels that short, and on a via that lands on nothing. The planted faults move_c1_unit, c3_same_side and remove_ring_dummy in tests/faults/ each make it fail in a copy of the project, and signoff runs them in every sign-off.

Sign-off and extracted figures
==============================

signoff runs DRC (the kit's KLayout deck and Magic's full rules), LVS, RC extraction and the LEF check on the cell. The bench benches/cap_array.sp then measures the extracted array at every corner by AC currents, with every port held at AC ground. The project's own row c1_c2_balance of the sign-off configuration limits the differential C1 against C2 to ±1500 ppm, because 0.15% of extra C1 costs 1.5 mV of residue margin.

The table gives the figures of ``signoff run signoff/mx2_stage.toml`` of 2026-12-20 (cell area 8939.6 um2, 100.4 um x 89.04 um). The unit values follow the model expression, the area capacitance times the drawn side plus 0.15 um squared, at each corner (2.0 fF/um2 x 5.15 um x 5.15 um = 53.045 fF at tt). On the schematic the bench gives 28 units x 53.045 fF = 1485.26 fF for C1 exactly.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - unit (fF)
     - 53.045
     - 61.347
     - 45.484
   * - C1P, C1N (fF)
     - 1509.6, 1509.4
     - 1742.1, 1741.9
     - 1297.9, 1297.7
   * - C2P, C2N (fF)
     - 1509.6, 1508.7
     - 1742.1, 1741.2
     - 1297.9, 1297.0
   * - C3P, C3N (fF)
     - 53.95, 53.98
     - 62.25, 62.29
     - 46.39, 46.42
   * - differential C1 against C2 (ppm)
     - 170
     - 147
     - 198
   * - differential gain (C1 + C2)/(C2 + C3)
     - 1.93115
     - 1.93113
     - 1.93117
   * - SUMP, SUMN parasitic beyond the plates (fF)
     - 60.8, 70.1
     - 60.8, 70.1
     - 60.8, 70.1

The extraction adds about 0.87 fF to every unit toward its own summing node and about 0.29 fF toward the other one (8.0 fF for all of C1), mostly from the trunks beside the plate edges. Because every unit sees one trunk of each side, this adds to C1, C2 and C3 in proportion, and the differential gain stays within 0.01% of 56/29. The summing-node parasitic is taken at a single extraction, so it is the same at every corner.
