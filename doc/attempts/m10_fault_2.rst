.. ============================================================================
.. m10_fault_2.rst     M10 fault at 2.8 times, extracted cell
.. ============================================================================

================================
M10 fault, attempt 2: factor 2.8
================================

The second attempt draws M10 with 34 fingers, 2.8 times the 12 that the sizer
chose. Of the factors whose finger count the two wells of M10 can share, 2.8
gives the second highest coupled loop gain at zero bias in the sweep of
"Current-mode amplifier coa, sized", section 5.1: 0.960 at ff_hot, and 0.725
to 0.935 at the other corners and points of the envelope. The patch is
tests/faults/m10_oversized.patch with the factor of its scale_element call set
to 2.8.

The extracted cell was simulated on the zin bench at the seven locked corners
without mismatch (``make size netlist layout``, then ``signoff sim
signoff/coa.toml zin --samples 0 -j 3``, in a scratch clone of commit 83145b5
with that patch applied, run on 2026-12-21 in 68 s on three cores). It gave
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
     - 144.52
     - 333
     - 138.16
     - 125.54
     - 51.472
     - 300.95
     - 275.21
   * - vos_mv
     - 19.222
     - 16.891
     - 21.944
     - 18.293
     - 24.134
     - 17.096
     - 17.654
   * - rin_re_min_ohm
     - -63.633
     - 129.66
     - -68.347
     - -73.89
     - -2729.9
     - 119.97
     - -235.97

The input resistance at DC stays positive at every corner, 51.5 ohm at least
(ff_hot), so rin_positive is met and does not catch the fault. The systematic
offset of 16.9 to 24.1 mV lies outside -5 to +5 mV at every corner, so
offset_systematic fails. The least real part of Zin is negative at five
corners, down to -2730 ohm at ff_hot, so zin_passive fails as well, and the
bench reads 122 uA of supply current at ff_hot against 59 to 70 uA at the
other corners.
