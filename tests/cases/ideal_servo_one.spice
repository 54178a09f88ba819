* ==============================================================================
* ideal_servo_one.spice  Servo of one rest point, for benches/servo_sweep.sp
* ==============================================================================

* The integrator drives 50 nA * tanh((0.6 V - sv) / 50 mV) into sv, which
* changes sign once, at sv = 0.6 V. The wells follow the drive linearly:
* 0.3 V of forward bias on wp and 0.2 V on wn at sv = vdd. The cell draws
* 20 uA + 10 uA/V * sv from vdd, and 1 uA more through rbias.
*
* Hand results at vdd = 1.3 V: crossings 1, fb_max_v 0.3, iq_max_ua
* 20 + 13 + 1 = 34, and 50 nA pushed into sv at its low end.

.subckt coa vdd vss in outp outn ibias vref
bint  0 sv i = 50n*tanh((0.6 - v(sv))/0.05)
bwp   wp 0 v = v(vdd) - 0.3*v(sv)/v(vdd)
bwn   wn 0 v = 0.2*v(sv)/v(vdd)
biq   vdd 0 i = 20u + 10u*v(sv)
rbias vdd ibias 1k
rin   in 0 1k
rvref vref 0 1k
routp outp 0 1k
.ends coa
