* ==============================================================================
* ideal_tank_negative.spice Known negative input resistance
* ==============================================================================

* -100 ohm in series with the same tank: rin_dc_ohm is -100 and the largest
* magnitude, 1900 ohm, is signed negative.

.subckt coa vdd vss in outp outn ibias vref
vref  vref vss 0.6
rs    in   n    -100
rt    n    vref 2k
lt    n    vref 1m
ct    n    vref 2.533n
rib   ibias vss 100k
rop   outp vss 1g
gn    outn vss  in vref 1
.ends coa
