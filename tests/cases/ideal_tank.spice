* ==============================================================================
* ideal_tank.spice    Known input impedance with a mid-band peak
* ==============================================================================

* 100 ohm in series with a 2 kohm, 1 mH, 2.533 nF tank at 100 kHz: rin_dc_ohm
* is 100 and the largest magnitude, 2100 ohm, lies inside the band. outp
* pushes out 1 A per volt at in, so ai_db is 40. It draws 100 uA from vdd
* through 13 kohm at 1.3 V. Its wells sit 0.1 V below vdd (wp) and 0.2 V above
* vss (wn); its servo input sv sits 50 mV above the return node vr.

.subckt coa vdd vss in outp outn ibias vref
vref  vref vss 0.6
rs    in   n    100
rt    n    vref 2k
lt    n    vref 1m
ct    n    vref 2.533n
rq    vdd  vss  13k
rib   ibias vss 100k
rop   outp vss 1g
gn    outn vss  in vref 1
go    vss  outp in vref 1
rnodes vr vref 1
rg5   g5   vss  1meg
rg7   g7   vss  1meg
rd5   d5   vss  1meg
rd7   d7   vss  1meg
vwp   vdd  wp   0.1
vwn   wn   vss  0.2
vsv   sv   vr   0.05
.ends coa
