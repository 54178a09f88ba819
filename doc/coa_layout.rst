.. ============================================================================
.. coa_layout.rst      Layout of the amplifier and its matching check
.. ============================================================================

==================================
Current-mode amplifier coa, layout
==================================

The layout of ``coa`` and ``coa_gm`` is drawn by the Magic Tcl scripts in
layout/ from the sizing of ``python -m recamp size`` (build/sizing/coa.json),
with the kit's device generators. Every matched group is drawn as a
common-centroid array of single fingers with a dummy at each end of every
row, the placement of its fingers computed by the sizer (recamp.placement)
and written into the same sizing file as the netlists, so the schematic and
the layout cannot drift apart. The rest of the devices are placed in rows,
routed in channels on metal2 and joined across rows on metal4 trunks. The
project's own matching check (tools/check_matching.py) reads every matched
group back from the GDS. Magic writes the LEF of ``coa`` from the same
layout. The picture below is doc/coa_layout.png (``make picture``), with the
port pins on the top edge.

.. image:: coa_layout.png
   :width: 50%

After extraction with wiring capacitance (sign-off run of commit c5344b8,
whose layout is that of commit 9be0a74) DRC is clean in the kit's KLayout
deck and in Magic's full rules, LVS matches ``coa`` (135 devices) and
``coa_gm`` (25), the LEF passes the lef and rebuilt checks, and every row of
the specification that the row layout met is met; section 6 gives the
figures. rin_max_mc_corners, vr_rout_1meg and vr_rout_10meg stay open, as
before, and the area of 57,135 um2 misses its aim of 35,000 um2 (61,877 um2
since RW became a 2075 um high_po resistor in a row of its own at commit
9f90e2f, which the picture shows; "Current-mode amplifier coa with the
loop-gain servo", section 7.1). The three
layout faults are caught. With wire resistance (section 5) three rows over
the mismatch samples fail, rin_positive_mc, rin_positive_mc_corners and
rin_max_mc, and the sign-off would outlast the CI's hour three times over, so
the sign-off still extracts wiring capacitance alone (an estimate from the
run-seconds of an eight-core run; the sign-off with wire resistance was not
run on two cores).

1. Matched groups
=================

1.1 Placement
-------------

Each group holds devices of one model, W and L, drawn finger by finger: a
kit device of one finger on a diffusion of its own, its gate contacted on
top, or below for the second gate net of a group. The pattern is point
symmetric about the centre of the group, so every device of the group has
its centroid exactly there. The first half of the places is filled row by
row in alternate directions with each device at even spacing, and the second
half is its image through the centre; two devices of equal count fall as a
checkerboard. M10 and M13 keep the wells of their own that the servo
biases: each is split into two wells, one on either side of its mirror, the
second the first turned by 180 degrees. The groups are listed below with
their drawn size (``make layout``).

.. list-table::
   :header-rows: 1
   :widths: 14 30 12 10 16 18

   * - Group
     - Devices, fingers
     - Finger W/L (um)
     - Rows
     - Wells
     - Size (um)
   * - input_n
     - M2 2, M2B 6, M5 8, M6 8; dummies MD5, MD6
     - 20/1
     - 2
     - p-well in deep n-well, vr
     - 30.4 x 47.3
   * - input_p
     - M3 4, M3B 12, M7 16, M8 16; dummies MD7, MD8
     - 15/0.5
     - 2
     - n-well, vr
     - 36.9 x 34.5
   * - mirror_p
     - M9 20, M11 20; M10 12 in two wells; dummies MD9, MD10, MD13, MD14
     - 6/0.5
     - 2
     - n-well vdd, two n-wells wp
     - 51.5 x 16.5
   * - mirror_n
     - M12 20, M14 20; M13 12 in two wells; dummies MD11, MD12, MD15, MD16
     - 6/1
     - 2
     - substrate, two p-wells wn in deep n-wells
     - 78.2 x 19.3
   * - buffer_pair
     - MV1 24, MV2 24; dummies MD17, MD18
     - 10/2
     - 2
     - substrate
     - 75.4 x 24.4
   * - pair (coa_gm)
     - M22 8, M23 8; dummies MD1, MD2
     - 10/0.5
     - 2
     - n-well, t
     - 15.3 x 24.6
   * - k_mirror (coa_gm)
     - M26 4, M27 12, M28 4, M29 12; dummies MD3, MD4
     - 5/1
     - 2
     - substrate
     - 34.6 x 14.4

The dummies have gate, source and drain on the net of their well (vr,
vdd, vss, t, and wp or wn in the wells of M10 and M13) and stand in the
schematic with the count the layout draws; sign-off drops them as shorted
devices. MD13 to MD18 are new with this layout: the dummies of the split
wells and of the buffer's pair. The dummies of the split wells first sat
on vdd and vss, where the servo's forward bias of 0.14 to 0.17 V opens
their junctions into the well. A sign-off run of that working state, not
committed, moved offset_systematic at ss_hot from 0.81 mV (row layout,
sign-off run of commit e8fd80a) to 2.83 mV and took offset_3sigma_corners
there to 5.41 mV; the same deck with the sixteen dummies' junctions taken
out gave 0.92 mV. Tied to their wells they give 0.91 mV (``signoff sim
signoff/coa.toml zin --corner ss_hot`` at commit 9be0a74).

1.2 Wiring of a group
---------------------

Source and drain strips of the fingers meet metal2 tracks that run across
the channels of their row, one track for each net, spread over the finger
width. The gates of a row join on a metal1 bar above the row, and a second
gate net on a bar below it. Every net of a well leaves on one metal3 column
over all the rows, and the supplies and vr on two, one at each end of the
well. Between two rows a tap line joins the well ring at both ends, so that
no diffusion lies more than 15 um from a tap.

2. Floorplan and routing
========================

The devices outside the groups are placed in rows from the table in
layout/coa_place.tcl, with a channel above each row. Every terminal column
rises on metal3 to a metal2 track of its net in the channel above its row.
In a channel the tracks of one net class share levels where they do not
overlap (left-edge packing), the classes keep the order of the class table,
and a ground shield runs between two classes wherever both have tracks.
Tracks are 0.2 um wide, and 1.2 um for vdd, vss and vr. A net that spans
several channels, and every port, meets on a metal4 trunk placed near the
middle of its columns, clear of the columns of the channels where it lands,
of the capacitors and of the trunks of ``coa_gm``; the ports run on to the
top edge, where they are labelled on metal4. Every channel track carries
the name of its net as a label.

The rows of ``coa`` run as below, bottom to top.

.. list-table::
   :header-rows: 1
   :widths: 8 62 30

   * - Row
     - Contents
     - Reason
   * - 1
     - Cc, Cwp, Cwn
     - no trunk has to cross the lowest row
   * - 2, 3
     - MV4 and MV5 in two parts each, the integrator loads
     - long devices of one height
   * - 4
     - buffer_pair, its cascodes and tail, the reference's lower half
     - the level servo together
   * - 5
     - bias, the reference's replicas, MV11 and MV7
     - bias sources together
   * - 6
     - the well driver's resistors and nfets, Chn, Chp
     -
   * - 7
     - the well driver's pfets, MS1, MS2, the hold loop pfets, MO1, MO2
     -
   * - 8
     - MCS, MCR, Rs, the integrator's nfets
     -
   * - 9
     - M15, M16, M17 and the hold loop devices
     - z and the hold loops next to the mirrors
   * - 10
     - M1, mirror_p, M4, mirror_n
     - g5, g7, d5, d7 within two rows
   * - 11
     - input_n, MV10, MV6, input_p, the output stage coa_gm
     - in and vr within the row, z short

The buffer's output devices MV10 and MV6 sit between the two input groups,
which reach vr from their near ends: the series resistance of vr raises the
loop gain (design review F1), and section 5 gives its extracted value.
The rest of the buffer (MV7, MV8, MV9, MV11) stays in rows 4 and 5, so its
nets x and y run across rows: the return node's impedance at 10 MHz is 844
to 1499 ohm, where the row layout, with the whole buffer in one row, gave
559 to 946 ohm (vr_rout_10meg, out of reach), and at 1 MHz it is 152 to
416 ohm against 188 to 480 ohm (sign-off runs of commits c5344b8 and
7a15136). A trial with MV8 and MV9 beside MV10 (commit dfe3df2) brought
10 MHz down to 719 to 1234 ohm and 1 MHz up to 184 to 450 ohm, but its CI
run missed rin_max_mc (1016 ohm at tt, sample 42) and offset_3sigma_corners
(5.63 mV at ss_hot); both rows have little room, and moving devices changes
the order of the extracted devices and with it the mismatch draws of every
sample, so the trial was taken back.

The layout of ``coa`` measures 159.1 by 359.2 um, 57,131 um2 (``make
layout`` at commit 9be0a74), with ``coa_gm`` at 52.2 by 63.3 um inside it;
the row layout before it measured 207.4 by 375.6 um, 77,894 um2 (``make
layout`` at commit e8fd80a). The rows take 284.6 um of the height and the
eleven channels 74.6 um. The aim of section 4 of the architecture, twice
the summed gate and MIM area of the sizing (12,458 and 5,246 um2, which
makes 35,408 um2, written as 35,000 um2 in the goal of signoff/coa.toml), is
not reached and stays open in signoff/pending. The capacitors take a row of
their own (134 by 53.6 um), because a MIM capacitor over devices would lie
across the metal3 columns that take every terminal to its channel; the
channels take a fifth of the height; and a row of single fingers needs up
to 40% more width than the same devices interdigitated on shared diffusion
(1.85 um against 1.29 um a finger at L = 1 um).

3. Taps and extraction size
===========================

The tap rings and tap lines are drawn as the kit's guard rings are, local
interconnect over tap diffusion, but contacted every 10 um rather than in a
continuous row. Magic's resistance extraction makes a node of every contact
of a tap; with continuous rows the supplies alone carried some 13,000
resistors and an operating point took minutes to solve. The latch-up rules
measure the distance to the tap diffusion, which is unbroken.

4. Matching check
=================

``make check-matching`` runs tools/check_matching.py on build/gds/coa.gds
and coa_gm.gds. KLayout extracts the flattened layout: every gate of poly
over diffusion is a finger, typed by the n-well, with the nets of its
drain, gate and source named by the labels of the layout, and placed at the
centre of its gate. A MIM capacitor's top-plate via is kept off the metal3
of its bottom plate. Fingers of one type, W and L on one line (within
100 nm in y) form a run, split where the gap between two gates exceeds
1 um. A run that holds a dummy (drain, gate and source on one net) is a
matched row; matched rows of one size join into a group where they share a
device or a gate net, and so does any other run of that size and gate net,
which has then lost its dummies. A device is every finger of one size, gate
net and pair of diffusion nets. The check fails when a row of a group does
not begin or end with a dummy, when the centroids of the devices of a group
differ by more than 10 nm in either axis, when no group is found, when the
number of groups differs from the number drawn (seven in coa.gds, two in
coa_gm.gds), or when a layout is missing or cannot be read. It prints one
line per group and the worst centroid spread.

The output below is that of ``make check-matching`` at commit 9be0a74.

.. code-block:: text

   coa.gds: nfet 10/2 gate vr/vref (tv-va1, tv-xa1): 2 devices in 2 rows, dx 0.0 nm, dy 0.0 nm, pass
   coa.gds: nfet 20/1 gate g5 (d5-in, g5-m, g5-vr, m-sn): 4 devices in 2 rows, dx 0.0 nm, dy 0.0 nm, pass
   coa.gds: nfet 5/1 gate d22/d23 (d22-vss, d23-vss, vss-x27, vss-x29): 4 devices in 2 rows, dx 0.0 nm, dy 0.0 nm, pass
   coa.gds: nfet 6/1 gate d7 (d7-vss, g7-vss, s16-vss): 3 devices in 6 rows, dx 0.0 nm, dy 0.0 nm, pass
   coa.gds: pfet 10/0.5 gate inm,vcm/inp,z (d22-t, d23-t): 2 devices in 2 rows, dx 0.0 nm, dy 0.0 nm, pass
   coa.gds: pfet 15/0.5 gate g7 (d7-in, g7-m, g7-vr, m-sp): 4 devices in 2 rows, dx 0.0 nm, dy 0.0 nm, pass
   coa.gds: pfet 6/0.5 gate d5 (d5-vdd, g5-vdd, s15-vdd): 3 devices in 6 rows, dx 0.0 nm, dy 0.0 nm, pass
   matching: coa.gds: 7 groups, 0 failing, worst spread 0.0 nm in pfet 6/0.5 gate d5 (d5-vdd, g5-vdd, s15-vdd)
   coa_gm.gds: nfet 5/1 gate d22/d23 (d22-vss, d23-vss, vss-x27, vss-x29): 4 devices in 2 rows, dx 0.0 nm, dy 0.0 nm, pass
   coa_gm.gds: pfet 10/0.5 gate inm/inp (d22-t, d23-t): 2 devices in 2 rows, dx 0.0 nm, dy 0.0 nm, pass
   matching: coa_gm.gds: 2 groups, 0 failing, worst spread 0.0 nm in pfet 10/0.5 gate inm/inp (d22-t, d23-t)
   matching: PASS

Its tests (tests/test_matching.py) draw fingers in KLayout: a group 9 nm
off in x or in y passes and 11 nm off fails, a row without its left or
without its right dummy fails, a row that lost both dummies still joins its
group and fails, the worst group is found with the two groups in either
order, and a missing, a garbled and a groupless layout fail. One group's
centroid is compared with a hand calculation from the drawn finger
positions (4.125 um), and on the built layout the centroid of M22 lies
4.5 finger pitches of 1.35 um, 6.075 um, right of the first dummy of the
pair, within 1 nm.

5. Wire resistance
==================

The sign-off extracts wiring capacitance (parasitics = "c"). ``make
rc-study`` runs its extraction with wire resistance (``-D extraction=rc``)
and the resistance of vr from the buffer's output fingers to the sources of
M6 and M8 (tools/wire_resistance.py: the mean rise of the source terminals
per ampere of their whole current). The study's figures follow. The
sign-off with wire resistance is not adopted; signoff/pending cannot hold it,
because signoff takes no row under which nothing fails, so it is written
here.

The netlist of ``coa`` with wire resistance holds 7,930 resistors and
4,171 capacitors on 3,003 nodes, with the same 600 transistors; the
sign-off's extraction holds 1,059 capacitors on the nets (``make
rc-study`` and ``signoff run signoff/coa.toml --only pex`` at commit
9be0a74, whose layout this report describes). On these netlists the table
below gives the time of the op bench at tt (an
operating point and an AC sweep of 70 points) and of one zin sample at tt
(seed 5, an operating point and 180 AC points, model reading included), each
on one core, with ngspice's default solver and with KLU (``.option klu``).

