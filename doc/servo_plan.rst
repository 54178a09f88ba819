.. ============================================================================
.. servo_plan.rst      Loop-gain servo, plan as put to review
.. ============================================================================

===============================
Loop-gain servo, plan of record
===============================

This note changes sections 2.1 and 2.5 of "Recamp architecture" for the
loop-gain servo. It was written before the servo was designed and put to a
reviewer who had only the requirements, the plan and this note. The figures
come from short ngspice runs of the zin bench on the first-cut schematic of
commit aaba6af, with the wells of M10 and M13 on ideal sources and one forward
bias swept from 0 to 0.28 V in 10 mV steps at the seven locked corners
(2026-12-20). The servo set point is then a row of that sweep.

1. Changes to the plan
======================

1.1 No loop on the return-node buffer current
---------------------------------------------

The plan sets the difference of the two well biases with a slow loop that
nulls the DC output current of the return-node buffer, I6 - I8. That current
is the signal itself: a current i pushed into ``in`` moves I6 - I8 by about
-r·i (finding F1). Any loop that nulls it within its bandwidth therefore
cancels the positive feedback for input currents in that band, and the zin
bench measures rin at 1 Hz, far inside the band of any on-chip integrator. On
the first cut with an ideal integrating loop on I6 - I8 (its input scaled by
1e-3 into 1 nF, tests/cases/coa_offset_loop.spice), rin at 1 Hz rose from
539 to 4079 ohm at ff_hot and from 2314 to 6183 ohm at tt, while the offset
at ff_hot fell from -4.0 to -1.9 mV. The input stage has no
DC quantity that tells an imbalance of its halves from an input current,
because the imbalance is itself an input offset current.

The difference is therefore fixed. Both wells are driven from the one servo
output through two resistors whose ratio sets the ratio of the two forward
biases. The ratio is chosen from the offset at the seven corners at the servo
set point. With equal biases the sweep gave -1.9 to 0.0 mV of systematic
offset at the set point below (the first cut has -4.0 mV at ff_hot).

1.2 Chain current split for sensing
-----------------------------------

KCL at g5 gives I10 - I6 = I2a - I1, where I2a is the chain current drawn
from g5. With the chain of the plan (all of M2 at g5, I1 = 4 uA), a sensor
that reads I2 with a relative error e moves the mirror ratio r = I10/I6 by
about (2 - r)·e, so a 4% sensing error is a 0.04 change in G. In weak
inversion a 4% current error is a 1.4 mV threshold difference, the sigma of a
20 um2 nfet pair.

M2 is therefore split into M2A, a quarter of its fingers, a diode at g5, and
M2B, three quarters, with gate g5 and source m and its drain at a sense node
sn. M3 is split in the same way into M3A (diode at g7) and M3B (drain to vss).
M1 and M4 shrink to about 0.5 uA. With f = 1/4 the fraction drawn from g5,
the chain current is I2 = I1 / (1 + f - r), and a sensing error e moves r by
(1 + f - r)·e, about 0.2·e at the set point. M2B and M3B keep the chain
current of the plan (3 to 4 uA), so the stage draws no more current than
before. The small M1 and M4 also take about 0.3 pF off g5 and g7.

1.3 The G servo
---------------

The sense node sn is a pfet diode MS1 that carries I2B. A second pfet diode
carries a reference current K·I1 made from ibias and is scaled so that its
current density equals that of MS1 at the set point. A small OTA compares the
two diode voltages and integrates the difference on its own capacitor. Its
output drives a current-limited transconductor whose output current I (0 to
It) flows through Rn from the p-well of M13 (wn) to vss and, mirrored, through
Rp from vdd to the n-well of M10 (wp). The forward biases are I·Rn and I·Rp
and cannot exceed It·R, set to 0.25 V nominal and under 0.3 V at the high
resistor corner. The set point K is chosen so that rin at DC and the magnitude of Zin at
1 MHz stay under 1 kohm at every corner.

Each well is held to its own source rail by a MIM capacitor of at least 20
times the gate-to-well capacitance of its device (wp to vdd, wn to vss), which
also keeps the well from following d5 or d7 in the read band. The servo loop
has one dominant pole on the integrator capacitor and a crossover of a few kHz
at the set point. Its budget is about 1 uA at tt (reference diode, OTA,
transconductor and the two resistor currents).

