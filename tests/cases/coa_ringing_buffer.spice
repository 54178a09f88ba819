* ==============================================================================
* coa_ringing_buffer.spice  First follower buffer, rings with a bit-line load
* ==============================================================================

* The schematic of coa at commit 178096c, kept as it was: without the snubber
* on vr it rings at ff_hot with 2 pF at in, so the startup bench must fail it.
* It is a test case and is never signed off. The well nets wp and wn, which
* the startup bench probes, are tied to the rails here.

.subckt coa vdd vss in outp outn ibias vref

* ------------------------------------------------------------------------------
* Bias from the reference current
* ------------------------------------------------------------------------------

XMB1  ibias ibias vdd vdd  sky130_fd_pr__pfet_01v8_lvt  W=20   L=4    nf=1
XMB2  nb    ibias vdd vdd  sky130_fd_pr__pfet_01v8_lvt  W=20   L=4    nf=1
XMB3  nb    nb    vss vss  sky130_fd_pr__nfet_01v8_lvt  W=10   L=4    nf=1
XMB4  ibg   nb    vss vss  sky130_fd_pr__nfet_01v8_lvt  W=10   L=4    nf=1
XMB5  vcm   ibias vdd vdd  sky130_fd_pr__pfet_01v8_lvt  W=10   L=4    nf=1
XMB6  vcm   vcm   vss vss  sky130_fd_pr__nfet_01v8_lvt  W=7    L=1    nf=1
XMB7  pcas  pcas  vdd vdd  sky130_fd_pr__pfet_01v8_lvt  W=0.5  L=2    nf=1
XMB8  pcas  nb    vss vss  sky130_fd_pr__nfet_01v8_lvt  W=5    L=4    nf=1
XMB9  ncas  ibias vdd vdd  sky130_fd_pr__pfet_01v8_lvt  W=10   L=4    nf=1
XMB10 ncas  ncas  vss vss  sky130_fd_pr__nfet_01v8_lvt  W=0.5  L=4    nf=1

* ------------------------------------------------------------------------------
* Class AB chain
* ------------------------------------------------------------------------------

XM1   g5    ibias vdd vdd  sky130_fd_pr__pfet_01v8_lvt  W=80   L=4    nf=4
XM2   g5    g5    m   vr   sky130_fd_pr__nfet_01v8_lvt  W=80   L=1    nf=8
XM3   g7    g7    m   vr   sky130_fd_pr__pfet_01v8_lvt  W=160  L=0.5  nf=16
XM4   g7    nb    vss vss  sky130_fd_pr__nfet_01v8_lvt  W=40   L=4    nf=2

* ------------------------------------------------------------------------------
* Followers and feedback diodes
* ------------------------------------------------------------------------------

XM5   d5    g5    in  vr   sky130_fd_pr__nfet_01v8_lvt  W=80   L=1    nf=8
XM6   g5    g5    vr  vr   sky130_fd_pr__nfet_01v8_lvt  W=80   L=1    nf=8
XMD5  vr    vr    vr  vr   sky130_fd_pr__nfet_01v8_lvt  W=10   L=1    nf=1
XMD6  vr    vr    vr  vr   sky130_fd_pr__nfet_01v8_lvt  W=10   L=1    nf=1
XM7   d7    g7    in  vr   sky130_fd_pr__pfet_01v8_lvt  W=160  L=0.5  nf=16
XM8   g7    g7    vr  vr   sky130_fd_pr__pfet_01v8_lvt  W=160  L=0.5  nf=16
XMD7  vr    vr    vr  vr   sky130_fd_pr__pfet_01v8_lvt  W=10   L=0.5  nf=1
XMD8  vr    vr    vr  vr   sky130_fd_pr__pfet_01v8_lvt  W=10   L=0.5  nf=1

* ------------------------------------------------------------------------------
* Mirrors, M10 and M13 at 0.85
* ------------------------------------------------------------------------------

