* ==============================================================================
* ideal_stage.spice   Two gate nodes with ideal feedback sources, no coupling
* ==============================================================================

* The 10 Mohm output resistance of each source keeps Middlebrook's voltage
* injection finite and moves no figure by 1e-4.
*
* Hand results for benches/gloop.sp: halves 0.4 (g5) and 0.3 (g7), stage 0.4,
* rin 1000 * 0.42 / 0.19 = 2210.5 ohm.

.subckt idealgm out ctrl gm=1m
gfb   0 out ctrl 0 {gm}
rout  out 0 10meg
.ends idealgm

.subckt coa vdd vss in outp outn ibias vref
rg5   g5 0 1k
rg7   g7 0 1k
ri5   in g5 1k
ri7   in g7 1k
XM10  g5 g5 idealgm gm=0.8m
XM13  g7 g7 idealgm gm=0.6m
rvref vref 0 1k
rbias ibias 0 1k
routp outp 0 1k
.ends coa
