.. ============================================================================
.. vr_buffer_3.rst     Return-node buffer, attempt 3: damped follower
.. ============================================================================

===============================================
Return-node buffer, attempt 3: damped follower
===============================================

The third buffer keeps the flipped follower and the servo of attempt 2, with
3 uA in the follower, a wider level shifter MV8 and shunt MV10, a 6 uA standing
source MV11, no capacitor from x to vr, the x net kept in one routing channel,
and a 1.8 kohm, 5 pF snubber from vr to ground. It is the schematic and layout
of commit beb9681.

The op bench on the extracted netlist of that layout (``signoff extract
signoff/coa.toml coa`` and ``coa_gm``, then ``tools/simulate.py benches/op.sp``
on build/extracted, run on 2026-12-20) gave the figures below.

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
     - 1.7
     - 3.8
     - 2.3
     - 1.4
     - 2.3
     - 1.6
     - 7.1
   * - vr_rout_1meg_ohm
     - 258
     - 344
     - 353
     - 219
     - 384
     - 200
     - 551
   * - vr_rout_10meg_ohm
     - 1543
     - 1480
     - 2435
     - 1228
     - 2107
     - 1314
     - 1546

It settles after power-up and after a 2 uA step with 200 fF and with 2 pF at
``in`` at every corner, and the real part of the input impedance stays above
348 ohm up to 300 MHz.

Fifty ohm at 1 MHz and above is out of reach at this current. Above the
follower's local crossover its output behaves as an inductor of about
C(x) / (gm6 gm10); with C(x) near 120 fF after extraction, gm6 near 90 uS
(3 uA) and gm10 near 0.26 mS (9 uA) that is some 5 uH, 33 ohm per MHz from this
node alone. Fifty ohm at 10 MHz needs a loop transconductance of some 20 mS
there, sixty times the 0.3 mS that the buffer's 11 uA can give in weak
inversion, or a decoupling capacitor of some 300 pF.
