.. ============================================================================
.. coa_first_cut.rst   First cut of the amplifier with hand sizes
.. ============================================================================

=====================================
Current-mode amplifier coa, first cut
=====================================

The first cut of ``coa`` is the reconstructed current-mode op amp of the plan,
sized with hand sizes from short ngspice operating-point and AC runs at the
seven locked corners, drawn in Magic and signed off after extraction. After
extraction it meets the quiescent-current, input-resistance sign, gain,
phase-margin and offset rows at every corner and over mismatch, and meets the
1 kohm input-impedance row only at ff_hot. The gm/ID sizer of later work
replaces these sizes.

1. Design
=========

The input stage is the class AB chain of the plan (M1 to M16) with the wells of
M2, M5, M6 and of M3, M7, M8 tied to the return node vr. vr is driven by a
flipped voltage follower with a slow level servo, and vref is the midpoint of
the saturation window of the stack, made from replicas of its edges. The output
stage ``coa_gm`` is the current-mirror transconductor with K = 3 and a
wide-swing cascode tail. All devices are nfet_01v8_lvt and pfet_01v8_lvt with
L of 0.35 um or more, plus MIM and poly resistors; neither cell holds an ideal
element.

The schematic writes every transistor as its finger width W with ``m`` fingers
and ``mult`` equal to ``m``. The kit's threshold correction depends on the
instance width and its mismatch on W times L times ``mult``, so this form
simulates like the extracted fingers; a total width with ``nf`` gave 22% more
current in a 20-finger pfet than its extracted fingers.

1.1 Blocks
----------

The blocks and their currents at tt are listed below. The figures given as
reasons come from exploratory ``tools/simulate.py`` runs on the schematic during
the design on 2026-12-19, several of them on earlier versions of the netlist.

.. list-table::
   :header-rows: 1
   :widths: 22 30 12 36

   * - Block
     - Devices
     - Current (uA)
     - Choice
   * - Bias
     - MB1 to MB10
     - 3.5
     - 1 uA reference drawn from ibias; mirrors at L = 4 um, which brought the
       offset sigma at tt from 1.45 to 1.30 mV (24 seeds)
   * - Class AB chain
     - M1 to M4
     - 4
     - I1 = 4 uA; M1 and M4 at L = 4 um for accurate mirroring
   * - Followers and diodes
     - M2, M5, M6 (nfet 8 x 10/1); M3, M7, M8 (pfet 16 x 10/0.5)
     - 2 x 3.5
     - Weak inversion for headroom; nfets at L = 1 um, where their VGS is lower
       than at 0.5 um; pfets at 0.5 um, because the pfet threshold rises with L
       (VSG 0.41 V at 0.5 um and 0.47 V at 1 um, W/L = 40, 4 uA, tt)
   * - Mirrors
     - M9 to M11 (pfet 20 x 4/1), M12 to M14 (nfet 20 x 2/1); M10 and M13 17
       fingers
     - 3.5
     - L = 1 um kept the mirror ratio within 0.77 to 0.94 over the corners,
       against 0.66 to 1.10 at 0.5 um; 0.85 keeps rin positive at ff_hot
   * - Transimpedance cascodes
     - M15, M16 at L = 2 um, biased by MB7 (L = 4 um) and MB10 (L = 6 um)
     - 3.5
     - Deeper cascode bias gave M11 and M14 more VDS and 4 dB more current
       gain at ff_hot
   * - Compensation
     - M17 (triode, 2/0.5), Cc 50 x 50 um MIM
     - 0
     - Cc of about 5 pF puts the unity-gain frequency near 2 MHz, below the
       mirror poles at d5 and d7
   * - Reference
     - MRA1 to MRB3, RRA and RRB (2 x 175 um of xhigh_po)
     - 2
     - ra = vdd - VSG9 - VGS6 and rb = VGS12 + VSG8 from 1 uA replicas; vref is
       their midpoint, which splits the stack error equally between the two
       halves
   * - Return-node buffer
     - MV1 to MV11, MCV; snubber XRS and MCR
     - 11
     - Flipped follower MV6, MV8, MV10 with 3 uA in the follower and 9 uA in
       the shunt MV10, servo OTA MV1 to MV5 on va; a 1.8 kohm and 5 pF
       snubber damps vr above the follower's crossover
   * - Output stage
     - coa_gm: tail 7 uA, pair 8 x 10/0.5, mirrors K = 3, outputs 2 x 10.5 uA
     - 31
     - Pair and mirrors at weak inversion; M26 and M28 wide, which keeps the
       pair saturated at ff_hot

1.2 The loop gain over corners
------------------------------

The two current paths of the input stage have equal drain voltages only when
vdd equals VGS6 + VSG9 + VSG8 + VGS12. The difference E is -0.68 V at ss_cold
and sf_cold, -0.31 V at tt and +0.20 V at ff_hot, measured by the change review
(section 3 of the design review). With vr at the window midpoint, each mirror
pair sees E/2 between its two drains, so the ratio of M10 to M9, and with it the
loop gain G, falls at the cold corners and rises at ff_hot. This is why rin is
low at ff_hot and four to eight times higher at the cold corners. Long mirrors
narrow the spread but cannot remove it at 1.25 V; the plan's next step is a
servo that sets G from a replica.

1.3 Return node
---------------

