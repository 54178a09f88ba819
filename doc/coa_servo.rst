.. ============================================================================
.. coa_servo.rst       Amplifier with the loop-gain servo, after extraction
.. ============================================================================

===================================================
Current-mode amplifier coa with the loop-gain servo
===================================================

The servoed ``coa`` holds the loop gain G of its input stage between 0.86 and
0.92 at the seven locked corners by forward-biasing the wells of the feedback
mirrors M10 and M13. This report describes the hand-sized design of commit
a83ff87; the sizer's design, with the same servo, a replica reference and
larger matched devices, replaces its sizes (doc/coa_sizing.rst). The first cut, with the same stage on fixed mirrors, met
the 1 kohm input-impedance row only at ff_hot, because G ran from about 0.3 at
the cold corners to 0.9 at ff_hot. After extraction the servoed amplifier
meets rin_max at every corner (337 to 815 ohm), keeps rin positive in every
mismatch sample at every corner, and meets every other row of the
specification except the offset over mismatch at the extreme corners and the
return-node impedance above DC, which stand in signoff/pending, and the
stretch row cmrr, as the first cut did.

1. Design
=========

1.1 Servo
---------

The stack of the input stage has equal drain voltages in its two halves only
when vdd equals VGS6 + VSG9 + VSG8 + VGS12. At 1.25 V and the cold corners
M10 has less VSD than M9 and M5 less VDS than M6, so the mirror ratios and G
fall, while at ff_hot they rise. The servo measures the chain current I2 of
the class AB chain against the bias current I1, which both halves share and a
signal leaves nearly constant, and lowers the threshold of M10 and M13
through their wells until the chain current reaches its set point.

Three quarters of the chain fingers (M2B, M3B) carry the sensed current from
sn to sp, and one quarter (M2, M3) are the diodes at g5 and g7. Two small OTAs
hold sn at g5 and sp at g7, so the two parts of each split see the same
terminal voltages and the split holds in and out of saturation. The sensed
current flows through the pfet diode MS1 (8 fingers of 10/1), whose gate
voltage the integrator compares with that of MS2 (1 finger) carrying 0.55 uA
from the bias. The integrator is a symmetrical OTA on a 5 pF MOS capacitor
(MCS; split between vss and vdd since the servo issue, section 7), and its
output sv drives a degenerated nfet pair centred on vr. The
pair's output current is mirrored into Rn from the p-well of M13 (wn) and into
Rp from vdd to the n-well of M10 (wp). The resistor ratio sets the ratio of the
two forward biases, and neither bias can pass the pair's tail current times
its resistor: with sv at vdd, 0.26 V at tt and 0.28 V at ss_hot (schematic of
commit 67f84ce, servo plan, section 4). MIM capacitors hold each well
to its own rail (26 x 26 um at wp, 19 x 19 um at wn), over 20 times the
gate-to-well capacitance of its device.

M10 and M13 are drawn at 14 of the 20 fingers of M9 and M12, so that G at zero
bias stays below the set point at ff_hot, the corner of highest G. The pfet
mirrors M9 to M11 are at L = 0.5 um, which saves about 60 mV of VSG9 in the d5
stack, and the cascodes M15 and M16 are at L = 6 um to keep the current gain at
ff_hot.

1.2 Blocks
----------

The servo blocks and their currents at tt are listed below. The currents come
from ``tests/cases/servo_budget.sp`` on the schematic of commit 0f7e96f, which
the unit test ``test_servo_budget`` runs in CI.

