.. ============================================================================
.. gmid_tables.rst     gm/ID tables and equations of the sizer
.. ============================================================================

=====================================
gm/ID tables and equations of recamp
=====================================

The sizer looks every device up in tables swept by ngspice 45 on the kit's
models, at the seven locked corners. ``make tables`` (``python -m recamp
tables``) runs one ngspice process for each device, length and corner, 154 in
all, each in a run folder of its own under build/tables/run with one thread,
as many at a time as the cores it may use. Each process loads the kit's
combined library (its fet parameters and models with the corner's section)
and sweeps VGS and VDS at every VSB of the grid. The tables are written to
build/tables, one file for each device and corner, and are never committed.
The equations of the paper and the project's input model are in
``recamp.equations``.

1. Tables
=========

1.1 Devices
-----------

The devices are swept at one width each, chosen near the finger width that
the amplifier and the gain cell draw. The kit's lvt models are binned in W
as well as L, with bin edges at 1, 3, 5 and 7 um, so the 6 um fingers of the
mirrors M9 to M14 get tables of their own, which also serve the 5 um fingers
of the output stage. The 10 um tables hold for fingers of 7 um and more, and
the sizer refuses a finger width of another bin. At 4.38 uA a pfet diode of
20 x 4/0.5 um sat 19 mV from one of 8 x 10/0.5 um, and an nfet diode of
20 x 2/1 um 7 mV from 4 x 10/1 um (tt, one ngspice operating point by hand on
2026-12-20).
The sweep table is below.

.. list-table::
   :header-rows: 1

   * - Device
     - W (um)
     - L (um)
     - A_VT (mV um)
   * - sky130_fd_pr__nfet_01v8_lvt
     - 10
     - 0.35, 0.5, 0.75, 1, 1.5, 2, 3
     - 5.456
   * - sky130_fd_pr__pfet_01v8_lvt
     - 10
     - 0.35, 0.5, 0.75, 1, 1.5, 2, 3
     - 10.89
   * - sky130_fd_pr__nfet_03v3_nvt
     - 1
     - 0.5, 0.6, 0.75, 0.9
     - 10.14
   * - sky130_fd_pr__pfet_01v8_lvt
     - 6
     - 0.5, 1
     - 10.89
   * - sky130_fd_pr__nfet_01v8_lvt
     - 6
     - 0.5, 1
     - 5.456

The kit varies only the threshold for mismatch, by sw_mm_vth0 / sqrt(L W m)
in each device's subcircuit, and for the native device by a width term
1.37 (0.26 / W + 0.974) on top. A_VT is read from the kit's model files when
a table is built, and the build fails when the kit's text of the term is not
found. A_VT of the native device holds at W = 1 um only.

1.2 Grid
--------

The grid reaches the operating points of the design review, finding F7: VSB
up to 1.35 V and VDS down to 10 mV. It starts at a forward body bias of
0.3 V, the most that the loop-gain servo gives the wells of M10 and M13. It is
listed below.

.. list-table::
   :header-rows: 1

   * - Axis
     - Points
     - Values (V)
   * - VGS
     - 55
     - 0 to 1.35 in 25 mV steps
   * - VDS
     - 43
     - 0.01 to 0.2 in 10 mV steps, 0.25 to 1.35 in 50 mV steps
   * - VSB
     - 18
     - -0.3 to 1.3 in 0.1 V steps, and 1.35

Voltages are signed as for an nfet: a pfet is swept with its source at ground
and every other terminal taken the other way, so its VSB is VBS and a
negative value is a forward bias.

1.3 Stored quantities
---------------------

Every quantity is stored per um of width at each grid point. The capacitances
include the overlap parts and, for Cdd, the drain junction at the kit's
default area, so that they are what the gate and drain nodes see.

.. list-table::
   :header-rows: 1

   * - Name
     - Unit
     - From the BSIM4 operating point
   * - id_w
     - A/um
     - abs(id)
   * - gm_w, gds_w, gmb_w
     - S/um
     - gm, gds, gmbs
   * - cgg_w
     - F/um
     - cgg + cgso + cgdo + cgbo
   * - cgd_w
     - F/um
     - cgdo - cgd
   * - cdd_w
     - F/um
     - cdd + cgdo + capbd

2. Lookup
=========

A table is looked up at (L, VDS, VSB) by VGS or by gm/ID. Current, gm and gds
are interpolated as logarithms, linearly between grid points in VGS, VDS and
VSB (scipy). gm/ID is solved for on the branch from strong inversion down to
the largest gm/ID that the device reaches at that bias.

L is not interpolated. The kit's models are binned in L, and between two swept
lengths a lookup in log L missed the current of an ngspice operating point by
4 to 5% for a 10/0.4 um nfet at tt and by 16% for a 10/0.4 um pfet at ss_cold.
That comparison was run once during this work, on tables of the same grid
with a lookup that still interpolated in log L, and its script is not kept. The sizer therefore chooses L from the swept lengths.

A request outside the grid raises ``GridError``, which names the axis, the
value and the table's range (or, for L, the swept lengths), and so does a
gm/ID that the device does not reach. A missing table, or one that is
truncated, lacks a quantity, holds values that are not finite or has an axis
out of order, raises ``TableError`` with the file's name. Nothing is clamped.

2.1 Accuracy
------------

The unit tests in ``tests/test_gmid.py`` compare the committed small table
(nfet_01v8_lvt at tt, L of 0.5 and 1 um) with ngspice on the same models.
They passed in the .ci/run of commit 130ec48 with these bounds: ID and gm
within 2% of an ngspice operating point at a grid point and between grid
points (VGS 0.6125 V, VDS 0.33 V, VSB 0.15 V), Cgg, Cgd and Cdd within 2% of
the currents of an AC run at 1 MHz, and the spread of ID over gm in 200
devices of 10/1 um, each with its own mismatch draw, within 15% of
A_VT / sqrt(W L). In the one-off comparison of section 2, the same two bias
points missed by 0.0% and by 0.7% in ID and 1.0% in gm, and one run of the
mismatch test with its figure printed gave 1.65 mV against 1.73 mV.

In the same one-off comparison, lookups between grid points at swept lengths
stayed within 1% in ID and gm wherever VDS was 0.1 V or more, and missed by
5.7% in deep weak inversion at VDS = 15 mV and VSB = 1.25 V, where the current
still rises steeply with VDS. Run on the small table, it gave 5.6% in ID at
L = 1 um, VGS 0.2125 V, VDS 15 mV and VSB 0.15 V. The unit tests keep that
point as a listed miss (``weak_inversion_low_vds``, a strict expected failure
against the bound of 2%).

2.2 Small table
---------------

The small table in tests/cases/gmid is made by ``make small-table``
(``python -m recamp tables --small --out tests/cases/gmid``), which sweeps the
full grid's steps over VGS 0.2 to 0.9 V, VDS 0.01 to 0.05 V and 0.25 to 0.6 V,
and VSB 0 to 0.2 V. It names that command in its metadata.

3. Equations
============

Each of the paper's equations (1) to (12) is one function of
``recamp.equations``, named for what it computes. Equation (10) is coded as
printed, the inverse of the mean of the two cascode conductances of an
output. The two cascodes of one output in parallel give half that
resistance, and the sizer's prediction check will compare both forms with
simulation.

The project adds the loop gain of each half (the term that equations (3) and
(4) subtract, with a load at the gate node that the paper's model lacks), the
loop gain raised by a return-node resistance Rv, G (1 + (gm6 + gm8) Rv), and
the two-node input model of finding F8. The model solves the input stage's
six nodes (in, g5, g7, d5, d7, vr) with the chain M2, M3 as an admittance
gm2 gm3 / (gm2 + gm3) between g5 and g7, Rv at vr, a capacitance at d5 and d7
for the pole of each mirror, and the body transconductance of M5 and M7,
whose wells sit at vr.

The tests check every equation on round numbers against a hand calculation
written in the test, and the two-node model in three ways. With equal halves,
no chain and no output conductance it gives (1 - G) / (gm5 + gm7), with Rv it
follows G (1 + (gm6 + gm8) Rv) exactly, and at the pole of the mirrors it
gives the hand value. With unequal halves (nfet side 0.93, pfet side 0.70, as
in finding F8) it agrees with an ngspice AC run of the same network of
controlled sources (tests/cases/two_node.spice) within 0.01% at 1 Hz and
1 MHz. For that case the paper's equations (2) to (4) give 867 ohm and the
network 894 ohm.

4. Run time
===========

The table step took 151 s from an empty build/tables on two cores, measured
with ``rm -rf build/tables && time taskset -c 0,1 make tables`` on the tree of
commit 8c54333 (2 jobs, 126 ngspice runs at 15 values of VSB), and 192 s as
the step of a whole .ci/run on a clean clone of commit 9324be2 under
``taskset -c 0,1``, which took 2844 s in all. The grid of 18 values of VSB and
the two 6 um devices make 154 runs with a fifth more points each, which
took 237 s as the step of the two-core .ci/run of commit a170009
(doc/coa_sizing.rst, section 7). The cap is 8 minutes. .ci/run prints the
step's time on its line ``step tables``.
