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
from that one file. The sized amplifier keeps the topology and the servo of
doc/coa_servo.rst and closes the systematic part of the offset budget: a
reference made of finger replicas of the stage, a cascoded pair in the
return-node buffer and larger matched devices bring the systematic offset
after extraction to -0.83 to +0.81 mV over the corners, from -1.9 to +3.5 mV
(sign-off runs of commits 7a15136 and a83ff87). The
sizer's model of the input stage gives the loop gain G within 1% of the
loop-break simulation at every corner, and the sizer checks the servo's
range, the margin of G and the M10 fault on it.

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
       0.5 uA, as width ratios of the bias mirrors at L = 4 um
     - M1 10/4, M4 5/4, MS3 5/4 um
   * - Chain split
     - A quarter of the chain fingers are the diodes at g5 and g7, the rest
       sense
     - M2 2 and M2B 6 of 20/1 um; M3 4 and M3B 12 of 15/0.5 um
   * - Output stage
     - Tail of 8 uA and outputs of 24 uA from the budget, K = 3 from
       equation (5)
     - M24 8, M30 and M31 12 fingers of 10/1 um; M26 4 and M27 12 fingers
   * - Set point and M10, M13
     - For each even count of M10 and M13 (two wells each), the finger count
       of MS1 whose sensed chain current puts G at tt nearest 0.92, the
       highest G that leaves four sigma of mismatch (0.012 each) and the
       model's 2% under 1. Of these, the largest count that leaves the servo
       at least 50 mV and at most 260 mV of forward bias at every corner,
       inside the project row servo_range (20 to 280 mV)
     - MS1 8 fingers, G = 0.921 at tt; M10 and M13 12 of 20 fingers, 57 to
       200 mV (``python -m recamp size`` at commit 7a15136)
   * - Checks
     - G at zero bias under the set point, and G + 4 sigma under 1, at every
       corner; the offset budget
     - see sections 2 and 3

The lengths, the finger widths, the follower and mirror counts, the buffer's
devices, the resistors of the well driver and the capacitors are fixed
choices of the procedure, each with its reason in ``recamp/design.py``. The
finger widths and device counts are the ones that the offset study of
section 3 arrived at. With the hand-sized choices of commit a83ff87 in their
place, the procedure gave back every device of that design (the generated
netlists of commit 2396c04 differ from the hand-written ones in column
widths and the header line only).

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

The kit bins its lvt models in W at 1, 3, 5 and 7 um, so each device is
looked up in the table of its finger's bin: the 6 um fingers of M9 to M14 in
tables swept at 6 um, the wider fingers in the 10 um tables
(doc/gmid_tables.rst, section 1.1). When the hand-sized mirrors (4 um and 2 um
fingers) were looked up in the 10 um tables, the model put d5 23 mV low at tt
(stage model against one ngspice operating point of the schematic of commit
676a994, by hand during the work).

2. Loop gain
============

The sizer's G at each corner is listed below beside the loop-break G of the
generated schematic (``benches/gloop.sp`` through ``recamp.predict``), both at
100 kHz. G0 is the sizer's G at zero well bias, and G0 x2.5 the same with M10
drawn at 2.5 times its fingers (section 5).

.. include:: coa_sizing_gain.rst

The sizer's G lies within 1.0% of the simulated G at every corner, inside
the 2% of the servo review (S2), and the loop gains of the two halves within
1.5%. The set point, the check of G at zero bias and the M10 fault all use
this G.

3. Offset budget
================

The budget is a systematic offset within 1 mV at every corner and a sigma of
at most 1.2 mV. The sizer predicts the sigma from the sensitivity of the stage
model's offset to the threshold of each device, times that device's sigma
from the kit's A_VT, with the pair of the return-node buffer added one to
one. Its split at each corner is listed below.

.. include:: coa_sizing_offset.rst

The mirrors carry the largest share, because a mismatch of M9 against M10
enters the offset with about half of G whatever their size. The return-node
buffer's pair enters one to one, since vr follows vref through it.

3.1 Mechanism of the systematic offset
--------------------------------------