.. list-table::
   :header-rows: 1
   :widths: 22 30 12 36

   * - Block
     - Devices
     - Current (uA)
     - Choice
   * - Split chain
     - M2, M2B (nfet 2 + 6 x 10/1), M3, M3B (pfet 4 + 12 x 10/0.5), M1, M4
       at 0.5 uA
     - 0
     - The chain current of the first cut, now sensed; I2B is 3.8 uA at tt
       against I1 = 0.49 uA (operating point of the schematic of commit
       0f7e96f, by hand)
   * - Hold loops
     - MN1 to MN5 at sn, MP1 to MP5 and MSP at sp, Miller MIMs CHN and CHP
       (12 x 12 um)
     - 0.11
     - Each holds a sense drain at its diode drain; the Miller capacitors give
       about 80 deg of margin near 200 kHz
   * - Sense and reference
     - MS1 (pfet 8 x 10/1), MS2 (1 x 10/1), MS3
     - 0.54
     - Equal gate voltages put I2B at about eight times the reference
   * - Integrator
     - MO1 to MO9, MCS (nfet 6 x 10/10; since section 7, MCS 4 and MCU
       2 fingers)
     - 0.04
     - Output reaches both rails, so the bias can reach zero at any corner
   * - Well driver
     - MW1 to MW9, RW (2.1 Mohm; high_po since section 7), Rn, Rp (xhigh_po,
       L = 160 and 133 um)
     - 0.64
     - 0.2 uA of pair tails and the two well currents; mirrors at 16/16 keep
       their share of the offset sigma near 0.2 mV
   * - Well capacitors
     - CWP 26 x 26 um, CWN 19 x 19 um MIM
     - 0
     - Hold each well to its rail in the read band

The servo draws 1.33 uA at tt and 1.17 uA at ff_hot, within the 3 and 4 uA
that the servo review gave it (S5).

1.3 Operating point over the corners
------------------------------------

The loop gain after extraction and the servo's operating point at each corner
are listed below. G is the larger eigenvalue of the return ratio with both
feedback mirrors broken, at 100 kHz, from ``tools/loopgain.py --extracted`` on
the netlist that ``signoff run`` extracted at commit fcdde28, whose design is
that of commit 0f7e96f. rin from the intact bench and from Blackman's formula
on the broken loop agree to four digits at every corner. The well biases and
sv less vr come from the op bench in the sign-off run of commit a83ff87.

.. list-table::
   :header-rows: 1

   * - Corner
     - G
     - Forward bias of wp, wn (V)
     - sv less vr (V)
     - rin at 1 Hz (ohm)
   * - tt
     - 0.915
     - 0.150, 0.165
     - 0.119
     - 334
   * - ss_cold
     - 0.885
     - 0.201, 0.224
     - 0.269
     - 616
   * - ss_hot
     - 0.909
     - 0.155, 0.173
     - 0.114
     - 397
   * - ff_cold
     - 0.919
     - 0.128, 0.139
     - 0.078
     - 276
   * - ff_hot
     - 0.862
     - 0.062, 0.066
     - -0.134
     - 407
   * - sf_cold
     - 0.869
     - 0.198, 0.221
     - 0.265
     - 699
   * - fs_cold
     - 0.862
     - 0.153, 0.170
     - 0.154
     - 602

The set point holds a chain current, not G itself, so G still spreads by
0.06 over the corners. The spread is largest where the halves differ most,
at sf_cold and fs_cold, where the pfet-side loop gain at g5 is 0.85 to 0.86
and the nfet-side one at g7 0.75 to 0.76. Mapping the sensed current to G within 2% at every corner is the
sizer's task (servo review, S2).

1.4 No loop on the return-node current
--------------------------------------

The plan set the difference of the two well biases with a second slow loop
that nulls the DC current of the return-node buffer, I6 - I8. That current is
the signal itself, so the loop cancels the positive feedback for every input
current inside its band, and the zin bench measures at 1 Hz. On the first cut
with an ideal integrating loop on I6 - I8 (tests/cases/coa_offset_loop.spice),
rin at 1 Hz rose from 539 to 4079 ohm at ff_hot and from 2314 to 6183 ohm at
tt. The unit test ``test_return_current_loop_cancels_feedback`` repeats the
comparison at tt and ff_hot. The second loop was therefore not built. The
ratio of the two biases is fixed by Rn and Rp instead, chosen from the
systematic offset at the seven corners.

2. Benches
==========

