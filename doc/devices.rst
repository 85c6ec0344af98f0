==============================
Device generator (mx2_devices)
==============================

suitra draws every transistor of the stage with its own device generator, from the transistor's line in the netlist that ``suitra netlist`` writes. Layout and schematic therefore come from the same sizing. The generator draws the kit's sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5 in rows, ends each row in dummy fingers, surrounds each group of rows with a tap ring, and covers each group with its well and one thick-oxide shape. Its test cell mx2_devices holds the least and the largest devices of the design and the op-amp's input pair.

.. image:: images/mx2_devices.png
   :alt: Layout of mx2_devices

You build the test cell with ``make``, which writes build/views/mx2_devices.spice from the sizing and draws build/gds/mx2_devices.gds and build/views/mx2_devices.lef from that netlist. ``make update-views`` copies the netlist and the LEF into views/. ``make test`` judges the cell with ``signoff run signoff/mx2_devices.toml``.

Devices
=======

A netlist line such as ``XM1 X1 INP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 L=1 W=9.355 nf=1 mult=14 m=14`` is drawn as 14 fingers of 9.355 um by 1 um. Each instance of ``m`` is one finger, so nf must be 1 and mult must equal m. The generator refuses a line that it cannot draw, and names the line and the rule:

- a width below 0.42 um (difftap.2) or a length below 0.5 um (hvpoly.13),
- a width or length that is not a whole number of nanometres on the 5 nm grid,
- m = 0, a missing or repeated parameter, and any other model.

A row is one diffusion strip crossed by its gate fingers. Source and drain strips alternate between the fingers, and each strip is shared by the fingers on either side. A finger's width is the strip's height and is drawn from the lower edge of the diffusion, so a width of 10.175 um or 9.355 um is exact and every edge stays on the grid. Each strip holds a column of contacts down its whole width, covered by li1 and strapped to a metal 1 stub by mcons. Above the diffusion every finger widens into a contacted poly pad under one npc strip, and the fingers of one device are joined by a poly bar there.

Every stub runs up on metal 1 to a horizontal metal 2 track of its net above the row and drops a via there. The tracks of a row are given by the left-edge method, so two nets whose pieces do not overlap share a track, and the two nets of a mirror pair (OUTP and OUTN, for example) share one where each lies on its own side. A track reaches from its net's first stub to its last and on toward the net's spine (section Routing). The values that the generator derives from the rules are these:

.. list-table::
   :header-rows: 1
   :widths: 45 15 40

   * - Dimension
     - Value
     - Set by
   * - source or drain strip, L = 0.5 um
     - 0.30 um
     - two metal 1 stubs side by side (m1.2)
   * - source or drain strip, L of 1 um or more
     - 0.28 um
     - a contact and its spacing to the gates (licon.1, licon.11)
   * - gate contact above the diffusion
     - 0.235 um
     - poly contact to p diffusion in Magic's deck (licon.14)
   * - metal 1 stub and metal 2 track
     - 0.26 um
     - via 1 and its enclosure (via.4a, m2.4)
   * - track pitch
     - 0.42 um
     - track width and metal 2 spacing (m2.2)
   * - tap ring width, and the metal 1 strap on its tie side
     - 0.41 um
     - a contact with the tap's enclosure on both sides (licon.7)
   * - diffusion to tap ring
     - 0.55 um
     - gate to tap (poly.6) with both implants' enclosure (n/psdm.5a)
   * - highest track to the tap bar above it
     - 0.30 um
     - metal 1 spacing of the stubs' ends to the bar's metal (m1.2), with margin
   * - two segments of one row
     - 0.60 um
     - diffusion spacing, with the row's implant drawn over both (nsdm.1, psdm.1)
   * - contacts along a tap ring or bar
     - every 10 um
     - the number of pieces in Magic's resistance extraction (section Routing)

Every rule value comes from one table in suitra's kit module, each value with its rule name, and the kit's DRC decks under signoff judge the result.

