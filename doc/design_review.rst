.. ============================================================================
.. design_review.rst   Findings of the plan reviews and where each stands
.. ============================================================================

=============
Design review
=============

The plan of the amplifier ("Recamp architecture") was reviewed before design
work, with findings F1 to F13 ("Design review of the architecture"). Two
changes of the first cut were each put to a fresh reviewer who had only the
requirements, the plan and the changed schematic: the reference and buffer
change of section 3, which was designed and simulated before its review ran,
and the follower that replaced the first buffer, section 4. The later changes
to the follower, made in answer to the second of these reviews, were not put
to a reviewer. The loop-gain servo was reviewed twice: its plan before design
(section 5) and its schematic before layout (section 6). Section 7 gives the
state of the findings S1 to S5 of the servo's own plan review ("Design review
of the architecture", review of the loop-gain servo). This document records
every finding, what was done about it, and the test or run that now covers
it. The sized design (doc/coa_sizing.rst) changed the reference and the
return-node buffer's pair to close the offset budget; that change was not put
to a reviewer. The sized amplifier was reviewed afterwards ("Design review of
the architecture", review of the sized amplifier, findings T1 to T5); section 8
gives where T2 and T4 stand, and sections 9 and 10 the two reviews of the
servo change that answers T4. A finding whose part is not built yet names the later work and
stays open; its open item stands in signoff/pending.

Figures marked "extracted" come from ``signoff run signoff/coa.toml`` at
commit a83ff87 on 2026-12-20 unless another commit is named, on the netlists
extracted from the layout of the servoed amplifier; the servo report (doc/coa_servo.rst, section 4) lists them
all. Sections 3 and 4 keep the figures of the first cut as their reviews found
them, from the sign-off run of commit 07da0d0. Figures marked "schematic" come
from ``tools/simulate.py`` runs of the benches on the schematic of the named
commit.

1. Findings of the first review
===============================

The first review worked concrete cases through the plan and reported findings
F1 to F13. The table below gives, for each, the failing case in short, its
severity, the fix taken and the check that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 24 14 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - F1
     - vref inside the positive loop: a 1 kohm source resistance made rin
       -711 ohm at tt.
     - rin_positive_mc, rin_max
     - Each amplifier drives vr from its own buffer (a flipped voltage
       follower with a level servo, section 3); vref carries no signal
       current.
     - ``test_return_node_driven_by_buffer``; op prints vr_rout_dc_ohm,
       vr_rout_1meg_ohm and vr_rout_10meg_ohm, held by the project rows
       vr_rout_dc, vr_rout_1meg and vr_rout_10meg. Met at DC (1.4 to 7.1 ohm,
       extracted); out of reach at 1 MHz (165 to 462 ohm) and 10 MHz (567 ohm
       to 1.01 kohm), recorded in doc/attempts and open in signoff/pending.
       The layout puts the buffer's output devices MV10 and MV6 between the
       two input groups; with wire resistance extracted (``make
       rc-study`` at commit 9be0a74) vr has 36.6 and 39.3 ohm of wiring
       from MV10 to the sources of M6 and M8 (doc/coa_layout.rst, section 5).
   * - F2
     - The M10 to M9 ratio follows VSD: 0.68 to 1.44 over the corners at
       L = 0.5 um.
     - rin_max, rin_positive_mc
     - M9 to M14 at L = 1 um, M10 and M13 at 0.85 of M9 and M12 (17 of 20
       fingers). The ratio still spreads with the stack error E (section 3):
       0.77 at ss_cold to 0.94 at ff_hot (change review).
     - zin at seven corners in signoff. The first cut met rin_max only at
       ff_hot. The loop-gain servo (doc/coa_servo.rst) holds G at 0.86 to
       0.92, and rin_max is met at every corner, 337 to 815 ohm (extracted).
       Closed.
   * - F3
     - A negative input resistance passed the lone maximum of rin_max.
     - lets a latching amplifier pass
     - zin signs rin_max_ohm with the real part at 1 Hz; the locked rows
       include rin_positive.
     - ``test_trial_stage_negative_at_ff_hot`` (the review's trial stage in
       tests/cases gives -693 ohm at ff_hot),
       ``test_zin_negative_resistance_keeps_sign``. Closed.
   * - F4
     - Body effect cost 0.22 V of headroom at ss_cold.
     - rin_max at ss_cold and sf_cold
     - M2, M5, M6 sit in one deep-n-well p-well and M3, M7, M8 in one n-well,
       both tied to vr, in the schematic and the layout.
     - ``test_headroom_devices_saturated`` at ss_cold and sf_cold. Closed; the
       smallest margin is M4 at sf_cold, 38 mV (schematic).
   * - F5
     - Quiescent current ran away at ff_hot (101 uA).
     - iq
     - Long mirrors with a ratio below 1.
     - signoff row iq. Closed: 56 to 75 uA with the servo (extracted).
   * - F6
     - Systematic offset from unequal VDS of M5 and M6: 11.3 mV at ff_hot.
     - offset_systematic, offset_3sigma
     - The reference is made of finger replicas of M9, M5, M7 and M12, and
       the return-node buffer's pair is cascoded, so the stage's and the
       buffer's offsets are each near zero (doc/coa_sizing.rst, section 3).
     - signoff rows offset_systematic, offset_3sigma and
       offset_3sigma_corners, all met: -0.83 to +0.81 mV, -2.87 to +3.07 mV
       over 50 samples at tt, and -3.10 to +4.06 mV at the six extreme
       corners (extracted, commit 7a15136).
   * - F7
     - The gm/ID grid stopped short of the operating points.
     - the sizing
     - Grid to VSB 1.35 V and VDS 0.01 V.
     - The tables reach VSB 1.35 V, a forward bias of 0.3 V and VDS 10 mV,
       with tables of their own width for the narrow mirror fingers
       (doc/gmid_tables.rst). ``tests/test_gmid.py`` checks lookups just past
       each edge of each axis, and missing and garbled tables, which all fail
       with named errors. The sizer (``recamp.design``) looks every device of
       the input stage up at its own VDS and VSB (doc/coa_sizing.rst).
   * - F8
     - The rin prediction is ill-conditioned near G = 0.9.
     - CI
     - Compare r, gm5/gm6 and G, and the two-node model.
     - The two-node model is built (``recamp.equations``) and agrees with an
       ngspice run of the same network with unequal halves (0.93 and 0.70)
       within 0.01% (``test_two_node_model_matches_ngspice_with_unequal_halves``).
       ``python -m recamp predict`` runs after sign-off in CI, compares G,
       r, gm5/gm6 within 2%, the sign of 1 - G and every other figure with
       the bound written in ``recamp.predict``, lists its misses in
       design/coa/prediction.md and never stops the build
       (doc/coa_sizing.rst, section 4). ``tests/test_predict.py`` holds the
       bounds both ways and the 3% and 2x table errors.
   * - F9
     - The M10 fault as planned could not fail its row.
     - a required fault
     - Patch to the sizer with build = "make size netlist layout".
     - Both entries are planted (tests/faults/m10_oversized.patch). The
       sizer's check of G at zero bias fails on the patch
       (m10_oversized_sizer). rin stays positive under the patch at every
       corner, so the spec:rin_positive entry is not caught and stands in
       signoff/pending (doc/coa_sizing.rst, section 5).
   * - F10
     - The CI time budget did not close on two cores.
     - CI
     - Per-step caps; .ci/run prints the time of each step.
     - ``test_ci_step_prints_time``. .ci/run on a clean clone of commit
       16780c1 with an empty HOME under ``taskset -c 0,1`` (2026-12-20):
       build 8 s, unit tests 236 s, sign-off 2293 s, 2540 s in all, against
       575 s for the first cut at commit 81b5595. The servo's extra mismatch
       corners, start-up and pattern transients take most of it. With the
       table step, .ci/run on a clean clone of commit 9324be2 under
       ``taskset -c 0,1`` (2026-12-20) took 2844 s: tables 192 s, build 9 s,
       unit tests 279 s, sign-off 2361 s. The unit tests run over the plan's
       cap of 3 minutes for their step. Open again with the layout: .ci/run
       on a clean clone of commit 0882c62 under ``taskset -c 0,1``
       (2026-12-21) took 4152 s, over the hour: tables 251 s, build 62 s,
       unit tests 263 s, sign-off 3312 s, prediction 248 s; the startup
       bench alone took 2,017 run-seconds (doc/coa_layout.rst, section 9).
   * - F11
     - Retention falls short at ff and 85 C.
     - retention (stretch)
     - At least 2.8 fF of storage capacitance.
     - Open: the gain cell is not built yet (``array:*``).
   * - F12
     - Read currents exceed the output range.
     - pattern_errors
     - Read level and MR size within 12 uA per output.
     - Open: the array is not built yet (``array:*``).
   * - F13
     - A fixed level shift of the mirror diodes changes sign over corners.
     - rin_positive, iq
     - Plain diodes with long mirrors.
     - ``test_headroom_devices_saturated`` for M9, M11, M12 and M14 at tt,
       fs_cold and ff_hot. Closed.

2. Cases of the second review
=============================

A second reading of the plan gave three cases, none simulated by their author.
Each was run here at the shortest bench that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - Case
     - Claim
     - Run and result
     - Status
   * - 1
     - The replica of the input stage that made vref has no defined voltage,
       so a 5% current mismatch moves vref by about 0.1 V.
     - The replica was not built. The reference is a window midpoint made of
       low-impedance replicas of the stack edges (section 3). Over 15 seeds at
       ss_cold and at sf_cold its sigma was 5.5 mV (change review, section 3).
     - Fixed.
   * - 2
     - The joined, high-impedance vref pins cannot hold the idle read word
       lines, and the read level has no driver.
     - With eight joined pins and the worst idle-cell load, vref moved by
       -94 mV at ff_hot and +38 mV at sf_cold (change review, fault 6).
     - Not built yet. The array must drive idle and read word-line levels from
       low-impedance buffers fed from vdd, sensing vref without loading it,
       and the rw bench may drive only logic inputs; kept in the array's open
       item.
   * - 3
     - G has no mismatch margin at the corner of highest G, and mismatch runs
       only at tt.
     - 24 seeds at ff_hot on the schematic of commit 178096c: rin_dc_ohm mean
       525 ohm, sigma 112 ohm, so the mean less four sigma stays positive. The
       locked row rin_positive_mc_corners now runs 20 samples at each of the
       six extreme corners, and the project row rin_positive_mc_ff_hot was
       removed. Least sample with the servo: 309 ohm at ff_hot and 195 ohm at
       ff_cold (extracted).
     - Fixed; a locked row.

3. Review of the reference and buffer change
============================================

The plan's replica reference and the vr buffer were changed before layout, and
the change was put to a reviewer given the requirements, the plan and the
changed schematic. The reviewer simulated the seven corners, mismatch at tt,
ss_cold and sf_cold, supply ramps and joined references. Its faults and their
disposition follow.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Fault
     - Failing case
     - Severity
     - Disposition
   * - 1
     - The two-stage Miller buffer oscillated with the input stage at 4 to
       7 MHz after power-up, 234 to 401 mV peak to peak at six corners, while
       loop.sp still reported 86 deg.
     - every row
     - Buffer replaced by a flipped voltage follower with a slow level servo.
       The bench startup.sp and the project row startup_ripple (at most 5 mV
       peak to peak) now fail an oscillating amplifier. Schematic: no residual
       swing at any corner.
   * - 2
     - The buffer missed 50 ohm at every frequency, which alone failed rin_max
       at ff_hot.
     - rin_max, F1
     - The follower reaches 1.4 to 7.1 ohm at DC and 200 to 551 ohm at 1 MHz;
       rin_max at ff_hot is now 946 ohm (extracted). The 50 ohm goal stays and
       is out of reach above DC.
   * - 3
     - M4 sat 14 mV above its saturation edge at sf_cold.
     - F4
     - With the divider at equal halves the margin is 38 mV (schematic).
       Still tight; the margin over mismatch was not run again.
   * - 4
     - The stack error E is -0.68 V at ss_cold and sf_cold, twice the value
       assumed, and lowers the mirror ratio to 0.77.
     - rin_max
     - Accepted as measured. The loop-gain servo now holds G, and rin_max is
       met at every corner (section 5 onwards).
   * - 5
     - The old replica's offset fix was dropped; vos was -5.45 mV at ff_hot.
     - offset_systematic
     - Offset held by the divider weighting: -4.0 to +1.0 mV at seven
       corners, and -4.43 to 3.97 mV at mean and three sigma over 50 samples
       at tt (extracted).
   * - 6
     - Eight joined vref pins present 62.5 kohm and move under idle-cell load.
     - pattern_errors
     - Array rule, second review case 2.
   * - 7
     - The divider takes 0.34 uA of the replicas' 1 uA at ss_cold.
     - minor
     - Noted; vref stays within 10 mV of the midpoint.

4. Review of the flipped-follower buffer
========================================

The two-stage buffer was replaced by a flipped voltage follower with a level
servo, and the replacement was put in turn to a reviewer given the
requirements, the plan, the first change review and the schematic of commit
178096c. Its faults and their disposition follow.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Fault
     - Failing case
     - Severity
     - Disposition
   * - 1
     - At ff_hot the amplifier oscillated with 0.3 pF or more at ``in``
       (96 mV peak to peak with 0.3 pF, 331 mV at 11.5 MHz with 1 pF); vr's
       impedance peaked at 28.9 kohm at 37.7 MHz and the real part of Zin was
       negative from 21 to 34 MHz. zin.sp stopped at 1 MHz and startup.sp
       used 200 fF.
     - startup_ripple, F1
     - A 1.8 kohm and 5 pF snubber on vr. After extraction the real part of
       Zin still fell to -1.6 kohm near 7 MHz at ff_hot, because the x net
       carried 120 fF of wiring; the 50 fF capacitor from x to vr was removed,
       the follower current doubled to 3 uA and x kept in one routing
       channel. startup.sp now runs a second copy with 2 pF at ``in``, and
       zin.sp prints rin_re_min_ohm, the least real part from 1 Hz to
       300 MHz, held by the project row zin_passive. Extracted: no residual
       swing at seven corners, least real part 335 ohm (ff_hot).
   * - 2
     - MV7 left saturation at fs_cold, because MV8's body effect lifted x;
       vr was 49 ohm at DC and 1.84 kohm at 1 MHz there.
     - F1, F4
     - MV8 and MV10 widened; MV7 keeps 34 mV at fs_cold (schematic) and vr is
       7.1 ohm at DC there (extracted). MV5 to MV10 are in the headroom
       test.
   * - 3
     - The buffer sourced about 5 uA, so 12 uA read edges cut MV10 off and
       moved vr by up to 261 mV; outn returned only 7.3 uA of a 12 uA input
       at ff_hot.
     - F1, F12, read_ns
     - MV11 raised to 6 uA and MV7 to 3 uA, 9 uA in all. Still short of a
       12 uA edge; open under vr_rout_1meg and in the array's item.
   * - 4
     - The offsets of the servo and the stage cancel only in part, with
       0.87 mV of margin at ff_hot and -6.78 mV at mean less three sigma over
       12 seeds at ff_hot.
     - offset_systematic
     - Servo mirror MV4 and MV5 enlarged to 4 x 10/8. Mismatch at ff_hot is
       now the locked row offset_3sigma_corners, +0.09 to +7.63 mV with the
       servo (extracted, commit a83ff87); with the sized design -2.61 to
       +2.69 mV at ff_hot (extracted, commit 7a15136), met.
   * - 5
     - Writing fingers with ``m`` left the kit's ``mult`` at 1, which divides
       the mismatch by the area of one finger: 25 seeds gave 1.03 +- 3.80 mV.
     - offset_3sigma
     - Every device now carries ``mult`` equal to ``m``; 32 seeds at tt gave
       0.47 +- 1.10 mV on the schematic of commit 13c6da2.

5. Review of the servo plan
===========================

The plan of the loop-gain servo (doc/servo_plan.rst, sections 1 to 3) was put
to a fresh reviewer who had the requirements, "Recamp architecture" and the
note, before the servo was designed. The reviewer ran the first-cut schematic
with the wells on ideal sources. Its findings and their disposition follow.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Finding
     - Failing case
     - Severity
     - Disposition
   * - R1
     - The split chain read the pfet half alone: the share of the chain
       current that M3A takes at g7 fell from 0.24 to 0.10 as M3A left
       saturation at the fast-pfet hot points, while M3B gained by DIBL, so
       the servo held the wrong point from fs at 50 C upwards and set the top
       of rin at ff_hot.
     - rin_max, rin_positive
     - Each sense drain is held at its diode's drain by a small OTA (MN1 to
       MN5 at sn, MP1 to MP5 with MSP at sp), so the split stays at one
       quarter in and out of saturation (servo plan, section 4).
   * - R2
     - The fixed ratio of the two well biases leaves the offset at the
       extreme corners to the divider weighting and the mirror sizes.
     - offset_3sigma, offset_3sigma_corners
     - Both met with the sized design, whose reference and buffer take out
       the systematic parts (doc/coa_sizing.rst, section 3).
   * - R3
     - The servo takes up an oversized M10: the fault of M10 at 2.5 times,
       as planned, no longer leaves rin negative.
     - the required M10 fault
     - Confirmed by the schematic review (Q2) and again on the sized design:
       rin stays 95 to 368 ohm under the fault. The sizer's check of G at
       zero bias catches it; the spec:rin_positive entry stays open
       (doc/coa_sizing.rst, section 5).
   * - R4
     - At ff_hot the set point needs only 0.02 V of forward bias, at the
       lower end of the servo's window.
     - servo_range
     - M10 and M13 at 14 of 20 fingers; the bias at ff_hot is 62 mV for wp
       and 66 mV for wn after extraction (servo_range).
   * - R5
     - Read pulses displace the servo, whose integrator sees the chain
       current of every read.
     - pattern_errors
     - The read-pattern bench and the project rows pattern_rin and
       pattern_offset; the integrator output is limited to the rails and the
       well driver to It times R.
   * - R6
     - The plan gave the servo no current figure at ff_hot.
     - iq
     - 1.33 uA at tt and 1.17 uA at ff_hot on the schematic of commit
       0f7e96f, held by ``test_servo_budget`` against 3 and 4 uA.