The benches of the first cut (doc/coa_first_cut.rst, section 2) are kept. The
op bench now prints both well biases, held by the project row servo_range,
and the input of the well driver's pair, sv less vr, held by servo_drive, so a
servo at either clamp fails. Two benches are new and one was extended.

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - Bench
     - Configuration
     - Prints
   * - startup
     - two copies with 200 fF and 2 pF at in, 2 us supply ramp with the wells
       starting at zero bias, 2 uA steps at 40 and 150 us (300 us before
       the servo issue, section 7)
     - ripple_mv (120 to 150 us), settled_offset_mv (150 us),
       well_drift_mv (120 to 150 us), settle_us
   * - servo_sweep
     - a follower with sv forced from 0 to vdd in 11 points, the servo loop
       broken (section 7.2)
     - crossings, fb_max_v, iq_max_ua
   * - pattern
     - a follower with 2 pF at in under 50 read pulses of 12 uA (1 us every
       2 us), and a zin copy whose integrator node is held for AC at the
       follower's sv before and after the pulses
     - offset_after_mv, vos_shift_mv, wp_shift_mv, wn_shift_mv,
       rin_before_ohm, rin_after_ohm
   * - gloop
     - the stage with the drains of M10 and M13 brought out, Middlebrook
       injection at one break, current injection at g5 or g7 with both
       broken, and Blackman's formula against the intact rin; schematic or
       extracted
     - g5_loop, g7_loop, stage_loop, stage_loop_dc, rin_ohm,
       rin_blackman_ohm

Every operating point of the servoed cell takes several hundred Newton
iterations (section 6), so the benches keep their operating points few. zin
takes one AC sweep from 1 Hz to 1 GHz in place of two, which saved a quarter
of its time at tt, sample 37 (by hand on the folder of the sign-off run of
commit 0f7e96f), with the same figures to 0.1%. The pattern bench
rewires its one copy from follower to zin bench between the transient and the
AC runs, where it first ran a second copy through the whole transient. At tt
and ff_hot the one-copy bench gave every figure within 0.2% or 0.01 mV of the
two-copy bench in the sign-off run of commit 0f7e96f, on that run's
extracted netlist, and took 138 s at tt. A maximum step of
100 ns in place of 20 ns moved vos_shift_mv at tt from -0.03 to -0.30 mV, so
the step stays at 20 ns.

gloop is run by ``make gloop`` and is not a sign-off bench. Each method was
checked on cells of known answer in tests/cases, as the unit tests in
tests/test_benches.py and tests/test_loopgain.py assert: the pattern bench
gives 700 and 1300 ohm and shifts of 0.6, 60 and 120 mV on a cell whose
figures change by those amounts, and the loop-break deck gives the hand
gains of two coupled ideal halves.

3. Layout
=========

The servo is drawn by layout/coa.tcl in further rows of the same placement,
with the servo's nets routed by class and shielded from the signal nets. M10
sits in n-wells of its own (wp) and M13 in isolated p-wells in deep n-well
(wn), each drawn as two parts of 7 fingers, one on either side of its mirror
row. coa measures 214.4 x 288.2 um (61,798 um2, against 54,753 um2 for the
first cut), and DRC, LVS and extraction passed for both cells in the
sign-off run of commit a83ff87.

4. Figures after extraction
===========================

The figures below come from ``signoff run signoff/coa.toml`` at commit
a83ff87 on 2026-12-20, which simulated every bench on the netlists that Magic
extracted from the layout, with wiring capacitance. Beside each figure, before
the slash, stands the first cut's, from a sign-off run of commit aaba6af with
the lock and simulator settings of commit 0f7e96f. "new" marks a row that the
first cut did not have. The table is generated by ``make figures`` from both
runs' values; the first cut's are kept in doc/data/coa_first_cut_values.csv,
the values file that signoff wrote in its run. servo_range lists the bias of wp, then of wn.

.. include:: coa_servo_figures.rst

