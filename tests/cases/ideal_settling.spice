* ==============================================================================
* ideal_settling.spice  Known offset and well drift for the startup bench
* ==============================================================================

* in sits 3 mV above vref and vr on it, so settled_offset_mv is 3 and
* ripple_mv is 0. The n-well wp falls by 4 mV from 270 to 300 us, so
* well_drift_mv is 4.

.subckt coa vdd vss in outp outn ibias vref
vref  vref vss 0.6
vvr   vr   vref 0
vin   in   vref 3m
rib   ibias vss 100k
rop   outp vss 1g
ron   outn vss 1g
vwp   vdd  wp   pwl(0 0.1 270u 0.1 300u 0.104 320u 0.104)
rwn   wn   vss  1k
.ends coa
