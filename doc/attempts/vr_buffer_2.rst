.. ============================================================================
.. vr_buffer_2.rst     Return-node buffer, attempt 2: flipped follower
.. ============================================================================

================================================
Return-node buffer, attempt 2: flipped follower
================================================

The second buffer was a flipped voltage follower (MV6, MV8, MV10) with a
1.5 uA follower current, a 3 uA standing source MV11, a 50 fF MIM capacitor from
x to vr, and a slow OTA servo that sets the follower's gate so that vr equals
vref at DC. It is the schematic of commit 178096c.

The op bench on that schematic (``tools/simulate.py benches/op.sp`` with the
netlists of commit 178096c, run on 2026-12-20) gave the figures below.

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
     - 4.3
     - 24.5
     - 6.9
     - 3.2
     - 4.5
     - 3.9
     - 49.0
   * - vr_rout_1meg_ohm
     - 280
     - 979
     - 450
     - 217
     - 365
     - 220
     - 1837
   * - vr_rout_10meg_ohm
     - 1938
     - 2781
     - 2714
     - 1628
     - 2466
     - 1676
     - 4268

It settled after power-up with 200 fF at ``in``, but oscillated at ff_hot with
0.3 pF or more there, and MV7 left saturation at fs_cold (follower review,
faults 1 and 2).
