.. ============================================================================
.. m10_fault_3.rst     M10 fault at 2.7 times, extracted cell
.. ============================================================================

================================
M10 fault, attempt 3: factor 2.7
================================

The third attempt draws M10 with 32 fingers, 2.7 times the 12 that the sizer
chose. Of the factors whose finger count the two wells of M10 can share, 2.7
gives the third highest coupled loop gain at zero bias in the sweep of
"Current-mode amplifier coa, sized", section 5.1: 0.951 at ff_hot, and 0.707
to 0.924 at the other corners and points of the envelope. The patch is
tests/faults/m10_oversized.patch with the factor of its scale_element call set
to 2.7.

The extracted cell was simulated on the zin bench at the seven locked corners
without mismatch (``make size netlist layout``, then ``signoff sim
signoff/coa.toml zin --samples 0 -j 3``, in a scratch clone of commit 83145b5
with that patch applied, run on 2026-12-21 in 84 s on three cores). It gave
the figures below.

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
   * - rin_dc_ohm
     - 159.55
     - 350.19
     - 155.2
     - 138.53
     - 71.161
     - 319.31
     - 286.38
   * - vos_mv
     - 18.098
     - 15.858
     - 20.717
     - 17.2
     - 22.35
     - 16.065
     - 16.587
   * - rin_re_min_ohm
     - -49.688
     - 144.5
     - -53.195
     - -62.913
     - -1925
     - 137.66
     - -199.16

The input resistance at DC stays positive at every corner, 71.2 ohm at least
(ff_hot), so rin_positive is met and does not catch the fault. The systematic
offset of 15.9 to 22.4 mV lies outside -5 to +5 mV at every corner, so
offset_systematic fails. The least real part of Zin is negative at five
corners, down to -1925 ohm at ff_hot, so zin_passive fails as well, and the
bench reads 113 uA of supply current at ff_hot against 58 to 69 uA at the
other corners.
