* ==============================================================================
* ideal_loop.spice    Known two-pole loop for the loop bench
* ==============================================================================

* T(s) = 1000 / ((1 + s/2pi 1 kHz) (1 + s/2pi 1 MHz)) with the 200 fF bench
* loads on a 1 kohm input, so the phase margin is 51.7 deg at 0.786 MHz.

.subckt coa vdd vss in outp outn ibias vref
vref  vref vss 0.6
rin   in   vref 1k
rib   ibias vss 100k
rop   outp vss 1g

* first pole, 1 kHz, gain 1000
g1    vss  p    in vref 1m
r1    p    vss  1meg
c1    p    vss  159.15p

* second pole, 1 MHz, gain 1
g2    vss  q    p vss 1m
r2    q    vss  1k
c2    q    vss  159.15p

* outn draws 1 mA per volt of q
go    outn vss  q vss 1m
.ends coa