The mismatch rows of the same run follow, beside those of the first cut from
the run named above. Each extreme corner ran 20 samples with fixed seeds, and
tt 50.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - First cut
     - Servo
     - Status
   * - rin_positive_mc
     - at least 1 ohm in every sample at tt
     - 1915 ohm least (sample 48)
     - 239 ohm least (sample 23)
     - met
   * - rin_positive_mc_corners
     - at least 1 ohm in every sample at six corners
     - 384 ohm least (ff_hot, sample 3)
     - 195 ohm least (ff_cold, sample 10)
     - met
   * - offset_3sigma
     - within -5 and 5 mV at tt
     - -4.43 to 3.97 mV
     - -3.97 to 4.39 mV
     - met

The offset at the extreme corners, as mean less and plus three sigma, is
listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - First cut (mV)
     - Servo (mV)
   * - ss_cold
     - -3.65 to 5.28
     - -5.48 to 2.55
   * - ss_hot
     - -5.45 to 4.28
     - -2.50 to 5.45
   * - ff_cold
     - -5.45 to 4.02
     - -2.94 to 4.65
   * - ff_hot
     - -9.20 to 0.99
     - 0.09 to 7.63
   * - sf_cold
     - -4.32 to 4.68
     - -5.62 to 2.62
   * - fs_cold
     - -3.60 to 5.35
     - -1.74 to 5.93

The first cut's rin was far higher at every corner but ff_hot, so its least
samples are higher. With the servo every corner sits near the set point, and
the least sample over 170 is still 195 ohm above zero.

offset_3sigma_corners is missed at five of the six corners, as it was for the
first cut, and stays in signoff/pending. The worst figure falls from
-9.20 mV to +7.63 mV, both at ff_hot. ff_cold now passes, and sf_cold, which
passed, now fails at -5.62 mV; fs_cold widens from 5.35 to 5.93 mV. The sigma
of the offset is 1.3 to 1.4 mV at every corner, so three sigma alone takes 3.9
to 4.1 mV of the 5 mV, and the row needs the systematic offset within about
1 mV. The servoed design has -1.9 mV (sf_cold) to +3.5 mV (ff_hot). The ratio
of the two well biases is fixed, so the bias that sets G also moves the
balance of the halves, and at the hot corners M9 keeps little VSD. The offset
budget over corners is left to the sizer.

The single AC sweep of zin reaches 300 MHz exactly, where the second sweep of
the first cut's bench stopped at its last point below it, so zin_passive at
sf_cold, whose least real part lies at the top of the range, reads 623 ohm
against 665 ohm in the run of commit 0f7e96f; the other corners moved by less
than 0.1%.

5. Misses and the envelope
==========================

The return-node impedance above DC (vr_rout_1meg, vr_rout_10meg) is out of
reach at the buffer's current, as recorded in doc/attempts. The stretch row
cmrr is 42.8 to 53.6 dB against 80 dB, unchanged from the first cut.

The locked corners are seven points of an envelope that the amplifier must
hold: any process section, vdd from 1.25 to 1.35 V and 0 to 85 C. The unit
tests in tests/test_envelope.py run the schematic at further points of it. At
fs, 1.25 V, 85 C the systematic offset is +5.51 mV (zin bench on the schematic
by ``tools/simulate.py`` at commit 58b5b8e), and the test stands as a listed
expected failure; it failed as expected in the CI run of commit 58b5b8e. The
reviewer of the servo schematic, in its runs on the schematic of commit
67f84ce, found further points outside the locked corners (design review,
section 6, Q4 to Q11): oscillation with sv forced to
its top, the least real part of Zin negative and ai_dc at 59.0 dB at sf, 1.35
V, 85 C in mismatch, rin_max over 1 kohm and a well bias of 6 mV in mismatch
at fs, 85 C, and 3.05 mV of offset from read pulses during the servo's
settling at sf_cold. These were not run again here and stay listed.

6. Simulator settings
=====================

Every operating point in the sign-off and in ``tools/simulate.py`` starts with
gmin stepping (``noopiter``) and with 1 Tohm from every node to ground
(``rshunt``), set once in signoff/coa.toml. The kit's poly resistor model
raises a function of its own voltage to a power, and on some mismatch samples
of the extracted cell an operating point overflowed it ("out of range for ^").