The offset at the input is the sum of the stage's part, in - vr, and the
buffer's part, vr - vref. On the hand-sized schematic the stage's part was
+2.6 to +5.7 mV and the buffer's -5.1 to +0.4 mV, which added to -1.9 mV
(sf_cold) to +3.5 mV (ff_hot). The figures of this section come from the
offset study on the schematic of commit 2396c04 (``tools/simulate.py`` runs
at the seven corners and at fs, 1.25 V, 85 C, each drain voltage made equal
in turn with an ideal source in a scratch copy; scripts and figures not
kept in the project).

The stage's part follows the two stack errors, d5 - g5 (the VSD of M10
against M9, and the VDS of M5 against M6) and g7 - d7 (M13 against M12, M7
against M8). Each error alone is worth 5 to 9 mV at the cold corners and at
ff_hot, and both sides have nearly the same sensitivity, so the stage's part
follows their difference. That difference was 0.10 to 0.14 V at every corner,
because the window reference put in about 60 mV too low: its pfet diode
(two fingers of 10/1 um) sat 0.10 V above VSG9. A shift of vref by 30 to
60 mV, made with an ideal source, brought the stage's part to within 2 mV at
every corner.

The buffer's part is the offset of its level servo, a five-transistor OTA
whose output va sits at vr + VGS(MV6) while its diode side xa sits at
vdd - VSG(MV4), so MV2 had up to 0.44 V more VDS than MV1. The part was
largest where the pfets are slow (-5.1 mV at ss_cold and sf_cold) and changed
sign at ff_hot. The ratio of the two well biases cannot correct either part,
because the bias is only 60 mV at ff_hot.

3.2 Changes
-----------

The changes of the sized amplifier against the hand-sized one are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Devices
     - Hand-sized, sized
     - Reason
   * - MRA1, MRA2, MRB2, MRB3
     - 10/1 x2, 10/1, 10/0.5 x2, 10/1; now 6/0.5 x4, 20/1, 15/0.5 x2,
       15/1 x2
     - Finger replicas of M9, M5, M7 and M12 at about their current density,
       which raises vref by about 50 mV and takes out the stage's part
   * - MV1, MV2, with MVC1, MVC2, MVB1, MVB2
     - 10/2 x8 with their drains at xa and va; now 10/2 x24 under cascodes
       of 10/1 x4, biased from a diode on the tail
     - Both pair drains at one voltage, which takes out most of the buffer's
       part; the larger pair lowers its sigma
   * - MV4, MV5
     - 10/8 x4; now x16
     - Sigma of the load
   * - M9 to M14
     - 4/0.5 and 2/1 um fingers, M10 and M13 at 14 of 20; now 6 um fingers,
       12 of 20
     - Sigma of the mirrors; the count of M10 and M13 from the servo's range
   * - M5 to M8, M2, M3
     - 10 um fingers; now 20/1 and 15/0.5 um
     - Sigma of the followers; the chain follows them so the translinear
       current is kept
   * - MW3, MW4, MW7 to MW9
     - 16/16 x1; now x2
     - Sigma of the well driver
   * - MS3
     - 5.5/4; now 5/4
     - A set point 9% lower, which keeps the least real part of Zin at
       fs_cold positive with the larger devices
   * - Rn, Rp, CWP, CWN
     - L = 160, 133 um, 26 and 19 um MIM; now 158, 150.3 um, 37 and 33 um
     - The resistor ratio centres what is left of the offset; the well
       capacitors stay over 20 times the gate-to-well capacitance

The study ran MRB3 as one finger of 30/1 um. It is drawn as two of 15/1 um,
because the middle of a 30 um diffusion lies over 15 um from the nearest tap
(latch-up rule LU.2); on the schematic the zin bench moved vos by 0.03 mV at
most at tt, ss_cold, ff_hot, sf_cold and fs_cold (``tools/simulate.py`` on
commit 7a15136).

The attempts below were runs of the same offset study (section 3.1). Fingers
of 8 um on M9 to M11 lowered the sigma a little more, but made
dynamic gmin stepping fail in 13 to 17 of 20 mismatch samples at ss_cold,
and were not taken. M7 and M8 at L = 1 um put G over 1 (rin -312 ohm at tt).
A two-stage level servo with Miller compensation took out the buffer's part
but found a false operating point at ff_hot and raised rin_max to 1554 ohm.

