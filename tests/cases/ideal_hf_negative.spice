* ==============================================================================
* ideal_hf_negative.spice  Input impedance negative at high frequency only
* ==============================================================================

* 1 kohm to vref, in parallel with 1 nF in series with -500 ohm: the real part
* is +1 kohm at DC and falls to -1 kohm above some 10 MHz.

.subckt coa vdd vss in outp outn ibias vref
vref  vref vss 0.6
rs    in   vref 1k
cb    in   n    1n
rn    n    vref -500
rib   ibias vss 100k
rop   outp vss 1g
gn    outn vss  in vref 1
.ends coa