Rows, rings and wells
=====================

A row is made of one or more diffusion segments side by side, 0.6 um apart, each with its own dummies. The devices of one segment share its type and size, and where a device's source or drain net is the net of the last strip, the next device continues the segment on that strip. The first device of a segment starts from whichever of its strips lets its last strip meet the next device. A large device can be split over several rows, where a row's plan names it as ``XM7P:14`` for 14 of its fingers, and the generator refuses a plan that draws any device with more or fewer fingers than the netlist gives it. Each segment ends in a dummy finger on each side, whose gate and both strips are tied to the net of the strip beside it, so the outer fingers see the same poly neighbourhood as the inner ones and LVS drops the dummy as a shorted device. Every row is centred on the cell's vertical axis, so a row whose plan is symmetric, such as OUTP's load fingers beside OUTN's, is drawn as a mirror image.

The rows of one group are stacked bottom to top inside a closed tap ring, with a tap bar across the group between every two rows, so no diffusion lies 15 um or more from a tap (LU.2, LU.3). An nfet group has a p-tap ring tied to VSS. A pfet group sits in an nwell that reaches 0.33 um past its n-tap ring (hvdifftap.19), and the ring is tied to the well's net, which is VDD or the body net of the schematic. A row's track of the ring's net runs over the ring's tie side, the side toward the net's spine, and drops a via onto its metal 1 strap there, and the ring has a track end of its own at the top of that side, so the well is tied through its own ring even where no row holds the ring's net.

One thick-oxide shape covers each group whole, with its well and ring. For a pfet group the shape is the well itself. For an nfet group it encloses the ring by 0.18 um (hvdifftap.22). No edge of the shape crosses a diffusion, tap or well (hvdifftap.21, hvpoly.14). Groups are stacked bottom to top with 2.0 um between their shapes, which is the spacing that two thick-oxide wells need whatever their nets (hvnwell.8).

Routing
=======

Every port, and every net that leaves its row, gets a vertical metal 3 spine. A spine lies over the groups near the mean position of its net's stubs, and the spines of a mirror pair lie at mirrored positions. Each row's track of the net runs on metal 2 to the spine's x and drops a via 2 there. The generator refuses a track that would cross another group on its way, which is why the groups of a cell are stacked and not placed side by side. The spine of a port runs down to the cell's bottom edge, where it ends in the port's metal 3 pin. The spines of a mirror pair reach from the lower of their lowest vias to the higher of their highest, so the two are of equal length. Every inner net is named by a plain label on its spine, or on its track when it stays in one row, so the layout check can name every finger's nets.

A MIM capacitor is a block of units on one metal 3 bottom plate, each unit with its own top plate, contacts and a metal 4 strap over its column. The blocks of a mirror pair lie at mirrored places above the groups, from the axis outward. Each bottom plate leaves by a metal 3 tab down to a metal 2 line below the blocks, which runs to the net's spine. The straps of each top plate join above its block, and a metal 4 riser takes them up to a metal 4 line above the blocks, the line of the outermost block lowest so that no riser crosses another block's line. The top-plate nets have their spines in the margin beside the blocks, because a spine over the core would cross the blocks' bottom plates on metal 3.

Magic's resistance extraction, as signoff runs it, keeps every piece of every net, and every loop of a net's metal adds pieces. With contacts at the least pitch along the tap rings the op-amp's supply nets alone came to about 48,600 resistors, and with a contact every 10 um to about 3,900 (``signoff extract`` of 2026-12-21 on both forms). The rings and bars are therefore contacted sparsely to li1, and only the ring's tie side carries metal 1, so the ring's metal forms no loop. That took the op-amp from 6,333 to 5,291 resistors (``signoff extract`` of 2026-12-21). The rings and bars carry only leakage, and the tap itself keeps the latch-up distance.

Matched pairs
=============

