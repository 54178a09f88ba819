* ==============================================================================
* ideal_gm.spice      Known output stage for the cmrr bench
* ==============================================================================

* outp carries 100 uA per volt of difference and 10 nA per volt of common
* mode, so cmrr_db is 80.

.subckt coa_gm vdd vss inp inm outp outn ibg
rib   ibg  vss  100k
ed    d    vss  inp inm 1
ec    c    vss  value={(v(inp)+v(inm))/2 - 0.4}
gd    outp vss  d vss 100u
gc    outp vss  c vss 10n
ron   outn vss  1g
.ends coa_gm