6. Review of the servo schematic
================================

The servo as designed was put to a second fresh reviewer, given the
requirements, the plan, the servo note and the schematic of commit 67f84ce.
The reviewer ran the locked corners, points of the envelope between them,
mismatch at the extreme corners and transients with read pulses. Its findings
and their disposition follow. Q3 and Q7 were fixed before layout; the others
stand as listed misses of the envelope or wait for the sizer.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Finding
     - Failing case
     - Severity
     - Disposition
   * - Q1
     - Mean and three sigma of the offset leave 5 mV at the six extreme
       corners, up to about 7.9 mV at ff_hot.
     - offset_3sigma_corners
     - Met with the sized design, -3.10 to +4.06 mV (extracted, commit
       7a15136). The offset at the corners came from the reference, which put
       in 60 mV low, and from the drain voltages of the buffer's pair
       (doc/coa_sizing.rst, section 3.1).
   * - Q2
     - M10 at 2.5 times is taken up by the servo: the faulted design fails
       offset_systematic at every corner and zin_passive at six, and never
       rin_positive.
     - the required M10 fault
     - Planted with the sizer: the sizer's check of G at zero bias catches
       it, and the spec:rin_positive entry stays open under
       coa:faults:m10_oversized (doc/coa_sizing.rst, section 5).
   * - Q3
     - The hold loop at sn had 27 to 39 deg of phase margin.
     - ringing of the servo
     - Miller capacitors of 12 x 12 um across MS1 and MSP: about 82 deg near
       200 kHz (schematic).
   * - Q4
     - With sv driven to its top, the amplifier oscillated with 2 pF at
       ``in``.
     - startup_ripple, pattern rows
     - Not reached at the locked corners, where sv settles inside its range
       (servo_drive). Listed miss.
   * - Q5
     - The least real part of Zin turned negative under mismatch at sf,
       1.35 V, 85 C.
     - zin_passive
     - Outside the locked corners. Listed miss.
   * - Q6
     - rin_max passed 1000 ohm in mismatch samples at fs, 1.25 V, 85 C, and
       the servo reached its clamp at ss with low resistors.
     - rin_max
     - Outside the locked corners. Listed miss; the clamp range is set by
       It times R, which follows the resistor corner.
   * - Q7
     - A servo held at either clamp was seen by no row.
     - every servoed row
     - Project row servo_drive: sv less vr within plus and minus 0.4 V.
   * - Q8
     - At fs, 1.35 V, 85 C the well bias fell to 6 mV in a mismatch sample.
     - servo_range
     - Outside the locked corners. Listed miss.
   * - Q9
     - ai_dc was 59.0 dB at sf, 1.35 V, 85 C.
     - ai_dc
     - Outside the locked corners. Listed miss.
   * - Q10
     - M4 and M13 kept 16 and 24 mV above their saturation edges at sf_cold.
     - F4
     - Held positive by ``test_headroom_devices_saturated``; the margin over
       mismatch was not run. Listed miss.
   * - Q11
     - Read pulses during the servo's settling moved the offset by 3.05 mV at
       sf_cold.
     - pattern_offset
     - The pattern bench starts from the operating point, where the servo
       has settled. Listed miss.

