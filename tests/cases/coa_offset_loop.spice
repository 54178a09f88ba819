* ==============================================================================
* coa_offset_loop.spice  First cut with a loop on the return-node current
* ==============================================================================

* The first-cut schematic of commit aaba6af with the wells of M10 and M13 on
* ideal sources: no common forward bias and a difference set by an
* ideal integrator of I6 - I8, the DC current that the return-node buffer
* supplies (the second loop of "Recamp architecture", section 2.5). kk scales
* the integrator; with kk = 0 the difference is zero. A rejected design, kept
* as the case behind the plan change of doc/servo_plan.rst, section 1.1.

.param kk=1e-3

.subckt coa vdd vss in outp outn ibias vref

* Transistors are written per finger, with m fingers and mult equal to m: the
* kit scales its threshold correction by the instance width and its mismatch
* by W L mult, so this form simulates like the extracted fingers.

* ------------------------------------------------------------------------------
* Bias from the reference current
* ------------------------------------------------------------------------------

XMB1  ibias ibias vdd vdd  sky130_fd_pr__pfet_01v8_lvt  W=20   L=4    m=1   mult=1
XMB2  nb    ibias vdd vdd  sky130_fd_pr__pfet_01v8_lvt  W=20   L=4    m=1   mult=1
XMB3  nb    nb    vss vss  sky130_fd_pr__nfet_01v8_lvt  W=10   L=4    m=1   mult=1
XMB4  ibg   nb    vss vss  sky130_fd_pr__nfet_01v8_lvt  W=10   L=4    m=1   mult=1
XMB5  vcm   ibias vdd vdd  sky130_fd_pr__pfet_01v8_lvt  W=10   L=4    m=1   mult=1
XMB6  vcm   vcm   vss vss  sky130_fd_pr__nfet_01v8_lvt  W=7    L=1    m=1   mult=1
XMB7  pcas  pcas  vdd vdd  sky130_fd_pr__pfet_01v8_lvt  W=0.5  L=4    m=1   mult=1
XMB8  pcas  nb    vss vss  sky130_fd_pr__nfet_01v8_lvt  W=5    L=4    m=1   mult=1
XMB9  ncas  ibias vdd vdd  sky130_fd_pr__pfet_01v8_lvt  W=10   L=4    m=1   mult=1
XMB10 ncas  ncas  vss vss  sky130_fd_pr__nfet_01v8_lvt  W=0.5  L=6    m=1   mult=1

* ------------------------------------------------------------------------------
* Class AB chain
* ------------------------------------------------------------------------------

XM1   g5    ibias vdd vdd  sky130_fd_pr__pfet_01v8_lvt  W=20   L=4    m=4   mult=4
XM2   g5    g5    m   vr   sky130_fd_pr__nfet_01v8_lvt  W=10   L=1    m=8   mult=8
XM3   g7    g7    m   vr   sky130_fd_pr__pfet_01v8_lvt  W=10   L=0.5  m=16  mult=16
XM4   g7    nb    vss vss  sky130_fd_pr__nfet_01v8_lvt  W=20   L=4    m=2   mult=2

* ------------------------------------------------------------------------------
* Followers and feedback diodes
* ------------------------------------------------------------------------------

XM5   d5    g5    in  vr   sky130_fd_pr__nfet_01v8_lvt  W=10   L=1    m=8   mult=8
XM6   g5    g5    v6  vr   sky130_fd_pr__nfet_01v8_lvt  W=10   L=1    m=8   mult=8
XMD5  vr    vr    vr  vr   sky130_fd_pr__nfet_01v8_lvt  W=10   L=1    m=1   mult=1
XMD6  vr    vr    vr  vr   sky130_fd_pr__nfet_01v8_lvt  W=10   L=1    m=1   mult=1
XM7   d7    g7    in  vr   sky130_fd_pr__pfet_01v8_lvt  W=10   L=0.5  m=16  mult=16
XM8   g7    g7    v8  vr   sky130_fd_pr__pfet_01v8_lvt  W=10   L=0.5  m=16  mult=16
XMD7  vr    vr    vr  vr   sky130_fd_pr__pfet_01v8_lvt  W=10   L=0.5  m=1   mult=1
XMD8  vr    vr    vr  vr   sky130_fd_pr__pfet_01v8_lvt  W=10   L=0.5  m=1   mult=1

* ------------------------------------------------------------------------------
* Mirrors, M10 and M13 at 0.85
* ------------------------------------------------------------------------------

XM9   d5    d5    vdd vdd  sky130_fd_pr__pfet_01v8_lvt  W=4    L=1    m=20  mult=20
XM10  g5    d5    vdd wp   sky130_fd_pr__pfet_01v8_lvt  W=4    L=1    m=17  mult=17
XM11  s15   d5    vdd vdd  sky130_fd_pr__pfet_01v8_lvt  W=4    L=1    m=20  mult=20
XMD9  vdd   vdd   vdd vdd  sky130_fd_pr__pfet_01v8_lvt  W=4    L=1    m=1   mult=1
XMD10 vdd   vdd   vdd vdd  sky130_fd_pr__pfet_01v8_lvt  W=4    L=1    m=1   mult=1
XM12  d7    d7    vss vss  sky130_fd_pr__nfet_01v8_lvt  W=2    L=1    m=20  mult=20
XM13  g7    d7    vss wn   sky130_fd_pr__nfet_01v8_lvt  W=2    L=1    m=17  mult=17
XM14  s16   d7    vss vss  sky130_fd_pr__nfet_01v8_lvt  W=2    L=1    m=20  mult=20
XMD11 vss   vss   vss vss  sky130_fd_pr__nfet_01v8_lvt  W=2    L=1    m=1   mult=1
XMD12 vss   vss   vss vss  sky130_fd_pr__nfet_01v8_lvt  W=2    L=1    m=1   mult=1

