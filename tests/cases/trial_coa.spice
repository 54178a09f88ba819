* ==============================================================================
* trial_coa.spice     Review trial stage with negative input resistance
* ==============================================================================

* The input stage of the plan's review trial: nfets 160/0.5, pfets 320/0.5,
* M10 and M13 at 1.6 times M9 and M12, I1 = 3 uA, vref 0.6 V, bulks at the
* rails, ideal bias and an ideal transconductor in place of the output stage.
* It is a test case of the zin bench and is never signed off.

.subckt coa vdd vss in outp outn ibias vref

* bias, reference and return node, ideal
ib1   vdd  g5   3u
ib4   g7   vss  3u
vref  vref vss  0.6
vr    vr   vss  0.6
rbias ibias vss 100k

* class AB chain and followers
XM2   g5   g5   m    vss  sky130_fd_pr__nfet_01v8_lvt  W=160  L=0.5  nf=16
XM3   g7   g7   m    vdd  sky130_fd_pr__pfet_01v8_lvt  W=320  L=0.5  nf=32
XM5   d5   g5   in   vss  sky130_fd_pr__nfet_01v8_lvt  W=160  L=0.5  nf=16
XM6   g5   g5   vr   vss  sky130_fd_pr__nfet_01v8_lvt  W=160  L=0.5  nf=16
XM7   d7   g7   in   vdd  sky130_fd_pr__pfet_01v8_lvt  W=320  L=0.5  nf=32
XM8   g7   g7   vr   vdd  sky130_fd_pr__pfet_01v8_lvt  W=320  L=0.5  nf=32

* mirrors, M10 and M13 at 1.6
XM9   d5   d5   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  W=320  L=0.5  nf=32
XM10  g5   d5   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  W=512  L=0.5  nf=32
XM11  z    d5   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  W=320  L=0.5  nf=32
XM12  d7   d7   vss  vss  sky130_fd_pr__nfet_01v8_lvt  W=160  L=0.5  nf=16
XM13  g7   d7   vss  vss  sky130_fd_pr__nfet_01v8_lvt  W=256  L=0.5  nf=16
XM14  z    d7   vss  vss  sky130_fd_pr__nfet_01v8_lvt  W=160  L=0.5  nf=16

* ideal output stage
rz    z    zc   1g
vzc   zc   vss  0.4
gn    vss  outn z zc 1m
gp    outp vss  z zc 1m

.ends coa