The two devices of a matched pair share one row as ABBA ... ABBA, with their common source on every other strip: the strips run DA, S, DB, S, DA and so on. The two centroids coincide only when each side has an even count of fingers, so the sizer gives every matched pair an even count, and the generator refuses an odd one. Both devices of a pair must have the same type, size, count, source and body.

Test cell
=========

The test cell holds these devices. Its netlist takes the op-amp's pair from the sizing, so the cell follows a re-sized op-amp.

.. list-table::
   :header-rows: 1
   :widths: 12 10 22 16 40

   * - Device
     - Type
     - W/L (um) x fingers
     - Group
     - Why
   * - XNL
     - nfet
     - 0.42/20 x 2
     - VSS ring
     - the narrowest and longest device (the clamp's hold and sense devices)
   * - XNS
     - nfet
     - 2/0.5 x 1
     - VSS ring
     - the shortest device, and a device of one finger
   * - XNW
     - nfet
     - 10.175/1 x 2
     - VSS ring
     - the widest finger (the op-amp's second stage)
   * - XPL, XPS
     - pfet
     - 10/2 x 2 and x 1
     - VDD well
     - the current sources' finger, in a well tied to VDD, two devices of one row on a shared VDD strip
   * - XPA, XPB
     - pfet
     - 9.355/1 x 14 each
     - TAIL well
     - the op-amp's input pair, interleaved in a well tied to its source, 2.0 um from the VDD well

Every port is a metal 3 pin at the bottom edge, at the end of its net's spine.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Port
     - Description
   * - D1, G1, S1, D2, G2, S2, D3, G3, S3
     - drain, gate and source of XNL, XNS and XNW
   * - D4, G4, D5, G5
     - drains and gates of XPL and XPS, whose sources are VDD
   * - XA, XB, INP, INN
     - drains and gates of XPA and XPB
   * - TAIL
     - the pair's common source and its well
   * - VDD, VSS
     - the VDD well's ring and source, and the p-tap ring

``signoff run signoff/mx2_devices.toml`` judges the cell in drc, lvs, pex, lef and rebuilt, and runs the devices bench on the extracted cell at the specification's three corners. The bench drives every device at 1.0 V of gate and drain voltage, beside the same device in a schematic copy of the cell (mx2_devices_reference), and prints the largest difference of drain current between them. Its row device_current allows 2%, a fifth of the 10% that ``suitra verify`` allows between a predicted and a simulated gm. With every wiring resistor of the extracted netlist set to 1 mOhm (a copy of the extracted netlist run by ``suitra bench devices`` on 2026-12-21) the bench gives 0.0006% at tt, so the figure is the cost of the drawn wiring and contacts, and the devices themselves are drawn to their size.

In the ``signoff run signoff/mx2_devices.toml`` of the fresh-clone CI of 2026-12-21 on commit 5cf7d8f (6 cores), the cell measured 83.68 um by 57.05 um (4,774 um2), with 291 fF of wiring capacitance, and the largest current difference was 1.03% at tt, 0.90% at ss_hot and 1.19% at ff_cold. The drawing with the groups side by side, contacts at the least pitch along the rings and pins on the tracks measured 143.20 um by 20.88 um (2,990 um2), 233 fF, and 0.77%, 0.59% and 1.04% (``make test`` of 2026-12-21, before the op-amp's layout). The stacked groups, the spines and the tap bars make the larger area. The differences grew by 0.15 to 0.31 points and stay below the row's 2%, and which of the drawing's changes moved them was not studied.

Layout check
============

``suitra check-layout GDS --cell CELL --netlist NETLIST --pair A,B`` checks a transistor cell in its GDS against the cell's netlist, and ``make check-layout`` runs it on mx2_opamp with the pair XM1, XM2 and on mx2_devices with the pair XPA, XPB after the capacitor array's check. It reads the cell with every cell that it places, through their rotations and reflections, and never the generator's own data. It traces the nets from the labels through diffusion, tap, poly, li1, metals 1 to 4, the MIM top plate and the cuts between them, and it takes each source or drain piece of a diffusion as a node of its own.

A finger is the region where a poly shape crosses diffusion. The check matches each finger to the netlist's devices by its type, its gate net and the two nets of the pieces beside it. A finger whose gate and both pieces share one net is a dummy and needs no device. Then the check confirms the following.

- Every finger lies in a closed tap ring of the type it needs, a p-tap ring for an nfet and an n-tap ring inside an nwell for a pfet. The innermost such ring must carry the body net of the finger's device, and every device that the finger matches must have that body.
- A ring is closed when a flood from outside its bounding box, through the cells that its tap shapes leave uncovered, does not reach the finger. A gap of one 5 nm grid step therefore opens it.
- Every connected diffusion ends in a dummy finger at both ends, its left and right end, or its bottom and top end where it runs up the cell.
- The gate centroids of the two devices of every pair given with ``--pair`` are equal, compared in doubled nanometres.

It also fails on a finger that matches no device, on a device whose finger count differs from the netlist's, on two labels on one net, on a label that lies on nothing, and on a cut that lands on nothing. A missing or unreadable GDS or netlist, a cell that either of them lacks, and a reference at another angle or magnification stop it with an error. Its failure lines read as follows, with places in um at the lower-left corner of the gate or the diffusion.

::

  FAIL tap ring of XPA is open
  FAIL tap ring of XM1 is tied to VDD, not its body VSS
  FAIL XPA lies in no n-tap ring
  FAIL XPA lies outside an nwell
  FAIL n-tap ring of XPA lies outside an nwell
  FAIL XNL lies in an nwell
  FAIL strip at (0.000, 0.000) um has no dummy on its left end
  FAIL XPA and XPB: centroids differ by (-2.500, 0.000) nm
  FAIL finger at (3.100, 0.000) um matches no nfet of the netlist with gate D and diffusions S and S
  FAIL XNL has 1 finger in the layout, not the netlist's 2
  FAIL nets D and S are shorted

The tests in tests/device_check.rs draw small rows and rings with the gds21 crate and plant each fault in them.

Area estimates
==============

``suitra layout`` prints the area of every cell that it draws, and estimates the area of each cell from its finger and MIM counts before the cell's floorplan exists. The estimate puts the devices of one type, body and size in one row with its dummies and tracks, as the generator draws them, folds each group of one type and body into a square inside its ring, well and thick-oxide shape with half of the 2.0 um gap around it, and adds each MIM unit at the capacitor array's pitch of 6.8 um by 6.8 um. It leaves out the routing between groups and the gaps of a floorplan that is not square.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 14 14 22

   * - Cell
     - Fingers
     - Rows, groups
     - MIM units
     - Estimate (um2)
     - Drawn (um2)
   * - mx2_devices
     - 36
     - 5, 3
     - 0
     - 1,456
     - 2,990
   * - mx2_opamp
     - 263
     - 12, 4
     - 70
     - 12,106
     - not drawn yet
   * - mx2_comparator
     - 81
     - 9, 2
     - 0
     - 2,327
     - not drawn yet
   * - mx2_stage, its own devices
     - 257
     - 6, 2
     - 0
     - 8,147
     - not drawn yet
   * - mx2_cap_array
     - 0
     - 
     - 114 and a ring of 54
     - 
     - 8,940

The figures are from ``make layout`` of 2026-12-21. The test cell is drawn at twice its estimate, because its VSS group stacks the 81 um row of the 20 um devices over two short rows, and its groups stand side by side in one long strip. The op-amp's floorplan must therefore fold its rows into groups of similar length to come near its estimate. The four cells of the stage add up to about 31,500 um2 before the stage's own routing and supply ring, above the 30,000 um2 of the specification's stretch row, so that row will stay unmet unless the op-amp's MIM capacitors sit over its device rows.
