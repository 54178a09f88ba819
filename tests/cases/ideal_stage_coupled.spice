* ==============================================================================
* ideal_stage_coupled.spice  Gate nodes coupled by 1 kohm, g7 the stronger half
* ==============================================================================

* The 10 Mohm output resistance of each source keeps Middlebrook's voltage
* injection finite and moves no figure by 1e-4.
*
* Hand results for benches/gloop.sp with in held: returns 0.225 (g5),
* 0.3 (g7), 0.075 (g5 from g7) and 0.1 (g7 from g5); halves 0.2357 and
* 0.3097, stage 0.3568.

.subckt idealgm out ctrl gm=1m
gfb   0 out ctrl 0 {gm}
rout  out 0 10meg
.ends idealgm

.subckt coa vdd vss in outp outn ibias vref
rg5   g5 0 1k
rg7   g7 0 1k
ri5   in g5 1k
ri7   in g7 1k
rc    g5 g7 1k
XM10  g5 g5 idealgm gm=0.6m
XM13  g7 g7 idealgm gm=0.8m
rvref vref 0 1k
rbias ibias 0 1k
routp outp 0 1k
.ends coa
