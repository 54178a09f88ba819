.. ============================================================================
.. vr_buffer_1.rst     Return-node buffer, attempt 1: two-stage Miller
.. ============================================================================

=========================================
Return-node buffer, attempt 1: two-stage
=========================================

The first buffer was a two-stage amplifier: an nfet pair comparing vref with
vr, a pfet mirror load, a pfet common-source output into vr, a 4.7 uA nfet sink
and a 0.1 pF MIM Miller capacitor. It is the schematic of commit b12b118.

The op bench on that schematic (``tools/simulate.py benches/op.sp`` with the
netlists of commit b12b118, run on 2026-12-20) gave the figures below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - sf_cold
     - fs_cold
   * - vr_rout_dc_ohm
     - 206
     - 205
     - 228
     - 196
     - 247
     - 229
     - 194
   * - vr_rout_1meg_ohm
     - 1703
     - 1562
     - 2091
     - 1551
     - 2099
     - 1667
     - 1612
   * - vr_rout_10meg_ohm
     - 64910
     - 48470
     - 106100
     - 51900
     - 114200
     - 37610
     - 57170

The output impedance rose as an inductor above 100 kHz and peaked near 10 MHz,
and the amplifier oscillated at 4 to 7 MHz after power-up at six corners (change
review, fault 1). A larger Miller capacitor (about 1 pF) stopped the oscillation
but raised the impedance at 1 MHz to 8 to 12 kohm; a 3 to 13 pF MOS capacitor on
vr moved the resonance without damping it.
