* ==============================================================================
* coa_gm.spice        Output transconductance stage of the amplifier
* ==============================================================================

.subckt coa_gm vdd vss inp inm outp outn ibg

* Transistors are written per finger, with m fingers and mult equal to m: the
* kit scales its threshold correction by the instance width and its mismatch
* by W L mult, so this form simulates like the extracted fingers.

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

XM18  ibg  ibg  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  W=5    L=1    m=2   mult=2
XM21  nbg  ibg  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  W=5    L=1    m=1   mult=1
XM36  nbg  nbg  vss  vss  sky130_fd_pr__nfet_01v8_lvt  W=5    L=1    m=1   mult=1
XM20  pcg  nbg  vss  vss  sky130_fd_pr__nfet_01v8_lvt  W=5    L=1    m=1   mult=1
XM19  pcg  pcg  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  W=1    L=2    m=1   mult=1
XM37  ncg  ibg  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  W=5    L=1    m=1   mult=1
XM38  ncg  ncg  vss  vss  sky130_fd_pr__nfet_01v8_lvt  W=0.5  L=4    m=1   mult=1

* ------------------------------------------------------------------------------
* Tail
* ------------------------------------------------------------------------------

XM24  t1   ibg  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  W=10   L=1    m=8   mult=8
XM25  t    pcg  t1   vdd  sky130_fd_pr__pfet_01v8_lvt  W=10   L=0.5  m=4   mult=4

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------

XM22  d22  inp  t    t    sky130_fd_pr__pfet_01v8_lvt  W=10   L=0.5  m=8   mult=8
XM23  d23  inm  t    t    sky130_fd_pr__pfet_01v8_lvt  W=10   L=0.5  m=8   mult=8
XMD1  t    t    t    t    sky130_fd_pr__pfet_01v8_lvt  W=10   L=0.5  m=1   mult=1
XMD2  t    t    t    t    sky130_fd_pr__pfet_01v8_lvt  W=10   L=0.5  m=1   mult=1

* ------------------------------------------------------------------------------
* Current mirrors, K = 3
* ------------------------------------------------------------------------------

XM26  d22  d22  vss  vss  sky130_fd_pr__nfet_01v8_lvt  W=5    L=1    m=4   mult=4
XM27  x27  d22  vss  vss  sky130_fd_pr__nfet_01v8_lvt  W=5    L=1    m=12  mult=12
XM28  d23  d23  vss  vss  sky130_fd_pr__nfet_01v8_lvt  W=5    L=1    m=4   mult=4
XM29  x29  d23  vss  vss  sky130_fd_pr__nfet_01v8_lvt  W=5    L=1    m=12  mult=12
XMD3  vss  vss  vss  vss  sky130_fd_pr__nfet_01v8_lvt  W=5    L=1    m=1   mult=1
XMD4  vss  vss  vss  vss  sky130_fd_pr__nfet_01v8_lvt  W=5    L=1    m=1   mult=1
XM34  outn ncg  x27  vss  sky130_fd_pr__nfet_01v8_lvt  W=10   L=0.5  m=2   mult=2
XM35  outp ncg  x29  vss  sky130_fd_pr__nfet_01v8_lvt  W=10   L=0.5  m=2   mult=2

* ------------------------------------------------------------------------------
* Output sources
* ------------------------------------------------------------------------------

XM30  x30  ibg  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  W=10   L=1    m=12  mult=12
XM31  x31  ibg  vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  W=10   L=1    m=12  mult=12
XM32  outn pcg  x30  vdd  sky130_fd_pr__pfet_01v8_lvt  W=10   L=0.5  m=6   mult=6
XM33  outp pcg  x31  vdd  sky130_fd_pr__pfet_01v8_lvt  W=10   L=0.5  m=6   mult=6

.ends coa_gm
