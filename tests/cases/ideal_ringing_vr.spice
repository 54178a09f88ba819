* ==============================================================================
* ideal_ringing_vr.spice    Known residual swing for the startup bench
* ==============================================================================

* A 1 MHz sine on each node: vr swings 20 mV and in 6 mV peak to peak,
* so ripple_mv is 20. The wells sit at the rails, so well_drift_mv is 0.

.subckt coa vdd vss in outp outn ibias vref
vref  vref vss 0.6
vvr   vr   vref sin(0 10m 1meg)
vin   in   vref sin(0 3m 1meg)
rib   ibias vss 100k
rop   outp vss 1g
ron   outn vss 1g
rwp   wp   vdd 1k
rwn   wn   vss 1k
.ends coa