The two-stage Miller buffer tried first oscillated with the input stage at
4 to 7 MHz (change review, fault 1). The flipped follower has one fast local
loop around a small internal node x, so its output resistance is a few ohms at
DC. Three further steps made it stable with a bit-line load: a 1.8 kohm, 5 pF
snubber on vr, which removed an impedance peak near 38 MHz (follower review,
fault 1) that made the amplifier ring with 2 pF at ``in``; removing the 50 fF
capacitor from x to vr and doubling the follower current to 3 uA, because the
x net carried 120 fF of wiring in the extraction of commit 13c6da2 by
``signoff extract``; and placing MV6, MV7, MV8 and MV10 at the left ends
of two adjacent rows, so that x stays in one routing channel. The three
attempts are recorded in doc/attempts/. The startup bench runs one copy with
200 fF and one with 2 pF at ``in``, and zin prints the least real part of the
input impedance up to 300 MHz.

2. Benches
==========

The benches are plain ngspice decks in benches/, run by signoff at every
corner on the extracted netlist. Each bench method was checked against a cell
of known answer in tests/cases: the double-injection loop gain of loop.sp gives
51.8 deg and 0.786 MHz on a two-pole loop whose phase margin is 51.7 deg at
0.786 MHz; zin.sp gives 100 and 2100 ohm on a tank whose impedance is 100 ohm at
DC and peaks at 2100 ohm, and -100 and -1900 ohm with a negative series
resistor; ai.sp gives 40.0 dB for a gain of 100; cmrr.sp gives +80 and -80 dB
with the two gains exchanged; startup.sp takes the larger of two known swings,
and it fails the first follower buffer (the schematic of commit 178096c, kept
as tests/cases/coa_ringing_buffer.spice) at ff_hot. These figures are those
the unit tests in tests/test_benches.py and tests/test_findings.py assert,
passed in the CI run of commit 0c6ab8f.

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - Bench
     - Configuration
     - Prints
   * - op
     - unity-gain follower, outp at vref, AC current into vr
     - iq_ua, vr_rout_dc_ohm, vr_rout_1meg_ohm, vr_rout_10meg_ohm, VDS of
       M1, M4, M5, M7, M9, M10, M12, M13, vref_v
   * - zin
     - outn to in through 1 GH, outn grounded by 1 F for AC, outp at vref
     - vos_mv, rin_dc_ohm, rin_max_ohm (signed by rin_dc_ohm), rin_re_min_ohm
       (least real part to 300 MHz)
   * - ai
     - as zin, outp current sensed into a source at vref
     - ai_db at 1 Hz
   * - loop
     - unity-gain follower, 200 fF at in, outp and outn, loop broken at outn
       by voltage and current injection into two equal copies
     - pm_deg, gbw_mhz
   * - cmrr
     - coa_gm alone, one copy driven differentially and one in common mode
     - cmrr_db from the outp current
   * - startup
     - 2 us supply ramp, 2 uA step at 9 us, 200 fF and 2 pF at in
     - ripple_mv (6 to 9 us), step_ripple_mv (11 to 13 us)

VDS minus Vdsat of the headroom devices needs device names, which only the
schematic keeps, so it is printed by tests/cases/op_margins.sp in the unit
tests rather than by op.sp.

3. Layout
=========

The layout is drawn by layout/coa.tcl from the two netlists with the kit's
device generators, in rows that layout/coa_place.tcl lists, with channel
routing on metal2 and metal3 and a dummy at each end of every matched row.
coa_gm is a subcell of coa. Matched groups sit side by side and are not yet
common-centroid.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
     - DRC (Magic full, KLayout)
     - LVS
   * - coa_gm
     - 62.1 x 82.6
     - 5,142
     - 0, 0
     - match
   * - coa
     - 278.0 x 196.8
     - 54,716
     - 0, 0
     - match

These are from ``make layout`` and the sign-off run of section 4.

4. Figures after extraction
===========================

The figures below come from ``signoff run signoff/coa.toml`` at commit
07da0d0 on 2026-12-20, which simulated every bench on the netlists that Magic
extracted from the layout, with wiring capacitance. Its verdict was SIGNOFF
OPEN: DRC, LVS and extraction passed for both cells, and every failing row
stands in signoff/pending. The table is generated by ``make figures`` from
that run's values.

.. include:: coa_first_cut_figures.rst

The mismatch rows ran 50 samples at tt, and the project row at ff_hot 20
samples. Their figures from the same run follow.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Status
   * - rin_positive_mc
     - at least 1 ohm in every sample
     - 1915 ohm least (sample 48)
     - met
   * - offset_3sigma
     - within -5 and 5 mV
     - -4.43 to 3.97 mV, mean and three sigma
     - met
   * - rin_positive_mc_ff_hot
     - mean less three sigma at least 1 ohm
     - 316 ohm
     - met

The misses are these. rin_max is 2.1 to 5.3 kohm at six corners, because the
stack error spreads the loop gain G (section 1.2); the next step is the G
servo of the plan. vr_rout_1meg and vr_rout_10meg are out of reach at the
buffer's current (doc/attempts). The stretch row cmrr is 42.8 to 53.6 dB
against 80 dB: the pair M22 and M23 at L = 0.5 um turns a common-mode input
into a current through its drain conductance, and the tail cascode has little
headroom at ss_cold and sf_cold.

The extraction changed the figures that depend on wiring capacitance: at tt,
rin_max rose from 2.45 kohm on the schematic to 2.73 kohm, vr_rout_1meg from
178 to 258 ohm and vr_rout_10meg from 321 ohm to 1.54 kohm. DC figures agree
with the schematic: iq 55.32 uA and ai_dc 68.42 dB in both (``tools/simulate.py``
on the schematic of commit 07da0d0).
