* ==============================================================================
* ideal_pattern.spice  Input resistance and offset that follow a charge node
* ==============================================================================

* The input resistance is 1 kohm per volt of sv and the offset 1 mV per volt.
* sv sits at 0.7 V and integrates the input current on 1 nF, so the 50
* pulses of 12 uA and 1 us of benches/pattern.sp raise it by 0.6 V: rin goes
* from 700 to 1300 ohm, the offset moves by 0.6 mV, wp by 60 mV (0.1 V per
* volt of sv) and wn by 120 mV (0.2 V per volt).

.subckt coa vdd vss in outp outn ibias vref
vref  vref vss 0.6
bin   in   vref i = (v(in) - v(vref) - 1m*v(sv))/(1k*v(sv))
bsv   vss  sv   i = (v(in) - v(vref) - 1m*v(sv))/(1k*v(sv))
csv   sv   vss  1n
rsv   sv   s0   1e9
vs0   s0   vss  0.7
ewp   vdd  wp   sv  vss 0.1
ewn   wn   vss  sv  vss 0.2
vvr   vr   vref 0
rib   ibias vss 100k
rop   outp vss 1g
.ends coa