In the sign-off run of commit 6fcd6c2, with a plain Newton start, five zin
samples gave no figure (tt 17 and 29, ff_hot 4, fs_cold 8 and 15), and the
pattern bench stopped on its first transient step at ss_cold, ff_hot, sf_cold
and fs_cold. In the sign-off run of commit fcdde28, with gmin stepping alone,
those five gave figures, but fs_cold 17 gave none, and tt 37 ended on a false
point with the well driver's pair at 97 V, an offset of -17.7 mV and rin of
-659 ohm. Re-run from the folders of that run with the shunt added (ngspice
by hand, 2026-12-20), all seven samples gave figures: tt 37 gave -1.92 mV and
407 ohm, within 7 uV of a plain Newton run with the shunt that converged, and
fs_cold 17 gave 2.81 mV and 570 ohm. The sign-off run of commit 0f7e96f, the
first with both settings, gave every figure at every sample and corner.

Two other starts were tried by hand on tt 37 with the shunt. Source stepping
ended on a point where the integrator's inputs stood 53 mV apart while sv sat
inside its range, which is no equilibrium of the servo, and gave rin of 1.89
kohm; it is not used. A plain Newton start failed on every operating point
before gmin stepping took over, with twice the iterations of ``noopiter``.

7. One operating point and the servo's speed
============================================

The servo issue took up two findings of the review of the sized amplifier
("Design review of the architecture", review of the sized amplifier): T4, a
second stable state, and the servo's slow settling, which set the length of
the startup bench. "Design review", sections 8 to 10, lists the findings and
the two fresh reviews of the change.

7.1 The second state
--------------------