3.3 Result
----------

After extraction the systematic offset is -0.83 mV (ss_cold) to +0.81 mV
(ss_hot), and mean and three sigma stay within -3.10 and +4.06 mV at the six
extreme corners and within -2.87 and +3.07 mV over 50 samples at tt, against
-5.62 to +7.63 mV and -3.97 to +4.39 mV for the hand-sized design (sign-off
runs of commit 7a15136 and of commit a83ff87, both on 2026-12-20). The sample
sigma of the 50 samples at tt is 0.99 mV. offset_3sigma_corners is met, and
its row is gone from signoff/pending.

The sizer predicts a sigma of 1.06 mV at tt, 7% over the 50 samples of the
extracted cell (``python -m recamp predict`` on the design of commit 7a15136,
design/coa/prediction.md). Its systematic offset misses by
0.7 to 1.9 mV, over the 1 mV bound at five corners: the stage model holds in
at vr and leaves out the buffer's own offset and the output stage, so the
systematic part is judged on the benches and not on the model.

4. Prediction check
===================

``python -m recamp predict`` runs after sign-off in CI. It runs the sizer's
deck (``benches/sizer.sp``), the loop-break deck and the loop and cmrr benches
on the generated netlists at the seven corners, compares every prediction
with the bound written in ``recamp.predict`` with its reason, and writes
design/coa/prediction.md, which lists every figure, its simulation and its
miss, and the misses apart. Misses are printed and never stop the build; a
missing or unreadable simulation stops it. The offset sigma is compared at tt
with the 50 mismatch samples of the sign-off run that precedes it.

In the run of commit 7a15136 the figures below met their bounds at every
corner: G, the two half loop gains, the sign of 1 - G, rin at 1 Hz from the
two-node model and from equations (2) to (4), the largest magnitude of Zin to
1 MHz, both well biases, the phase margin, the output resistance of equation
(10) as printed, and the offset sigma. The misses follow.

.. list-table::
   :header-rows: 1
   :widths: 28 22 50

   * - Figure
     - Miss
     - Cause
   * - I10/I9, I13/I12, gm5/gm6, gm7/gm8
     - 1.5 to 6.8%, against 2%, at most corners
     - The integrator of the servo settles with 4.2 mV between the gates of
       MS1 and MS2, which the model takes as equal, so the
       sensed chain current and the DC ratios are off by some 7%. G itself
       is within 1%, because the servo's sensed current and the two halves
       move together
   * - Systematic offset
     - 0.7 to 1.9 mV against 1 mV at five corners
     - Section 3.3
   * - Quiescent current
     - +10.5% against 10% at ss_cold, +3 to +10% elsewhere
     - The tail and output sources of coa_gm take their cascode bias from
       M19 (1/2 um), which has no table of its width bin
   * - Current gain, equation (11)
     - +3.3 dB against 3 dB at ss_hot and ff_hot
     - Cascodes at L = 6 um from the 3 um tables
   * - Gain-bandwidth, equation (12)
     - +58 to +122% against 30%
     - The pair runs unbalanced, because the tail current (6.1 uA at tt)
       is lower than the output sources ask (11 uA over K), and z carries
       6.5 pF against the 5 pF of Cc; the measured crossover is 1.3 to
       2.0 MHz
   * - CMRR, equations (6) and (8)
     - -9.6 dB against 6 dB at ff_hot
     - The bench's CMRR is set by the mirrors of coa_gm, which equation (6)
       leaves out

The gate voltages of MS1 and MS2, the tail current and the impedance of z at
1 MHz in the table come from operating-point and AC runs at tt on the
schematic of commit dc5e027 (``tools/simulate.py`` with decks written for
the purpose and not kept; the design is that of commit 7a15136).

The check's own tests are in ``tests/test_predict.py``: each bound just inside
and just past on both sides, the sign check both ways, the worst corner found
with the corners in both orders, missing and garbled values, simulations and
samples failing, and a table with a 3% error in the gm of the nfet table at
tt that passes against the loop-break G while a 2x error fails. The loop-break
G of that case is kept in tests/cases/gloop_tt.json with the run that made
it.

