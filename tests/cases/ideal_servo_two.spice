* ==============================================================================
* ideal_servo_two.spice  Servo of two rest points, for benches/servo_sweep.sp
* ==============================================================================

* The integrator drives 50 nA * tanh(20 * (sv - 0.4) * (0.9 - sv)) into sv,
* positive between 0.4 and 0.9 V only, so it changes sign twice up the
* sweep. Wells and current as in ideal_servo_one.spice.
*
* Hand results at vdd = 1.3 V: crossings 2, fb_max_v 0.3.

.subckt coa vdd vss in outp outn ibias vref
bint  0 sv i = 50n*tanh(20*(v(sv) - 0.4)*(0.9 - v(sv)))
bwp   wp 0 v = v(vdd) - 0.3*v(sv)/v(vdd)
bwn   wn 0 v = 0.2*v(sv)/v(vdd)
biq   vdd 0 i = 20u + 10u*v(sv)
rbias vdd ibias 1k
rin   in 0 1k
rvref vref 0 1k
routp outp 0 1k
.ends coa
