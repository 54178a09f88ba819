.. ============================================================================
.. design_review.rst   Findings of the plan reviews and where each stands
.. ============================================================================

=============
Design review
=============

The plan of the amplifier ("Recamp architecture") was reviewed before design
work, with findings F1 to F13 ("Design review of the architecture"). Two
changes made here were each put to a fresh reviewer who had only the
requirements, the plan and the changed schematic: the reference and buffer
change of section 3, which was designed and simulated before its review ran,
and the follower that replaced the first buffer, section 4. The later changes
to the follower, made in answer to the second of these reviews, were not put
to a reviewer. This document records every finding, what was done about it,
and the test or run that now covers it. A finding whose part is not built yet
names the later work and stays open; its open item stands in signoff/pending.

Figures marked "extracted" come from ``signoff run signoff/coa.toml`` at
commit 07da0d0 on 2026-12-20, on the netlists extracted from the layout; the
first-cut report, section 4, lists them all. Figures marked "schematic" come
from ``tools/simulate.py`` runs of the benches on the schematic of the same
commit unless another commit is named.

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
       extracted); out of reach at 1 MHz (200 to 551 ohm) and 10 MHz (1.26 to
       2.34 kohm), recorded in doc/attempts and open in signoff/pending.
   * - F2
     - The M10 to M9 ratio follows VSD: 0.68 to 1.44 over the corners at
       L = 0.5 um.
     - rin_max, rin_positive_mc
     - M9 to M14 at L = 1 um, M10 and M13 at 0.85 of M9 and M12 (17 of 20
       fingers). The ratio still spreads with the stack error E (section 3):
       0.77 at ss_cold to 0.94 at ff_hot (change review).
     - zin at seven corners in signoff. Open: rin_max is met only at ff_hot
       (946 ohm) and is 2.1 to 5.3 kohm elsewhere (extracted); the G servo of
       the plan is the next step.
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
     - ``test_op_quiescent_current``; signoff row iq. Closed: 49 to 66 uA
       (extracted).
   * - F6
     - Systematic offset from unequal VDS of M5 and M6: 11.3 mV at ff_hot.
     - offset_systematic, offset_3sigma
     - The replica reference of the plan was replaced (section 2, case 1).
       The offset is held by the weighting of the reference divider, which
       lets the stage offset and the servo offset cancel in part.
     - ``test_systematic_offset_within_5_mv`` at seven corners. Closed at
       -4.0 to +1.0 mV; offset_3sigma -4.43 to 3.97 mV over 50 samples
       (extracted).
   * - F7
     - The gm/ID grid stopped short of the operating points.
     - the sizing
     - Grid to VSB 1.35 V and VDS 0.01 V.
     - Open: the sizer is not built yet (recamp:sizer).
   * - F8
     - The rin prediction is ill-conditioned near G = 0.9.
     - CI
     - Compare r, gm5/gm6 and G, and the two-node model.
     - Open: the sizer is not built yet (recamp:sizer).
   * - F9
     - The M10 fault as planned could not fail its row.
     - a required fault
     - Patch to the sizer with build = "make size netlist layout".
     - Open: the fault waits for the sizer (recamp:fault:m10_oversized).
   * - F10
     - The CI time budget did not close on two cores.
     - CI
     - Per-step caps; .ci/run prints the time of each step.
     - ``test_ci_step_prints_time``. .ci/run on a clean clone of commit
       81b5595 under ``taskset -c 0,1`` (2026-12-20): build 6 s, unit tests
       128 s, sign-off 437 s, 575 s in all. The table step is not built
       yet.
   * - F11
     - Retention falls short at ff and 85 C.
     - retention (stretch)
     - At least 2.8 fF of storage capacitance.
     - Open: the gain cell is not built yet (array:*).
   * - F12
     - Read currents exceed the output range.
     - pattern_errors
     - Read level and MR size within 12 uA per output.
     - Open: the array is not built yet (array:*).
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
       case is kept as the project row rin_positive_mc_ff_hot (20 samples at
       ff_hot, mean less three sigma above 1 ohm), met at 316 ohm
       (extracted).
     - Fixed; kept as a row.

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
     - Accepted as measured. rin_max stays open at the cold corners until the
       G servo of the plan is built.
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
     - Servo mirror MV4 and MV5 enlarged to 4 x 10/8. The locked offset rows
       run mismatch at tt only; ff_hot is -4.0 mV without mismatch
       (extracted). Not designed out; left to the sizer.
   * - 5
     - Writing fingers with ``m`` left the kit's ``mult`` at 1, which divides
       the mismatch by the area of one finger: 25 seeds gave 1.03 +- 3.80 mV.
     - offset_3sigma
     - Every device now carries ``mult`` equal to ``m``; 32 seeds at tt gave
       0.47 +- 1.10 mV on the schematic of commit 13c6da2.