5. The M10 fault
================

The fault draws M10 with more fingers than the sizer chose (12), so that the
positive feedback of the pfet half grows. tests/faults/m10_oversized.patch
scales M10 by 2.5 (30 fingers) after sizing, and three [[fault]] entries of
signoff/coa.toml plant it, as listed below.

.. list-table::
   :header-rows: 1

   * - Entry
     - Judged by
     - Result with M10 at 2.5 times
   * - m10_oversized_sizer
     - ``make check-sizing``
     - caught: G at zero bias 0.940 at ff_hot, over the set point of 0.92
   * - m10_oversized
     - spec:rin_positive
     - not caught: rin at DC 95 ohm at least (ff_hot), open in signoff/pending
   * - m10_oversized_offset
     - spec:offset_systematic
     - caught: 14.8 to 20.5 mV at every corner against 5 mV

The sizer's entry was caught in the sign-off runs of commits 7a15136 and
002a2ed, with "the servo cannot pull G down". The two rows of the extracted
cell come from the zin bench (``make size netlist layout``, then ``signoff sim
signoff/coa.toml zin --samples 0 -j 3``, in a scratch clone of commit 69ca557
with the patch applied, 2026-12-21), and agree with the sign-off run of commit
7a15136 (95 to 368 ohm, 15 to 21 mV). The offset entry is new. In the fault
check (``signoff run signoff/coa.toml --only faults -j 3`` at commit 5c8779b)
its planted run failed offset_systematic at all seven corners with the same
14.761 to 20.508 mV, in 206 s on one core. That check's run of the spec
check on the unpatched copy was stopped before its verdict; the fault check
of the CI run of commit ebedb5a gave it: m10_oversized_offset caught, five
of the six entries caught, m10_oversized not.

5.1 Sweep of the factor
-----------------------

With M10 at 2.5 times, I10 pulls g5 up until M10 runs out of VSD, so the
coupled G at zero bias rises only to 0.69 to 0.94 and not past 1. The servo
review (S4) expected a rise by the square root of the factor, which holds
only while M10 stays saturated. ``make fault-sweep`` therefore gives the
coupled G at zero bias, from the stage model that the sizer's check uses,
for factors from 1.1 to 3.0 in steps of 0.1, M10 at the rounded finger count
that the patch would draw. It covers the seven locked corners and the hot
skewed points of the envelope (sf and fs, 85 C, 1.25 and 1.35 V, resistors
and capacitors nominal). The locked tables hold no hot skewed corner, so
``make envelope-tables`` sweeps the two lvt devices and their 6 um bins at
sf and fs, 85 C: 36 ngspice runs and 8 tables, 66 s on three cores. Neither
CI nor ``make tables`` builds them.

The table below is generated by ``make fault-sweep RUN=...``. A finger count
marked odd cannot be drawn, because M10 is split over two wells of its own
and ``make size`` stops on it.

.. include:: coa_m10_sweep.rst

G rises with the factor at every point and never reaches 1. Its peak lies at
ff_hot for every factor, from 0.795 at 1.1 to 0.969 at 3.0. The hot skewed
points stay below ff_hot, with 0.946 at most (sf, 1.35 V, 85 C, factor 3.0).
The three drawn factors of highest G are 3.0, 2.8 and 2.7; the factor 2.9
gives 35 fingers.

5.2 Extracted cell at the factors of highest G
----------------------------------------------

