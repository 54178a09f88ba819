* ==============================================================================
* ideal_gm_swapped.spice  Output stage with the two gains exchanged
* ==============================================================================

* outp carries 10 nA per volt of difference and 100 uA per volt of common
* mode, so cmrr_db is -80.

.subckt coa_gm vdd vss inp inm outp outn ibg
rib   ibg  vss  100k
ed    d    vss  inp inm 1
ec    c    vss  value={(v(inp)+v(inm))/2 - 0.4}
gd    outp vss  d vss 10n
gc    outp vss  c vss 100u
ron   outn vss  1g
.ends coa_gm