* ------------------------------------------------------------------------------
* Transimpedance node and compensation
* ------------------------------------------------------------------------------

XM15  z     pcas  s15 vdd  sky130_fd_pr__pfet_01v8_lvt  W=10   L=2    m=4   mult=4
XM16  z     ncas  s16 vss  sky130_fd_pr__nfet_01v8_lvt  W=10   L=2    m=2   mult=2
XM17  cc    vdd   z   vss  sky130_fd_pr__nfet_01v8_lvt  W=2    L=0.5  m=1   mult=1
XCC   cc    vss   sky130_fd_pr__cap_mim_m3_1  W=50  L=50  MF=1

* ------------------------------------------------------------------------------
* Window midpoint reference
* ------------------------------------------------------------------------------

XMRA1 ra1   ra1   vdd vdd  sky130_fd_pr__pfet_01v8_lvt  W=10   L=1    m=2   mult=2
XMRA2 ra1   ra1   ra  ra   sky130_fd_pr__nfet_01v8_lvt  W=10   L=1    m=1   mult=1
XMRA3 ra    nb    vss vss  sky130_fd_pr__nfet_01v8_lvt  W=10   L=4    m=1   mult=1
XMRB1 rb    ibias vdd vdd  sky130_fd_pr__pfet_01v8_lvt  W=20   L=4    m=1   mult=1
XMRB2 rb1   rb1   rb  rb   sky130_fd_pr__pfet_01v8_lvt  W=10   L=0.5  m=2   mult=2
XMRB3 rb1   rb1   vss vss  sky130_fd_pr__nfet_01v8_lvt  W=10   L=1    m=1   mult=1
XRRA  ra    vref  vss      sky130_fd_pr__res_xhigh_po_0p35  L=175
XRRB  vref  rb    vss      sky130_fd_pr__res_xhigh_po_0p35  L=175

* ------------------------------------------------------------------------------
* Return-node buffer: level servo
* ------------------------------------------------------------------------------

XMV1  xa    vref  tv  vss  sky130_fd_pr__nfet_01v8_lvt  W=10   L=2    m=8   mult=8
XMV2  va    vr    tv  vss  sky130_fd_pr__nfet_01v8_lvt  W=10   L=2    m=8   mult=8
XMV3  tv    nb    vss vss  sky130_fd_pr__nfet_01v8_lvt  W=10   L=4    m=1   mult=1
XMV4  xa    xa    vdd vdd  sky130_fd_pr__pfet_01v8_lvt  W=10   L=8    m=4   mult=4
XMV5  va    xa    vdd vdd  sky130_fd_pr__pfet_01v8_lvt  W=10   L=8    m=4   mult=4
XMCV  vss   va    vss vss  sky130_fd_pr__nfet_01v8_lvt  W=10   L=10   m=1   mult=1

* ------------------------------------------------------------------------------
* Return-node buffer: flipped voltage follower
* ------------------------------------------------------------------------------

XMV6  x     va    vr  vr   sky130_fd_pr__nfet_01v8_lvt  W=10   L=0.5  m=2   mult=2
XMV7  x     ibias vdd vdd  sky130_fd_pr__pfet_01v8_lvt  W=15   L=4    m=4   mult=4
XMV8  vdd   x     y   vss  sky130_fd_pr__nfet_01v8_lvt  W=10   L=0.5  m=2   mult=2
XMV9  y     nb    vss vss  sky130_fd_pr__nfet_01v8_lvt  W=10   L=4    m=1   mult=1
XMV10 vr    y     vss vss  sky130_fd_pr__nfet_01v8_lvt  W=4    L=0.5  m=4   mult=4
XMV11 vr    ibias vdd vdd  sky130_fd_pr__pfet_01v8_lvt  W=20   L=4    m=6   mult=6

* ------------------------------------------------------------------------------
* Return-node snubber
* ------------------------------------------------------------------------------

* Damps the follower's inductive output above its crossover, so that a bit-line
* capacitance at in cannot ring with the input stage.

XRS   vr    vs    vss      sky130_fd_pr__res_high_po_0p35  L=2
XMCR  vss   vs    vss vss  sky130_fd_pr__nfet_01v8_lvt  W=10   L=10   m=6   mult=6

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------

XGM   vdd   vss   z   vcm outp outn ibg  coa_gm

* ------------------------------------------------------------------------------
* Ideal wells and difference loop
* ------------------------------------------------------------------------------

vam6  v6    vr    0
vam8  vr    v8    0
fd6   0     vd    vam6  {kk}
fd8   vd    0     vam8  {kk}
cd    vd    0     1n
rd    vd    0     1e12
vc    vc    0     0
bwp   wp    0     v = v(vdd) - v(vc) + v(vd)
bwn   wn    0     v = v(vc) + v(vd)

.ends coa
