=============
gm/ID tables
=============

suitra sizes the stage from gm/ID tables that it builds itself from ngspice sweeps of the two devices of the stage, sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5. You build them with ``make tables`` (``make`` does it too), which runs

::

   suitra tables --limits signoff/mx2_stage.limits.toml --out build/gmid

The tables are not committed. They are rebuilt from the kit's models on every build.

Sweeps
======

Each device is swept at every corner of the specification's limits file (tt, ss_hot and ff_cold, read from the file) and at sf and fs at 3.3 V and 27 C. The models are loaded as signoff loads them: the kit's combined library with the corner's own FET, resistor and capacitor parameter files and the corner's temperature.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Axis
     - Values
   * - L
     - 0.5, 0.6, 0.8, 1, 1.5, 2, 3 and 4 um
   * - VGS
     - 0 to 3.6 V in 20 mV steps (181 points)
   * - VDS
     - 0.3, 0.8, 1.5 and 2.5 V
   * - VSB
     - 0 and 0.6 V
   * - W, nf
     - 10 um, 1

For the pfet every voltage is the magnitude of the source-referred one (VSG, VSD, VBS). Each length at each corner is one ngspice run with one thread (``set num_threads=1``) in its own folder under build/gmid/runs/, and the runs go side by side on every core, or on ``--jobs N``. In a run of ``suitra tables`` of 2026-12-20 on an 8-core machine, the 80 runs took 4.5 s on 8 workers and 14 s on 2 (``--jobs 2``). ``--device``, ``--corner`` and ``--length`` select a part of the sweep.

Every run must give every value that the grid asks for. Each sweep also writes the drain and bulk voltages next to its figures, and suitra refuses a run that exits with an error, whose output lacks a sweep or a point, holds a line it cannot read, or sits at another VGS, VDS or VSB than asked. The error is one line that names the run's folder. The word "Error" in the ngspice log is not a test, because a run can stop early without it.

Table format
============

There is one text file per device and corner, named DEVICE_CORNER.tbl (for example nfet_g5v0d10v5_tt.tbl). It starts with a header of one key per line:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Line
     - Contents
   * - ``# suitra gm/ID table, format 1``
     - the format, which every reader checks first
   * - ``device``, ``corner``
     - the device and the corner's name
   * - ``width_um``
     - the swept width
   * - ``lengths_um``, ``vds_v``, ``vsb_v``
     - the values of each axis, rising
   * - ``vgs_v``
     - the VGS step and the number of VGS points, starting at 0 V
   * - ``columns``
     - the seven stored figures, in order
   * - ``points``
     - the number of point lines that follow

Each point line holds seven numbers: ID/W (A/um), gm/ID (1/V), gds/ID (1/V), Cgg/W (F/um), Cgd/W (F/um, magnitude), fT = gm/(2π Cgg) (Hz) and VT (V). The points run in the order L, VSB, VDS, VGS, with VGS fastest. The file ends with a line ``end``. A reader refuses a file whose header is damaged, whose point count differs from its grid, whose last line is not ``end``, or that holds a word or a NaN in a point. A sweep that gives a NaN is refused when it is written, so no point is ever filled in.

Lookup
======

A lookup interpolates between the stored values. On each of the two stored lengths around the L you ask for, it interpolates linearly in VDS and VSB, and along VGS on each stored curve. It then blends the two lengths in 1/L for ID/W, gm/ID, gds/ID, VGS and VT, because the kit bins both models in L (bin edges at 0.5, 0.6, 0.8, 1, 2 and 4 um) and BSIM binning makes the model parameters linear in 1/L inside a bin. Cgg/W and Cgd/W grow with L and are blended linearly in L, and fT is formed again from the blended gm/ID, ID/W and Cgg/W. You ask either by VGS or by gm/ID. A gm/ID lookup reads each curve on its falling side above its peak, where the devices of the stage are biased, and it ignores points below 0.1 nA/um, where leakage rather than the channel sets the slope. The point it returns gives the answers that the sizing needs:

- the width for a drain current (ID divided by ID/W),
- the intrinsic gain gm/gds,
- fT and Cgg per width.

A lookup outside the grid in any axis, or at a gm/ID that the curve does not reach, is refused with a one-line error that names the axis and the table's range.

The test ``lookup_matches_a_direct_operating_point`` compares one lookup with a direct ngspice ``.op`` of the device at the same bias (L = 1.5 um, VDS = 0.8 V, VSB = 0.6 V, gm/ID = 12 /V). In the run of 2026-12-20 on this machine, ID, gm and gds agreed within 0.5% for both devices at tt and ss_hot, against the test's bar of 2%.