.. list-table::
   :header-rows: 1
   :widths: 34 18 16 16 16

   * - Netlist
     - op, default (s)
     - op, KLU (s)
     - zin, default (s)
     - zin, KLU (s)
   * - wiring capacitance
     - 15.3
     - 16.6
     - 8.4
     - 24.1
   * - wire resistance and capacitance
     - 199
     - 36.0
     - 193
     - 82.2

The 170 samples of the zin bench, which the locked rows run, took 1,870
run-seconds with wiring capacitance on two cores ("Recamp architecture",
section 7). With wire resistance the zin sample of the table took ten times
as long even with KLU, and the 177 zin runs of ``make rc-spec`` below six
times as long on average (77 s against 12.4 s), near two hours on two cores,
which the CI's hour cannot hold. The
sign-off therefore keeps parasitics = "c", and item 3 of the layout issue,
the sign-off with wire resistance, is not done.

The time goes into the operating point, which the op, zin, ai, loop and cmrr
benches solve twice (their ``op`` and the one that ``ac`` solves again). The table below
gives the operating point alone at tt without mismatch, from ngspice's
``rusage all`` after the ``op`` of the op bench on one core (netlists of
``make rc-study`` at commit 9be0a74, run on 2026-12-21 with the sign-off's
start-up and options). Wire resistance doubles the equations and the Newton
iterations, and each factorisation of the matrix takes ten times as long with
KLU and 120 times with the default solver.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 19 19

   * - Netlist
     - equations
     - iterations
     - factorisation, default (ms)
     - factorisation, KLU (ms)
   * - wiring capacitance
     - 2,939
     - 344
     - 0.8
     - --
   * - wire resistance and capacitance
     - 5,833
     - 761
     - 96
     - 7.6