1.4 Shorter pfet mirrors, smaller fixed ratio
---------------------------------------------

M9, M10 and M11 go to L = 0.5 um at the same W/L (20 fingers of 2/0.5). That
lowers VSG9 by about 60 mV, which the d5 stack lacks at sf_cold and ss_cold,
and quarters their gate capacitance at d5. The nfet mirrors stay at L = 1 um,
where the nfet threshold is lower than at 0.5 um. M10 and M13 are drawn at 14
of 20 fingers (0.7), so that G at zero bias stays below the set point at
ff_hot.

2. Expected figures
===================

The sweep rows at which the sensed ratio I2B/I1 is 7.5 are listed below for the
plan above (sense diode MS1 of 6 fingers of 10/1, equal well biases). rin is
the real part of Zin at 1 Hz and the magnitude of Zin is taken at 1 MHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - Forward bias (V)
     - rin (ohm)
     - abs(Zin) at 1 MHz (ohm)
     - VDS of M13 (V)
     - VDS of M5 (V)
   * - tt
     - 0.158
     - 430
     - 461
     - 0.29
     - 0.37
   * - ss_cold
     - 0.230
     - 559
     - 577
     - 0.12
     - 0.19
   * - ss_hot
     - 0.166
     - 501
     - 492
     - 0.29
     - 0.36
   * - ff_cold
     - 0.127
     - 416
     - 462
     - 0.35
     - 0.43
   * - ff_hot
     - 0.024
     - 886
     - 877
     - 0.52
     - 0.59
   * - sf_cold
     - 0.236
     - 681
     - 749
     - 0.06
     - 0.13
   * - fs_cold
     - 0.157
     - 760
     - 730
     - 0.36
     - 0.45

The same sweep on the first cut (chain of the plan, mirrors at L = 1 um) at
its best common set point left the magnitude of Zin at 1 MHz at 1.9 kohm at sf_cold, where
M13 and M4 sit at 0.08 V. The loop-break G of the stage (the larger
eigenvalue of the return-ratio matrix with both feedback mirrors broken and
``in`` held for AC) was 0.86 at tt and 0.91 at ff_hot at these rows.

3. Open points
==============

The servo needs from 0.02 V (ff_hot) to 0.24 V (sf_cold), close to both ends
of the 20 to 280 mV window of the servo_range row. The sensed ratio that gives
a fixed rin is higher at ff_hot than elsewhere, so ff_hot sets the upper end of
rin. M13 and M4 keep only 0.06 V at sf_cold and M5 0.13 V.

4. Changes after the review
===========================

The review of this note (design review, section 5) found that the sensed
ratio read the pfet half alone: the share of the chain current that M3A
takes at g7 fell from 0.24 to 0.10 as M3A left saturation at the fast-pfet
hot points, while M3B at 0.6 V of VSD gained by DIBL. The servo then held
the wrong point from fs at 50 C upwards, and set the top of rin at ff_hot.
The design therefore holds the drain of each sense part at the drain of its
diode part: a small nfet-input OTA sets the gate of MS1 so that sn equals g5,
and a small pfet-input OTA sets the gate of an nfet sink so that sp equals
g7. Both parts of each split then see the same terminal voltages and the
split holds at one quarter, saturated or not. The sensed quantity becomes the
gate voltage of MS1, compared with the reference diode MS2.

The other parts as built are these. The integrator is a symmetrical OTA
(about 30 nA of tail current) on a 5 pF MOS capacitor, whose output reaches
both rails, so the servo can take the bias to zero at every corner. The well
driver is a degenerated nfet pair (0.2 uA of tail current, 2.1 Mohm between
the sources, centred on vr) whose output current is mirrored into Rn and Rp.
The largest forward bias it can give, with sv at vdd, is 0.26 V at tt and
0.28 V at ss_hot, the highest of the seven corners. M10 and M13 are drawn at
14 of 20 fingers. The pfet mirrors M9 to M11 are 20
fingers of 4/0.5, the cascodes M15 and M16 are at L = 6 um to keep the
current gain at ff_hot, and the large mirrors of the well driver keep their
share of the offset sigma at about 0.2 mV. The servo draws 1.29 uA at tt and
1.15 uA at ff_hot (schematic of the commit that adds the servo): 0.54 uA in
the reference, 0.15 uA in the three OTAs, 0.2 uA in the pair tails and the
rest in the two well currents.