The review's case, the extracted cell of commit 0a0e9c5 at ss, 1.35 V, 0 C in
mismatch sample 1 with the sign-off's simulator start-up, was run again here
(ngspice by hand on that commit's extracted netlist, 2026-12-21): the op
bench lands on 679.1 uA with wb, the source of the well driver's MW2, at
96.78 V, wa at -0.98 V, wd at -0.24 V and a node inside RW at 492 V. The
pfet diode MW3 then carries a large current, its mirrors drive both wells
forward by 0.93 and 0.76 V, and the stage latches. A transient started from
that point holds 679.1 uA for 100 us. The kit's xhigh_po model scales the
body resistance of each leg by 1 - bp2 + bp2 (1 + (bq2 V Efac)^2)^0.5 with
bp2 = -0.1228, which falls to zero at about 230 V across a 20 um leg and is
negative beyond; the layout draws RW as 14 such legs. The same false point,
the pair at 97 V, had been met at tt, sample 37, in the sign-off run of
commit fcdde28 (section 6).

Two junction clamps on wa and wb took that case back to its normal state
(61.5 uA with them added to the same netlist, ngspice by hand), but the first
review of the change showed that held ends do not bound the legs (R2), and a
sign-off run of the clamped design (``signoff run signoff/coa.toml`` on an
uncommitted working tree, 2026-12-21, eight cores) met zin at sf_cold,
sample 8, with RW's legs at up to
-1614 V, wa at 4.3 V and a supply current of -2065 uA. RW is therefore a
high_po resistor now, 2075 um long, 2.066 Mohm at 27 C against 2.065 Mohm of
the xhigh_po one (second review), whose model is linear, and the clamps are
gone. The high_po row of RW makes coa 389.0 um tall and 61,877 um2
(``make layout`` at commit 9f90e2f), against 57,135 um2 before.

Every operating point of the op and zin benches now writes all its nodes,
and tools/node_range.py prints how far the farthest lies outside the rails.
The rows node_range (op, seven corners), node_range_mc (zin, 50 samples at
tt) and node_range_mc_corners (zin, 20 samples at each extreme corner) hold
it to 0.1 V. At the review's point, ss, 1.35 V, 0 C, servo_state_case and
node_range_case run the op bench over 20 samples from sample 1. Changing RW
changes the mismatch drawn for every later device, so sample 1 there is no
longer the part that failed (second review, V1); the node rows over all
samples are the test. The 20 samples at the review's point drew 52.6 to
61.6 uA with every node within the rails (``signoff sim signoff/coa.toml op
--corner ss_cold --samples 20 --at vdd=1.35`` on the design of commit
022216c, 2026-12-21). Rn, Rp, RRA and RRB are
still xhigh_po; a two-leg case of Rn reaches the same kind of state in the
model when started near 232 V without noopiter (V2), and no run of the whole
cell has shown it.

7.2 The loop-broken sweep
-------------------------

benches/servo_sweep.sp forces sv from 0 to vdd in 11 points, with coa as a
follower, and takes the integrator's output current at each: where it
changes sign the servo is at rest. tools/servo_sweep.py prints the number of
sign changes (crossings), the largest forward bias of either well
(fb_max_v), the clamp that the pair's two tails set through Rn and Rp, and
the largest supply current. On ideal cells in tests/cases it reads one and
two crossings, 0.3 V and 34 uA, the hand values. Each point starts from gmin
stepping, because plain Newton from the previous point fails on this cell,
so the sweep follows no branch and would not show a second state of the
stage at one drive.

The sweep's figures after extraction follow, from ``signoff run
signoff/coa.toml`` on the design of commit 9f90e2f (2026-12-21, eight cores
shared with other work); the CI run of commit ebedb5a gave the same figures,
and those of settle_us below. servo_one_state and servo_clamp and their hot
and ss rows hold them, all met. The supply current at full drive shows what the
stage would draw if the servo ever drove that far; with one crossing it
cannot rest there.

.. list-table::
   :header-rows: 1

   * - Point
     - Crossings
     - Largest forward bias (V)
     - Largest supply current (uA)
   * - tt
     - 1
     - 0.268
     - 155.8
   * - ss_cold
     - 1
     - 0.276
     - 93.3
   * - ss_hot
     - 1
     - 0.280
     - 137.4
   * - ff_cold
     - 1
     - 0.250
     - 174.7
   * - ff_hot
     - 1
     - 0.250
     - 229.8
   * - sf_cold
     - 1
     - 0.269
     - 87.5
   * - fs_cold
     - 1
     - 0.250
     - 124.7
   * - fs, 1.35 V, 85 C
     - 1
     - 0.263
     - 235.6
   * - sf, 1.35 V, 85 C
     - 1
     - 0.280
     - 174.5
   * - ss, 1.35 V, 0 C
     - 1
     - 0.286
     - 132.9

7.3 Settling
------------

At power-up sv started from ground, while the driver's pair turns on only
some 0.2 V below vr, so the integrator slewed for 40 to 70 us at 50 nA on
5 pF before the wells moved (startup waveforms of the schematic of commit
3e44c59 at tt, ss_cold and ff_hot, ngspice by ``tools/simulate.py``). The capacitor is now split, four fingers to vss
(MCS) and two of a pfet to vdd (MCU), so the supply ramp lifts sv to about a
third of vdd, just under the pair's range, and MO5 carries 75 nA. The
startup bench now prints settle_us, the last time that either well bias of
either copy leaves 2 mV, or the offset 0.5 mV, of its value at 150 us; on
the cell of known settling in tests/cases it reads 135 us, the hand value.
The project row startup_settle holds it to 100 us. The bench ends at 170 us
in place of 320 us, with its windows at 120 to 150 us and 155 to 170 us.

settle_us after extraction, from the same sign-off run, and the time of
each startup run in it (eight cores shared with other work) follow. On two
cores, in the CI run of commit ebedb5a (section 8), a startup run took 112 to
134 s, against 288 s a corner with the 320 us bench in the CI run of commit
0882c62.

.. list-table::
   :header-rows: 1

   * - Corner
     - settle_us (us)
     - Run time (s)
   * - tt
     - 68.3
     - 142
   * - ss_cold
     - 84.4
     - 138
   * - ss_hot
     - 83.0
     - 142
   * - ff_cold
     - 58.0
     - 143
   * - ff_hot
     - 71.6
     - 142
   * - sf_cold
     - 71.6
     - 134
   * - fs_cold
     - 70.3
     - 161

In the same run ripple_mv, settled_offset_mv and well_drift_mv stay far
inside their limits of 5, 5 and 2 mV with the shorter bench: at most
0.0011 mV, 0.91 mV and 0.11 mV. pattern_rin and pattern_offset hold at 283
to 511 ohm and -0.91 to +0.90 mV.

On the schematic the second reviewer ran settle_us at ten points, before
(commit 3e44c59) and after: 84 to 145 us before and 55.7 to 89.6 us after,
the longest at fs, 1.35 V, 85 C. There the wells need only some 25 mV and
the driver's mirrors run on tens of nA; over mismatch samples 1 to 3 it
takes 93 to 107 us (the startup bench by ``tools/simulate.py`` on the
schematic of commit 9f90e2f), a listed miss
(``test_envelope_servo_settles_at_hot_fs``, first review R1).

7.4 What stays open
-------------------

The set point was not resized for four sigma of rin_max and of the least
real part of Zin (T2): rin_max_mc_corners stays unmet, and the new project
row zin_passive_mc_corners, which runs the least real part over the same
samples, fails at fs_cold. A first look on the schematic (the zin bench by
``tools/simulate.py``, seeds 1 to 8 at sf_cold, ss_cold and fs_cold, the
design of commit acd93fa against a scratch copy with the nfet mirrors M12 to
M14 at L = 0.5 um, sized again; 2026-12-21) puts the largest rin_max at 1059
against 1151 ohm at sf_cold and 988 against 1074 ohm at ss_cold, but leaves
the least real part at fs_cold at -108 against -107 ohm (sample 2; samples
1, 2 and 4 of 8 are negative in both). So the
nfet mirrors' pole buys some 8% of rin_max, and the negative real part at
fs_cold comes from elsewhere; fs_cold is also the corner of the highest
return-node impedance at 1 MHz (vr_rout_1meg), which raises the loop gain
there (finding F1), but that was not tested. The M10 fault is a sweep now;
"Current-mode amplifier coa, sized", section 5, gives it and its three
attempts.

8. CI time
==========

.ci/run on a clean clone of commit ebedb5a, the design of section 7 with the
20 samples at the review's point, with an empty HOME and under ``taskset -c
0,1`` on 2026-12-21, ended green (exit 0) with SIGNOFF OPEN on pending rows
only in 3172 s: install 3 s, tables 223 s, build 54 s, sizing check 7 s,
matching 4 s, unit tests 143 s (423 passed, 2 listed misses), sign-off
2578 s, of which the specification took 2200 s and the faults 377 s, and the
prediction check 160 s. The 60 minute limit leaves about 7 minutes. Nothing
else ran on the machine during it. The runs of the specification took these
run-seconds (from each run folder's file times): zin 1724 in 177 runs,
startup 854 in 7 (112 to 134 s a corner, against 288 s a corner with the
320 us bench in the CI run of commit 0882c62), pattern 804, servo_sweep 315
in 10 (20 to 42 s), loop 229, op 229 in 27, ai 82 and cmrr 6.

The CI run of commit acd93fa, the same design with two samples at the
review's point, took 3018 s the same way (tables 154 s, unit tests 117 s,
sign-off 2522 s, prediction 172 s); during its first twenty minutes 54 short
schematic runs of a study, the layout picture and the duplicate scan used
other cores for some three minutes in all. The sign-off run of the design of
commit 9f90e2f on eight cores, whose figures section 7 gives, matches the CI
run of commit ebedb5a in all 970 values that they share.

The CI run of commit 0882c62, with the layout of the layout issue and the
320 us startup bench, took 4152 s on the same two cores with other work on
the machine; the CI run of commit 16780c1, with the hand-sized servo, 2540 s
(install 3 s, build 8 s, unit tests 236 s and sign-off 2293 s). The first
cut took 575 s in all.