7. Findings S1 to S5 of the servo's plan review
===============================================

The plan review of the servo in "Design review of the architecture" gave five
faults, S1 to S5, before the servo note above was written. Their state after
the sign-off run of commit a83ff87 follows.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Finding
     - Fix of the review
     - As built
     - Covered by, status
   * - S1
     - Drive the two wells separately; a second slow loop nulls the DC output
       current of the return-node buffer.
     - Two wells driven through Rn and Rp from one servo current, with a fixed
       ratio. The second loop was not built, because that current is the
       signal: an ideal loop on it raised rin at 1 Hz from 539 to 4079 ohm at
       ff_hot (doc/coa_servo.rst, section 1.4).
     - ``test_return_current_loop_cancels_feedback``; op prints both well
       biases (servo_range). offset_3sigma_corners met with the sized
       design, -3.10 to +4.06 mV (extracted, commit 7a15136).
   * - S2
     - Define G by the loop break at g5 and g7, and map the sensed quantity
       to it within 2% in the sizer.
     - benches/gloop.sp and ``make gloop`` give the half and stage loop
       gains, schematic or extracted, with Blackman's rin against the intact
       rin. G is 0.86 to 0.92 after extraction.
     - ``tests/test_loopgain.py`` on ideal coupled halves. The sizer's G
       from the sensed chain current lies within 1% of the loop-break G of
       the schematic at every corner (doc/coa_sizing.rst, section 2).
   * - S3
     - Sense in the stage, preferably the chain current against I1.
     - The chain is split, and its sensed part is held at the diode's drain
       on both sides (section 5, R1).
     - zin at seven corners and rin_positive_mc_corners, met: least sample
       195 ohm (extracted).
   * - S4
     - The M10 fault at 2.5 times, judged on the faulted G.
     - Planted as two [[fault]] entries. The coupled G at zero bias with M10
       at 2.5 times reaches 0.69 to 0.94, not 1.05: M10 runs out of VSD as
       its current grows (doc/coa_sizing.rst, section 5).
     - m10_oversized_sizer is caught; m10_oversized (spec:rin_positive) is
       not and stands in signoff/pending.
   * - S5
     - 3 uA at tt and 4 uA at ff_hot for the servo.
     - 1.33 uA at tt and 1.17 uA at ff_hot (schematic of commit 0f7e96f).
     - ``test_servo_budget``; iq met at 56 to 75 uA (extracted).

