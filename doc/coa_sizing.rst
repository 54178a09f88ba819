.. ============================================================================
.. coa_sizing.rst      Sizing of the amplifier by the gm/ID sizer
.. ============================================================================

=================================
Current-mode amplifier coa, sized
=================================

``python -m recamp size`` sizes ``coa`` from its budgets, the loop-gain window
and the gm/ID tables of the kit's devices at the seven locked corners, and
writes the sizing to build/sizing/coa.json. The netlists design/coa/coa.spice
and coa_gm.spice (``python -m recamp netlist``) and the Magic layout are made
from that one file. The procedure reproduces the hand sizes of the servoed
amplifier device for device, so the sized amplifier is the one of
doc/coa_servo.rst. Its model of the input stage gives the loop gain G within
0.5% of the loop-break simulation at every corner, and the sizer checks the
servo's range, the margin of G and the M10 fault on it. The offset budget is
not closed (section 3).

1. Procedure
============

1.1 Steps
---------

The procedure runs the steps below in order. Every step that looks a device
up does so at all seven corners, at the device's own VDS and VSB.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Value
     - Rule
     - Result
   * - I1, I4, MS3
     - Chain sources at half the reference current, the servo's reference at
       0.55 uA, as width ratios of the bias mirrors at L = 4 um
     - M1 10/4, M4 5/4, MS3 5.5/4 um
   * - Chain split
     - A quarter of the chain fingers are the diodes at g5 and g7, the rest
       sense
     - M2 2 and M2B 6 of 10/1 um; M3 4 and M3B 12 of 10/0.5 um
   * - Output stage
     - Tail of 8 uA and outputs of 24 uA from the budget, K = 3 from
       equation (5)
     - M24 8, M30 and M31 12 fingers of 10/1 um; M26 4 and M27 12 fingers
   * - Set point
     - The finger count of MS1 whose sensed chain current puts G at tt
       nearest 0.92, the highest G that leaves four sigma of mismatch
       (0.012 each) and the model's 2% under 1
     - 8 fingers, G = 0.921 at tt
   * - M10 and M13
     - The largest even count (two wells each) that leaves the servo at least
       50 mV of forward bias at every corner and at most 260 mV, inside the
       project row servo_range (20 to 280 mV)
     - 14 of 20 fingers, 57 to 200 mV
   * - Checks
     - G at zero bias under the set point, and G + 4 sigma under 1, at every
       corner; the offset budget
     - see sections 2 and 3

The lengths, the finger widths, the follower counts, the mirror counts, the
buffer's pair and the capacitors are fixed choices of the procedure, each
with its reason in ``recamp/design.py``. With them the procedure gives back
every device of the hand-sized servo design: the generated netlists differ
from those of commit 676a994 in column widths and the header line only.

1.2 Stage model
---------------

The model of the input stage solves Kirchhoff's law at g5, g7, m, d5, d7 and
in with the currents looked up in the tables, and the servo's condition that
MS1, at the gate voltage of the reference diode MS2 and at the VSD that g5
leaves it, carries the sensed chain current. The unknowns are the six node
voltages and the forward bias of the well of M10; the well of M13 takes the
ratio of Rn to Rp. vr sits at vref, the midpoint of the window reference,
looked up the same way. With a fixed bias the servo's condition is dropped,
which gives the stage at zero bias.

G is the larger eigenvalue of the return-ratio matrix of the two feedback
mirrors, from the two-node model of ``recamp.equations`` at 100 kHz with in
held, as the loop-break bench does. The model gains the load at g5 and g7
that the paper's equations lack: the output conductances of M1, M4, M10 and
M13 at their low drain voltages, and the split chain, of which only the diode
fingers draw from g5 and feed g7. M1 and M4 (L = 4 um) take the gds/ID of the
3 um tables, which overstates their conductance.

The mirror fingers M9 to M14 are 4 um and 2 um wide, and the kit bins its
models in W, so they are looked up in tables swept at those widths
(doc/gmid_tables.rst, section 1.1). With the 10 um tables the model put d5 23
mV low at tt.

2. Loop gain
============

The sizer's G at each corner is listed below beside the loop-break G of the
generated schematic (``benches/gloop.sp`` through ``recamp.predict``), both at
100 kHz. G0 is the sizer's G at zero well bias, and G0 x2.5 the same with M10
drawn at 2.5 times its fingers (section 5).

.. include:: coa_sizing_gain.rst

The sizer's G lies within 0.5% of the simulated G at every corner, well
inside the 2% of the servo review (S2), and so does the loop gain of the
nfet-side half at g5. The pfet-side half at g7 is predicted 11% low at
sf_cold, where the two halves differ most; the coupled G is right there.

3. Offset budget
================

The budget is a systematic offset within 1 mV at every corner and a sigma of
at most 1.2 mV. The sizer predicts the sigma from the sensitivity of the stage
model's offset to the threshold of each device, times that device's sigma
from the kit's A_VT, with the pair of the return-node buffer added one to
one. Its split at each corner is listed below.

.. include:: coa_sizing_offset.rst

