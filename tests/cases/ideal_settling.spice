* ==============================================================================
* ideal_settling.spice  Known offset and well drift for the startup bench
* ==============================================================================

* in sits 3 mV above vref and vr on it, so settled_offset_mv is 3 and
* ripple_mv is 0. The n-well wp falls by 4 mV from 120 to 150 us, so
* well_drift_mv is 4, and it is last 2 mV from its value at 150 us at 135 us,
* so settle_us is 135.

.subckt coa vdd vss in outp outn ibias vref
vref  vref vss 0.6
vvr   vr   vref 0
vin   in   vref 3m
rib   ibias vss 100k
rop   outp vss 1g
ron   outn vss 1g
vwp   vdd  wp   pwl(0 0.1 120u 0.1 150u 0.104 170u 0.104)
rwn   wn   vss  1k
.ends coa