8. Findings T1 to T5 of the review of the sized amplifier
=========================================================

The review of the sized amplifier ("Design review of the architecture",
review of the sized amplifier) gave five faults. T1, T3 and T5 belong to the
output-stage work and are open. T2 and T4 belong to the servo work; where they
stand after the servo change of section 9 follows.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Finding
     - Failing case
     - As built
     - Covered by, status
   * - T1
     - outp carries -2.6 to +3.9 uA at zero input; outn returns at most 5.7
       to 6.7 uA.
     - Unchanged.
     - Open: output-stage work.
   * - T2
     - rin_max over 1 kohm in 6 of 60 samples at sf_cold; the least real part
       of Zin negative in 10 of 40 at fs_cold.
     - Unchanged: the d5 and d7 pole and the set point were not resized.
     - Open. rin_max_mc_corners stands in signoff/pending; the project row
       zin_passive_mc_corners now runs the least real part over the same
       samples.
   * - T3
     - Iq up to 81.9 uA over mismatch at fs, 1.35 V, 85 C.
     - Unchanged.
     - Open: output-stage work; iq_mc and iq_mc_corners locked.
   * - T4
     - The extracted cell at ss, 1.35 V, 0 C, sample 1, landed on 679 uA
       with the wells forward-biased by 0.93 and 0.76 V.
     - The state was reproduced on the extracted cell of commit 0a0e9c5: wb
       at 96.78 V, wa at -0.98 V, a node inside RW at 492 V and wd at
       -0.24 V, held for 100 us by a transient (ngspice by hand on that
       commit's extracted netlist, 2026-12-21). The kit's xhigh_po model
       turns negative above about 230 V across a 20 um leg. Two junction
       clamps on wa and wb removed that case (61.5 uA, by hand on the same
       netlist) but not the cause: a sign-off run of the clamped design
       (uncommitted working tree, 2026-12-21)
       found zin at sf_cold, sample 8, with RW's legs at up to -1614 V and
       -2065 uA. RW is now a high_po resistor of the same value, whose model
       is linear, and the clamps are gone.
     - Project rows servo_state_case and node_range_case (the case's point
       on the extracted cell with the sign-off's start-up, 20 samples from
       sample 1), node_range, node_range_mc and
       node_range_mc_corners (no node of any op or zin operating point more
       than 0.1 V outside the rails, which caught sample 8), servo_one_state
       and servo_clamp with their hot and ss points (loop-broken sweep, one
       crossing, forward bias at most 0.3 V); ``tests/test_servo_state.py``
       on the schematic.
   * - T5
     - ai_dc 58.97 dB at sf, 1.35 V, 85 C after extraction.
     - Unchanged.
     - Open: output-stage work.

9. Review of the servo change
=============================

The change to the servo (two clamp pfets on the well driver's pair, the
integrating capacitor split between vss and vdd, and 75 nA in the
integrator's tail) was put to one fresh reviewer before layout, given the
requirements of the servo issue, the plan and the schematic before and after.
Its findings R1 to R3 led to the design as built, RW in high_po and no
clamps, which a second fresh reviewer then ran (section 10).
The reviewer ran the schematic at the seven locked corners and at envelope
points (fs and ss at 1.35 V and 85 C or 0 C, ff at 1.35 V and 0 C, sf_cold,
fs_cold), with mismatch seeds 1 to 3 at some of them, with the sign-off's
simulator start-up. It did not run the extracted cell, the zin, ai, loop and
cmrr benches, or the mismatch rows. Its three faults and their disposition
follow.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Finding
     - Failing case
     - Severity
     - Disposition
   * - R1
     - At fs, 1.35 V, 85 C the servo settles in 111 us without mismatch and
       in 95 to 113 us over seeds 1 to 3 (wells within 3 mV, in within 2 mV
       of their values at 250 us), against 206 us and 108 to 197 us before.
       The wells need only about 25 mV there and the driver's mirrors run on
       tens of nA; wp lags wn by about 20 us. The locked corners settle in
       54 to 79 us.
     - servo settling in the envelope
     - As built, the startup bench's settle_us at that point is 90 us
       without mismatch and 93 to 107 us in samples 1 to 3 (startup bench
       by tools/simulate.py on the schematic of commit 9f90e2f). The
       project row startup_settle holds the seven locked corners to 100 us;
       the hot fs point stays a listed miss,
       ``test_envelope_servo_settles_at_hot_fs`` (sample 2, expected to
       fail).
   * - R2
     - Two 20 um xhigh_po legs in series with both ends held at 0.3 and
       0.2 V reach a DC solution with their middle node at 8.3e8 V and
       1.28 mA through them when the start is set near 232 V and noopiter
       is off. In the whole cell with RW, Rn and Rp written as legs every
       start met the normal point.
     - the argument of the T4 fix
     - Confirmed by a sign-off run of the clamped design (uncommitted
       working tree, 2026-12-21): zin at sf_cold,
       sample 8, met a state with RW's legs at up to -1614 V, wa at 4.3 V
       and -2065 uA. RW is now high_po, whose model is linear, and every
       operating point of the op and zin benches writes all its nodes:
       tools/node_range.py prints how far the farthest lies outside the
       rails, rows node_range, node_range_mc and node_range_mc_corners, at
       most 0.1 V. Rn, Rp, RRA and RRB stay xhigh_po and are held by those
       rows only.
   * - R3
     - The clamp pfets as reviewed (lvt, 0.42/0.5) leaked 47.5 nA at fs,
       1.35 V, 85 C, a third of a tail, which cut the largest forward bias
       there from 0.266 to 0.179 V.
     - low
     - The clamps were redrawn as standard-threshold pfets of 0.42/4 um
       (0.46 pA at that point, ngspice by hand), then removed with the
       change of RW.

Checked by the reviewer with no fault shown: one crossing of the loop-broken
sweep at every point it ran, up and back, with no hysteresis; the largest
forward bias with the loop broken 0.179 to 0.291 V, under 0.3 V everywhere;
wa and wb within 0.02 to 0.82 V over that sweep; every .nodeset and .ic
start toward the second state (wb at 97 or 2300 V, wells at 0.9 V, sv at
either rail) converging to or relaxing toward the normal point on the
schematic, before and after; the pattern bench at eight points before and
after, rin_after 282 to 747 ohm and offset_after -1.34 to +0.75 mV; the
integrator capacitance at the operating sv, 3.3 to 4.2 pF against 3.9 to
4.5 pF before; the overshoot of the wells during start-up, +15 to +39 mV,
with rin still positive with the servo frozen at the peak (89.6 ohm at ff,
1.35 V, 0 C, the least). Supply steps of 50 mV now move sv by 0.21 to
0.26 V/V through the capacitor on vdd, and the wells and the offset by as
much as before.

10. Review of the design as built
=================================

The design as built, RW in high_po and no clamps, with the integrator of
section 9, was put to a second fresh reviewer before layout, given the same
requirements, the plan and the schematic before and after. It ran the
schematic at the seven locked corners and at fs and sf, 1.35 V, 85 C and ss,
1.35 V, 0 C, over some mismatch seeds, with the sign-off's simulator
start-up, against the schematic of commit 3e44c59 and against the design
with RW put back in xhigh_po. It did not run the extracted cell, the loop,
ai, cmrr and pattern benches, or mismatch on the startup bench.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Finding
     - Failing case
     - Severity
     - Disposition
   * - V1
     - Changing RW's model changes the mismatch drawn for every later
       device: at ss, 1.35 V, 0 C, seed 1, a later xhigh_po resistor reads
       1.1603 or 1.1835 Mohm and an nfet 2431.8 or 2468.7 nA. Sample 1 of
       the review's case is another part after the change, and comparisons
       by seed are not paired.
     - the evidence of the T4 fix
     - servo_state_case keeps the review's point, now over 20 samples from
       sample 1, and node_range_case holds every node of those operating
       points within the rails: 52.6 to 61.6 uA, every node within the rails
       (signoff sim on the design of commit 022216c). The node rows over the
       op runs at the seven corners and the 170 zin samples were all within
       the rails in the sign-off run of the design of commit 9f90e2f. The
       review's failing part itself cannot be drawn again.
   * - V2
     - Two 19.75 um legs of Rn with 0.8 V against vss reach 1.47 mA with the
       middle node at 9.6e8 V when started near 232 to 300 V without
       noopiter. The legs of Rn, Rp, RRA and RRB turn negative at 225 to
       228 V; a state of Rn or Rp would close through the well junction of
       M13 or M10. Not reproduced in the cell.
     - same class as T4
     - Open. Rn, Rp, RRA and RRB stay xhigh_po, held only by the node rows;
       as high_po they would need some 1,200 to 1,400 um each.
   * - V3
     - ngspice leaves out the xhigh_po body's tc1 (-2.47e-3 /K in the kit),
       most likely because the resistance is an expression of the voltage:
       xhigh_po L = 280 um reads 2.06504, 2.06504 and 2.06502 Mohm at 0, 27
       and 85 C, where high_po moves by +4.7% over 0 to 85 C.
     - the simulated temperature behaviour of Rn, Rp and the reference
       (about 21% over 0 to 85 C by the kit's tc1)
     - Open, from before the change. The ceiling of the well bias (the
       tails times Rn or Rp) and the reference run flat with temperature in
       simulation.

Checked by the reviewer with no fault shown: one crossing of the loop-broken
sweep at all ten points and fb_max_v 0.250 to 0.284 V, within 0.3 mV of the
xhigh_po version; settle_us 55.7 to 89.6 us at the ten points, against 84 to
145 us at commit 3e44c59 and within 1.9 us of the xhigh_po version; settled
well biases within 0.1 mV and offsets within 0.01 mV of that version; RW in
high_po 2.066 Mohm at 27 C against 2.065 Mohm, 1.760 and 2.351 Mohm at the
low and high resistor corners, and a mismatch sigma of 0.077% against
0.57%; 72 fF from RW to the substrate, a pole near 2 MHz; the op at ss,
1.35 V, 0 C and at ss_cold over seeds 1 to 15 with Rn, Rp, RRA and RRB
written as legs, 60 runs, all normal. The kit comments out its own voltage
coefficient of high_po as to be verified, so the model's linearity is the
model's and not shown in silicon.
