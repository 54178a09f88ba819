.. ============================================================================
.. m10_fault_1.rst     M10 fault at 3.0 times, extracted cell
.. ============================================================================

================================
M10 fault, attempt 1: factor 3.0
================================

The first attempt draws M10 with 36 fingers, 3.0 times the 12 that the sizer
chose. Of the factors whose finger count the two wells of M10 can share, 3.0
gives the highest coupled loop gain at zero bias in the sweep of "Current-mode
amplifier coa, sized", section 5.1: 0.969 at ff_hot, and 0.740 to 0.946 at the
other corners and points of the envelope. The patch is
tests/faults/m10_oversized.patch with the factor of its scale_element call set
to 3.0.

The extracted cell was simulated on the zin bench at the seven locked corners
without mismatch (``make size netlist layout``, then ``signoff sim
signoff/coa.toml zin --samples 0 -j 3``, in a scratch clone of commit 83145b5
with that patch applied, run on 2026-12-21 in 62 s on three cores). It gave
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
     - 129.95
     - 316.36
     - 121.65
     - 112.93
     - 35.318
     - 283.17
     - 264.35
   * - vos_mv
     - 20.28
     - 17.863
     - 23.098
     - 19.321
     - 25.863
     - 18.067
     - 18.658
   * - rin_re_min_ohm
     - -77.189
     - 115.6
     - -82.259
     - -84.109
     - -3468.7
     - 103.16
     - -272.34

The input resistance at DC stays positive at every corner, 35.3 ohm at least
(ff_hot), so rin_positive is met and does not catch the fault. The systematic
offset of 17.9 to 25.9 mV lies outside -5 to +5 mV at every corner, so
offset_systematic fails. The least real part of Zin is negative at five
corners, down to -3469 ohm at ff_hot, so zin_passive fails as well, and the
bench reads 130 uA of supply current at ff_hot against 59 to 70 uA at the
other corners.

The specification group was started as well, in the same clone (``signoff run
signoff/coa.toml --only spec -j 3``, 2026-12-21). A termination signal that
this work did not send ended it after 2747 s, in its pattern bench, so it
wrote no report. Its seven zin runs without mismatch had finished, and their
logs give rin_dc_ohm and vos_mv equal to the table above to the digits printed
there.