XM9   d5    d5    vdd vdd  sky130_fd_pr__pfet_01v8_lvt  W=80   L=1    nf=20
XM10  g5    d5    vdd vdd  sky130_fd_pr__pfet_01v8_lvt  W=68   L=1    nf=17
XM11  s15   d5    vdd vdd  sky130_fd_pr__pfet_01v8_lvt  W=80   L=1    nf=20
XMD9  vdd   vdd   vdd vdd  sky130_fd_pr__pfet_01v8_lvt  W=4    L=1    nf=1
XMD10 vdd   vdd   vdd vdd  sky130_fd_pr__pfet_01v8_lvt  W=4    L=1    nf=1
XM12  d7    d7    vss vss  sky130_fd_pr__nfet_01v8_lvt  W=40   L=1    nf=20
XM13  g7    d7    vss vss  sky130_fd_pr__nfet_01v8_lvt  W=34   L=1    nf=17
XM14  s16   d7    vss vss  sky130_fd_pr__nfet_01v8_lvt  W=40   L=1    nf=20
XMD11 vss   vss   vss vss  sky130_fd_pr__nfet_01v8_lvt  W=2    L=1    nf=1
XMD12 vss   vss   vss vss  sky130_fd_pr__nfet_01v8_lvt  W=2    L=1    nf=1

* ------------------------------------------------------------------------------
* Transimpedance node and compensation
* ------------------------------------------------------------------------------

XM15  z     pcas  s15 vdd  sky130_fd_pr__pfet_01v8_lvt  W=40   L=2    nf=4
XM16  z     ncas  s16 vss  sky130_fd_pr__nfet_01v8_lvt  W=20   L=2    nf=2
XM17  cc    vdd   z   vss  sky130_fd_pr__nfet_01v8_lvt  W=2    L=0.5  nf=1
XCC   cc    vss   sky130_fd_pr__cap_mim_m3_1  W=50  L=50  MF=1

* ------------------------------------------------------------------------------
* Window midpoint reference
* ------------------------------------------------------------------------------

XMRA1 ra1   ra1   vdd vdd  sky130_fd_pr__pfet_01v8_lvt  W=20   L=1    nf=2
XMRA2 ra1   ra1   ra  ra   sky130_fd_pr__nfet_01v8_lvt  W=10   L=1    nf=1
XMRA3 ra    nb    vss vss  sky130_fd_pr__nfet_01v8_lvt  W=10   L=4    nf=1
XMRB1 rb    ibias vdd vdd  sky130_fd_pr__pfet_01v8_lvt  W=20   L=4    nf=1
XMRB2 rb1   rb1   rb  rb   sky130_fd_pr__pfet_01v8_lvt  W=20   L=0.5  nf=2
XMRB3 rb1   rb1   vss vss  sky130_fd_pr__nfet_01v8_lvt  W=10   L=1    nf=1
XRRA  ra    vref  vss      sky130_fd_pr__res_xhigh_po_0p35  L=175
XRRB  vref  rb    vss      sky130_fd_pr__res_xhigh_po_0p35  L=175

* ------------------------------------------------------------------------------
* Return-node buffer: level servo
* ------------------------------------------------------------------------------

XMV1  xa    vref  tv  vss  sky130_fd_pr__nfet_01v8_lvt  W=80   L=2    nf=8
XMV2  va    vr    tv  vss  sky130_fd_pr__nfet_01v8_lvt  W=80   L=2    nf=8
XMV3  tv    nb    vss vss  sky130_fd_pr__nfet_01v8_lvt  W=10   L=4    nf=1
XMV4  xa    xa    vdd vdd  sky130_fd_pr__pfet_01v8_lvt  W=20   L=4    nf=2
XMV5  va    xa    vdd vdd  sky130_fd_pr__pfet_01v8_lvt  W=20   L=4    nf=2
XMCV  vss   va    vss vss  sky130_fd_pr__nfet_01v8_lvt  W=10   L=10   nf=1

* ------------------------------------------------------------------------------
* Return-node buffer: flipped voltage follower
* ------------------------------------------------------------------------------

XMV6  x     va    vr  vr   sky130_fd_pr__nfet_01v8_lvt  W=20   L=0.5  nf=2
XMV7  x     ibias vdd vdd  sky130_fd_pr__pfet_01v8_lvt  W=30   L=4    nf=2
XMV8  vdd   x     y   vss  sky130_fd_pr__nfet_01v8_lvt  W=4    L=0.5  nf=1
XMV9  y     nb    vss vss  sky130_fd_pr__nfet_01v8_lvt  W=10   L=4    nf=1
XMV10 vr    y     vss vss  sky130_fd_pr__nfet_01v8_lvt  W=8    L=0.5  nf=1
XMV11 vr    ibias vdd vdd  sky130_fd_pr__pfet_01v8_lvt  W=60   L=4    nf=3
XCX   x     vr    sky130_fd_pr__cap_mim_m3_1  W=5   L=5   m=1

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------

XGM   vdd   vss   z   vcm outp outn ibg  coa_gm

rwp   wp    vdd   1k
rwn   wn    vss   1k

.ends coa