Each of the three factors was drawn and simulated as an attempt of its own
("M10 fault, attempt 1: factor 3.0", "attempt 2: factor 2.8" and "attempt 3:
factor 2.7", each with its figures at every corner). The table below sums
them up beside the present factor.

.. list-table::
   :header-rows: 1

   * - Factor
     - M10 fingers
     - Peak G of the sweep
     - Least rin at DC (ohm)
     - Systematic offset (mV)
   * - 2.5
     - 30
     - 0.940
     - 95.3 (ff_hot)
     - 14.8 to 20.5
   * - 2.7
     - 32
     - 0.951
     - 71.2 (ff_hot)
     - 15.9 to 22.4
   * - 2.8
     - 34
     - 0.960
     - 51.5 (ff_hot)
     - 16.9 to 24.1
   * - 3.0
     - 36
     - 0.969
     - 35.3 (ff_hot)
     - 17.9 to 25.9

The zin bench alone was run because ``signoff run --only`` takes checks and
groups, not rows, and the whole specification group on the faulted cell ran
for over 45 minutes on three cores. It was started at the factor 3.0 only and
ended in its pattern bench without a report (attempt 1), after its zin runs
had given the same two figures.

No factor of the sweep takes rin negative at any corner, so rin_positive
cannot catch the fault within it, and the entry m10_oversized stays open in
signoff/pending with its least rin. Every factor fails offset_systematic at
every corner, and zin_passive at five corners (the least real part of Zin
falls to -1540 to -3469 ohm at ff_hot). The least rin falls from 95 to 35
ohm between the factors 2.5 and 3.0, by less at each step, at ff_hot, where
the zin bench also reads 106 to 130 uA of supply current against 58 to 70 uA
at the other corners. No factor past 3.0 was drawn or simulated, so where rin
would cross zero, if at all, is not known.

6. Figures after extraction
===========================

The figures below come from ``signoff run signoff/coa.toml`` at commit
7a15136 on 2026-12-20, beside, before the slash, those of the hand-sized
servo design from a sign-off run of commit a83ff87 made the same day. The
table is generated by ``make sizing-figures``; the hand-sized values are kept
in doc/data/coa_hand_values.csv.

.. include:: coa_sizing_figures.rst

The mismatch rows of the same two runs follow.

.. list-table::
   :header-rows: 1

   * - Row
     - Hand-sized
     - Sized
     - Status
   * - rin_positive_mc
     - 239 ohm least (sample 23)
     - 247 ohm least (sample 35)
     - met
   * - rin_positive_mc_corners
     - 195 ohm least (ff_cold, sample 10)
     - 226 ohm least (ff_cold, sample 14)
     - met
   * - offset_3sigma
     - -3.97 to +4.39 mV
     - -2.87 to +3.07 mV
     - met
   * - offset_3sigma_corners
     - -5.62 (sf_cold) to +7.63 mV (ff_hot)
     - -3.10 (ss_cold) to +4.06 mV (ss_hot)
     - met

Every row that the hand-sized design met is still met. rin_max reaches 883
ohm at sf_cold, against 815 ohm before, and the least real part
of Zin is 129 ohm (fs_cold), against 263 ohm before, and ai_dc at ff_hot is
61.47 dB against 61.63 dB. The return-node impedance rows vr_rout_1meg and
vr_rout_10meg stay out of reach (188 to 480 ohm and 559 to 946 ohm against 50
ohm) and cmrr stays a missed stretch row. coa measures 207.4 x 375.6 um
(77,920 um2, against 61,798 um2), for the larger devices and the split rows of
the buffer's load and the well driver.

7. Run time
===========

.ci/run on a clean clone of commit a170009 with an empty HOME under
``taskset -c 0,1`` on 2026-12-20 ended green with SIGNOFF OPEN in 3252 s. Its
steps are listed below against their caps ("Recamp architecture", section 7).

.. list-table::
   :header-rows: 1

   * - Step
     - Time (s)
     - Cap (s)
   * - tables (154 ngspice runs)
     - 237
     - 480
   * - build: size, netlists, layout
     - 51
     - 300
   * - sizer's check of G at zero bias
     - 6
     -
   * - unit tests
     - 315
     - 180
   * - sign-off, of which specification rows 2342 s and the two faults 158 s
     - 2501
     - 1200
   * - prediction check
     - 137
     - 240
   * - total
     - 3252
     - 3600

The unit tests and the sign-off stay over their own caps, as before the sizer
(279 s and 2361 s in the two-core run of commit 9324be2); the whole run ends
within the 60 minutes. Timed by hand on eight cores at commit 7a15136,
``python -m recamp size`` took 13 to 19 s and ``python -m recamp predict``
about 3 minutes, most of it in the loop-break deck, which holds ten copies of
the amplifier (55 s at ff_hot alone).
