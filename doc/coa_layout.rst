.. ============================================================================
.. coa_layout.rst      Layout of the amplifier and its matching check
.. ============================================================================

==============================
Current-mode amplifier coa, layout
==============================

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

@FIGURES_INTRO@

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

The dummies have gate, source and drain on the net of their well (vr, vdd,
vss, t, or vdd and vss in the wells of M10 and M13) and stand in the
schematic with the count the layout draws; sign-off drops them as shorted
devices. MD13 to MD18 are new with this layout: the dummies of the split
wells and of the buffer's pair.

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

@AREA@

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
line per group and the worst centroid spread. Its output on the layout of
this report follows.

@MATCHING@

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
per ampere of their whole current). The study's figures follow; the item
stays open in signoff/pending.

@RC@

6. Planted faults
=================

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

@FAULTS@

7. Views
========

``make layout`` writes build/lef/coa.lef with Magic's ``lef write -hide``:
the seven pins on metal4 at the top edge and an obstruction over the rest.
``make lef`` copies it to lef/coa.lef, which signoff's rebuilt check holds
equal to the one just built, and signoff's lef check holds true of the
layout.

8. Run time
===========

@TIME@