The operating point took 2.0 s with wiring capacitance and the default
solver, and 10.7 s (KLU) and 94 s (default) with wire resistance. With a
mismatch sample it is slower still: at tt, seed 4, dynamic gmin stepping
failed on the netlist with wire resistance and true gmin stepping took 34 s
with KLU (same run).

``make rc-spec`` runs every row of the specification on the netlist with
wire resistance, with KLU. At commit 0ded29b (run of 2026-12-21 on eight
cores) its spec check took 2,930 s and 20,317 run-seconds, against 5,735
run-seconds for the same benches in the CI run of commit 0882c62 (start and
end of each run's files). Half the run-seconds, some 10,200 s, is an
estimate of the spec check alone on two cores; the sign-off with wire
resistance was not run on two cores. Every row at the seven corners without mismatch holds, and so do the
offset rows, iq_mc, iq_mc_corners and the transient rows; three rows over
the mismatch samples that the sign-off meets fail.

.. list-table::
   :header-rows: 1
   :widths: 28 12 30 30

   * - Row
     - Limit
     - Wiring capacitance (CI run of commit 0882c62)
     - Wire resistance (``make rc-spec`` at commit 0ded29b)
   * - rin_positive_mc
     - 1 ohm
     - 272 ohm least
     - -146 ohm at tt, sample 4; 7 of 50 under the limit
   * - rin_positive_mc_corners
     - 1 ohm
     - 233 ohm least
     - -168 ohm at ff_cold, sample 4; 8 of 120 under
   * - rin_max_mc
     - 1000 ohm
     - 912 ohm
     - 1281 ohm at tt, sample 13
   * - rin_max_mc_corners (open)
     - 1000 ohm
     - 1468 ohm; 15 of 120 over
     - 1807 ohm at ss_cold, sample 13; 22 of 120 over
   * - rin_max
     - 1000 ohm
     - 954 ohm at sf_cold
     - 977 ohm at sf_cold
   * - zin_passive
     - 1 ohm
     - 79 ohm at ff_cold
     - 105 ohm at ff_cold
   * - vr_rout_1meg (open)
     - 50 ohm
     - 152 to 416 ohm
     - 177 to 468 ohm
   * - vr_rout_10meg (open)
     - 50 ohm
     - 844 to 1499 ohm
     - 860 to 1516 ohm

The offset and the quiescent current of every zin sample agree between the
two runs within 0.10 mV and 0.16 uA, so each sample draws the same mismatch
and reaches the same bias point; its input resistance does not. Sample 4 is
the lowest at every corner (-168 ohm at ff_cold and -146 ohm at tt, against
287 and 337 ohm with wiring capacitance) and sample 13 the highest (1,807 ohm
at ss_cold and 1,281 ohm at tt, against 809 and 496 ohm). The servo holds
the wells of sample 4 at tt at 0.149 and 0.140 V of forward bias with wiring
capacitance and at 0.152 and 0.141 V with wire resistance (the decks of that
sample from the CI run of commit de5338f and from ``make rc-spec``, run
again on 2026-12-21 with the well biases printed). Wire resistance therefore
makes the loop gain at the servo's set point far more sensitive to the
mismatch of some devices; which devices, and whether the source-strip
resistance of the next paragraph is the path, is not found yet. It is a
find for the servo issue (design review T2, room on both bounds of rin),
together with the CI budget. Item 3 of the layout issue waits for both.

Runs made earlier in this work with tools/simulate.py and a start-up file
of their own gave seed 4 at +87 ohm with an offset of -1.69 mV, against
-146 ohm and -0.06 mV with the sign-off's start-up. The offsets show two
different mismatch draws, so those runs do not show a second operating point
of one sample, and this report no longer claims one.

The wire resistance of vr from the buffer's output fingers (MV10) to the
sources of M6 is 36.6 ohm, and 39.3 ohm to those of M8: the mean rise of
the source terminals per ampere of their whole current
(tools/wire_resistance.py, ``make rc-study`` at commit 9be0a74). A hand estimate of the path
gives some 10 ohm of metal (the 1.2 um track from MV10 to the input groups,
the metal3 columns and the 0.38 um tracks over the groups) and 22 ohm from
the 178 ohm that the extraction puts between every W = 20 um source strip
and its device terminal, eight strips in parallel: 32 ohm against 36.6 ohm.
A trial placement during this work, not committed, with MV10 and MV6 left
of input_n and one column for each net of a group, gave 50 and 62 ohm.

6. Figures after extraction
===========================

The tables below give every row of the specification at the seven corners
and over the mismatch samples, the row layout's figure before the slash and
this layout's after it. They are generated by ``make layout-figures`` from
the values of the sign-off runs named in their first line.

.. include:: coa_layout_figures.rst

7. Planted faults
==================

The three layout faults are [[fault]] entries of signoff/coa.toml, each a
patch in tests/faults whose first lines say it is a deliberate test bug.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Fault
     - Patch
     - Must fail
   * - dummy_removed
     - layout/arrays.tcl leaves out the left end dummy of the first row of
       input_n (M2, M5, M6)
     - the matching check (make check-matching), which prints "lacks its
       left dummy"
   * - comp_branch_open_lvs
     - layout/floorplan.tcl leaves out the trunk of cc between M17 and Cc
     - lvs
   * - comp_branch_open_pm
     - the same patch
     - spec:pm

All three are caught in the sign-off run of commit c5344b8: the matching
check prints "row at y = 316.720 um from x = 12.495 um lacks its left
dummy" for input_n, LVS finds 67 nets in the layout against 66 in the
schematic with cc split between the plate of Cc and the drain of M17, and
the phase margin falls to -124 to -67 deg at the seven corners. The M10
fault still leaves rin positive (95 to 368 ohm, with 15 to 21 mV of offset)
and stays open in signoff/pending.

8. Views
========

``make layout`` writes build/lef/coa.lef with Magic's ``lef write -hide``:
the seven pins on metal4 at the top edge and an obstruction over the rest.
``make lef`` copies it to lef/coa.lef, which signoff's rebuilt check holds
equal to the one just built, and signoff's lef check holds true of the
layout.

9. Run time
===========

The steps of ``.ci/run`` on a clean clone of commit 0882c62 under ``taskset
-c 0,1`` with an empty HOME took the times below (run of 2026-12-21, exit
0, SIGNOFF OPEN on the pending rows alone; during its first 25 minutes a
unit-test run and a few single ngspice runs shared the machine on other
cores, afterwards nothing else ran), beside
the clean clone of commit 0a0e9c5 that "Recamp architecture", section 7,
records.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Step
     - Commit 0a0e9c5 (s)
     - Commit 0882c62 (s)
   * - tables
     - 144
     - 251
   * - build
     - 31
     - 62
   * - check-sizing and matching
     - --
     - 12
   * - unit tests
     - 186
     - 263
   * - sign-off
     - 2117
     - 3312
   * - prediction
     - 105
     - 248
   * - total
     - 2607
     - 4152

The run exceeds the hour by 692 s. The tables step, whose code is unchanged,
took 1.7 times as long as in the recorded run, and the prediction step 2.4
times; the pattern bench at tt takes 126 s of transient on one core with the
netlist of the row layout (sign-off run of commit e8fd80a) and 131 s with
that of this layout, with 6,566 accepted time points each. Much of the
overrun is therefore this machine, which was slower than the recorded one
by a factor that varies between steps, but the run as measured is over the
hour. What the layout adds is the three faults (about 270 s of the 399 s of
the faults check), the matching check (4 s) and its tests. Of the
sign-off's run-seconds (from the start and end of each run's files), the
177 zin runs took 2,194, the startup bench 2,017 (288 s a corner) and the
pattern bench 1,114 (159 s a corner). The startup bench's length follows the
servo's settling time, which the servo issue is to bring under 100 us; that
is where the room for the hour, and for the array, lies.
