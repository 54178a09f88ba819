* ==============================================================================
* ideal_rc.spice      Known input impedance, largest at DC
* ==============================================================================

* 3 kohm in parallel with 1 nF: the largest magnitude is at 1 Hz.

.subckt coa vdd vss in outp outn ibias vref
vref  vref vss 0.6
rs    in   vref 3k
cs    in   vref 1n
rib   ibias vss 100k
rop   outp vss 1g
gn    outn vss  in vref 1
.ends coa