The test ``lookup_matches_a_direct_operating_point_off_grid`` makes the same comparison at lengths between the grid points (L = 0.7, 1.25 and 2.5 um) for both devices at tt and ss_hot. The table below gives the error in percent of the table's ID, gm and gds against the ``.op`` values, from its runs of 2026-12-20 on this machine, first with L interpolated linearly and then in 1/L.

.. list-table::
   :header-rows: 1
   :widths: 10 12 10 11 11 11 11 11 11

   * - Device
     - Corner
     - L (um)
     - ID, in L
     - gm, in L
     - gds, in L
     - ID, in 1/L
     - gm, in 1/L
     - gds, in 1/L
   * - nfet
     - tt
     - 0.7
     - +8.1
     - +6.1
     - +18.0
     - +2.6
     - +1.8
     - +7.6
   * - nfet
     - tt
     - 1.25
     - +8.0
     - +7.8
     - +26.2
     - +2.1
     - +2.0
     - +10.1
   * - nfet
     - tt
     - 2.5
     - +4.7
     - +4.5
     - +1.1
     - +0.1
     - +0.1
     - -3.0
   * - pfet
     - tt
     - 0.7
     - +12.4
     - +9.0
     - +16.2
     - +5.5
     - +3.8
     - +7.4
   * - pfet
     - tt
     - 1.25
     - +10.7
     - +11.0
     - +21.9
     - +4.3
     - +4.3
     - +10.5
   * - pfet
     - tt
     - 2.5
     - +4.1
     - +4.1
     - +9.9
     - -0.9
     - -0.4
     - -0.2
   * - nfet
     - ss_hot
     - 0.7
     - +6.4
     - +5.0
     - +16.1
     - +1.7
     - +1.1
     - +6.5
   * - nfet
     - ss_hot
     - 1.25
     - +7.2
     - +7.4
     - +23.8
     - +2.2
     - +2.1
     - +9.1
   * - nfet
     - ss_hot
     - 2.5
     - +4.3
     - +4.3
     - +0.2
     - +0.3
     - +0.4
     - -3.1
   * - pfet
     - ss_hot
     - 0.7
     - +14.5
     - +10.9
     - +25.4
     - +7.4
     - +5.3
     - +15.1
   * - pfet
     - ss_hot
     - 1.25
     - +10.2
     - +10.4
     - +18.4
     - +3.9
     - +3.9
     - +8.0
   * - pfet
     - ss_hot
     - 2.5
     - +4.6
     - +4.1
     - +10.6
     - -0.9
     - -0.8
     - +0.0

With L interpolated linearly, every case was off by more than 2%. In 1/L, only the pfet at 2.5 um met the bar at both corners. The nfet at 2.5 um kept ID and gm within 0.4% but its gds was 3% low. At 0.7 and 1.25 um, ID was still up to 7.4% high and gds up to 15% high. The ten cases that miss stay in the test as listed misses, which it prints as MISS without failing. Between grid lengths, take a lookup's gds as an estimate and check the gain by simulation where it matters.

Interpolation in 1/L brings most off-grid cases closer, but 10 of the 12 still miss the 2% bar, mostly in gds. Inside the 2 to 4 um bin the nfet's gds/ID does not even change monotonically with L, so no single rule between two lengths fits it. The test keeps these cases as listed misses. The sizer therefore picks only lengths that the tables hold (``suitra size`` refuses any other length in the design input), so its lookups are the on-grid ones that agree within 0.5%.

Kit facts
=========

``suitra kit-facts`` prints the figures that the sizing takes from the kit besides the tables. Each is read from the model files, never typed in.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - MIM unit of 5.0 um x 5.0 um, cap nominal, high, low
     - 53.045, 61.347, 45.484 fF
   * - nfet_g5v0d10v5 threshold mismatch, one device and pair
     - 8.20 and 11.60 mV um
   * - pfet_g5v0d10v5 threshold mismatch, one device and pair
     - 12.00 and 16.97 mV um

The MIM unit is the model's expression, the area capacitance times the drawn sides each grown by the edge term, at each cap corner. The test ``mim_unit_matches_an_ac_run`` compares it with an ngspice AC run of one cap_mim_m3_1 at the three corners. The pair constant is sqrt(2) times the device's, and the test ``pair_constants_match_the_kit_line`` compares the nfet's with the kit's own note on that constant (11.6 mV um).

Curves
======

``make doc-images`` runs ``suitra tables --plot doc/images``, which draws the curves of both devices at the three corners of the specification, at L = 0.5, 1 and 4 um, VDS = 1.5 V and VSB = 0.

.. image:: images/nfet_g5v0d10v5_gm_id.png
.. image:: images/nfet_g5v0d10v5_gain.png
.. image:: images/nfet_g5v0d10v5_ft.png
.. image:: images/pfet_g5v0d10v5_gm_id.png
.. image:: images/pfet_g5v0d10v5_gain.png
.. image:: images/pfet_g5v0d10v5_ft.png
