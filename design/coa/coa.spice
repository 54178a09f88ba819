* ==============================================================================
* coa.spice           Current-mode op amp with the loop-gain servo
* ==============================================================================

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

* A quarter of the chain fingers are the diodes at g5 and g7; the other three
* quarters draw the chain current from sn and deliver it to sp, where the
* servo senses it. Both sense drains are held at the diode drains, so the
* split stays at one quarter in and out of saturation.

XM1   g5    ibias vdd vdd  sky130_fd_pr__pfet_01v8_lvt  W=10   L=4    m=1   mult=1
XM2   g5    g5    m   vr   sky130_fd_pr__nfet_01v8_lvt  W=10   L=1    m=2   mult=2
XM2B  sn    g5    m   vr   sky130_fd_pr__nfet_01v8_lvt  W=10   L=1    m=6   mult=6
XM3   g7    g7    m   vr   sky130_fd_pr__pfet_01v8_lvt  W=10   L=0.5  m=4   mult=4
XM3B  sp    g7    m   vr   sky130_fd_pr__pfet_01v8_lvt  W=10   L=0.5  m=12  mult=12
XM4   g7    nb    vss vss  sky130_fd_pr__nfet_01v8_lvt  W=5    L=4    m=1   mult=1

* ------------------------------------------------------------------------------
* Followers and feedback diodes
* ------------------------------------------------------------------------------

XM5   d5    g5    in  vr   sky130_fd_pr__nfet_01v8_lvt  W=10   L=1    m=8   mult=8
XM6   g5    g5    vr  vr   sky130_fd_pr__nfet_01v8_lvt  W=10   L=1    m=8   mult=8
XMD5  vr    vr    vr  vr   sky130_fd_pr__nfet_01v8_lvt  W=10   L=1    m=1   mult=1
XMD6  vr    vr    vr  vr   sky130_fd_pr__nfet_01v8_lvt  W=10   L=1    m=1   mult=1
XM7   d7    g7    in  vr   sky130_fd_pr__pfet_01v8_lvt  W=10   L=0.5  m=16  mult=16
XM8   g7    g7    vr  vr   sky130_fd_pr__pfet_01v8_lvt  W=10   L=0.5  m=16  mult=16
XMD7  vr    vr    vr  vr   sky130_fd_pr__pfet_01v8_lvt  W=10   L=0.5  m=1   mult=1
XMD8  vr    vr    vr  vr   sky130_fd_pr__pfet_01v8_lvt  W=10   L=0.5  m=1   mult=1

* ------------------------------------------------------------------------------
* Mirrors, M10 and M13 at 0.7 in wells of their own
* ------------------------------------------------------------------------------

XM9   d5    d5    vdd vdd  sky130_fd_pr__pfet_01v8_lvt  W=4    L=0.5  m=20  mult=20
XM10  g5    d5    vdd wp   sky130_fd_pr__pfet_01v8_lvt  W=4    L=0.5  m=14  mult=14
XM11  s15   d5    vdd vdd  sky130_fd_pr__pfet_01v8_lvt  W=4    L=0.5  m=20  mult=20
XMD9  vdd   vdd   vdd vdd  sky130_fd_pr__pfet_01v8_lvt  W=4    L=0.5  m=1   mult=1
XMD10 vdd   vdd   vdd vdd  sky130_fd_pr__pfet_01v8_lvt  W=4    L=0.5  m=1   mult=1
XM12  d7    d7    vss vss  sky130_fd_pr__nfet_01v8_lvt  W=2    L=1    m=20  mult=20
XM13  g7    d7    vss wn   sky130_fd_pr__nfet_01v8_lvt  W=2    L=1    m=14  mult=14
XM14  s16   d7    vss vss  sky130_fd_pr__nfet_01v8_lvt  W=2    L=1    m=20  mult=20
XMD11 vss   vss   vss vss  sky130_fd_pr__nfet_01v8_lvt  W=2    L=1    m=1   mult=1
XMD12 vss   vss   vss vss  sky130_fd_pr__nfet_01v8_lvt  W=2    L=1    m=1   mult=1

* ------------------------------------------------------------------------------
* Loop-gain servo: drains of the sense fingers held at g5 and g7
* ------------------------------------------------------------------------------

XMN1  n1    sn    nt  vss  sky130_fd_pr__nfet_01v8_lvt  W=4    L=2    m=1   mult=1
XMN2  sg    g5    nt  vss  sky130_fd_pr__nfet_01v8_lvt  W=4    L=2    m=1   mult=1
XMN3  n1    n1    vdd vdd  sky130_fd_pr__pfet_01v8_lvt  W=4    L=2    m=1   mult=1
XMN4  sg    n1    vdd vdd  sky130_fd_pr__pfet_01v8_lvt  W=4    L=2    m=1   mult=1
XMN5  nt    nb    vss vss  sky130_fd_pr__nfet_01v8_lvt  W=0.5  L=4    m=1   mult=1
XMP1  p1    sp    pt  vdd  sky130_fd_pr__pfet_01v8_lvt  W=4    L=2    m=1   mult=1
XMP2  sq    g7    pt  vdd  sky130_fd_pr__pfet_01v8_lvt  W=4    L=2    m=1   mult=1
XMP3  p1    p1    vss vss  sky130_fd_pr__nfet_01v8_lvt  W=4    L=2    m=1   mult=1
XMP4  sq    p1    vss vss  sky130_fd_pr__nfet_01v8_lvt  W=4    L=2    m=1   mult=1
XMP5  pt    ibias vdd vdd  sky130_fd_pr__pfet_01v8_lvt  W=1    L=4    m=1   mult=1
XMSP  sp    sq    vss vss  sky130_fd_pr__nfet_01v8_lvt  W=10   L=1    m=4   mult=4

* Each hold loop has two high-impedance nodes, the OTA output and the sense
* drain, so each gets a Miller capacitor across its output device: about
* 80 degrees of margin near 200 kHz, and 400 fF more at sn changes nothing.

XCHN  sg    sn    sky130_fd_pr__cap_mim_m3_1  W=12  L=12  MF=1
XCHP  sq    sp    sky130_fd_pr__cap_mim_m3_1  W=12  L=12  MF=1

* ------------------------------------------------------------------------------
* Loop-gain servo: sense and reference diodes
* ------------------------------------------------------------------------------

* MS1 carries the sensed chain current on eight fingers and MS2 the reference
* of about 0.55 uA on one. The servo sets their gate voltages equal, which
* puts the sensed current at about eight times I1.

XMS1  sn    sg    vdd vdd  sky130_fd_pr__pfet_01v8_lvt  W=10   L=1    m=8   mult=8
XMS2  sr    sr    vdd vdd  sky130_fd_pr__pfet_01v8_lvt  W=10   L=1    m=1   mult=1
XMS3  sr    nb    vss vss  sky130_fd_pr__nfet_01v8_lvt  W=5.5  L=4    m=1   mult=1

* ------------------------------------------------------------------------------
* Loop-gain servo: integrator
* ------------------------------------------------------------------------------

XMO1  o1    sg    so  vss  sky130_fd_pr__nfet_01v8_lvt  W=4    L=4    m=2   mult=2
XMO2  o2    sr    so  vss  sky130_fd_pr__nfet_01v8_lvt  W=4    L=4    m=2   mult=2
XMO5  so    nb    vss vss  sky130_fd_pr__nfet_01v8_lvt  W=0.5  L=4    m=1   mult=1
XMO3  o1    o1    vdd vdd  sky130_fd_pr__pfet_01v8_lvt  W=4    L=4    m=2   mult=2
XMO4  sv    o1    vdd vdd  sky130_fd_pr__pfet_01v8_lvt  W=4    L=4    m=2   mult=2
XMO6  o2    o2    vdd vdd  sky130_fd_pr__pfet_01v8_lvt  W=4    L=4    m=2   mult=2
XMO7  o3    o2    vdd vdd  sky130_fd_pr__pfet_01v8_lvt  W=4    L=4    m=2   mult=2
XMO8  o3    o3    vss vss  sky130_fd_pr__nfet_01v8_lvt  W=4    L=4    m=1   mult=1
XMO9  sv    o3    vss vss  sky130_fd_pr__nfet_01v8_lvt  W=4    L=4    m=1   mult=1
XMCS  vss   sv    vss vss  sky130_fd_pr__nfet_01v8_lvt  W=10   L=10   m=6   mult=6

* ------------------------------------------------------------------------------
* Loop-gain servo: well driver
* ------------------------------------------------------------------------------

* The degenerated pair turns sv into a current of 0 to 0.3 uA, mirrored into
* Rn from the p-well of M13 and into Rp to the n-well of M10, so neither
* forward bias can pass It times R. The resistor ratio sets the ratio of the
* two biases, which takes the place of a loop on the return-node current.

XMW1  wd    sv    wa  vss  sky130_fd_pr__nfet_01v8_lvt  W=2    L=2    m=1   mult=1
XMW2  vdd   vr    wb  vss  sky130_fd_pr__nfet_01v8_lvt  W=2    L=2    m=1   mult=1
XMW5  wa    nb    vss vss  sky130_fd_pr__nfet_01v8_lvt  W=1.5  L=4    m=1   mult=1
XMW6  wb    nb    vss vss  sky130_fd_pr__nfet_01v8_lvt  W=1.5  L=4    m=1   mult=1
XRW   wa    wb    vss      sky130_fd_pr__res_xhigh_po_0p35  L=280
XMW3  wd    wd    vdd vdd  sky130_fd_pr__pfet_01v8_lvt  W=16   L=16   m=1   mult=1
XMW4  wn    wd    vdd vdd  sky130_fd_pr__pfet_01v8_lvt  W=16   L=16   m=1   mult=1
XMW7  wq    wd    vdd vdd  sky130_fd_pr__pfet_01v8_lvt  W=16   L=16   m=1   mult=1
XMW8  wq    wq    vss vss  sky130_fd_pr__nfet_01v8_lvt  W=16   L=16   m=1   mult=1
XMW9  wp    wq    vss vss  sky130_fd_pr__nfet_01v8_lvt  W=16   L=16   m=1   mult=1
XRN   wn    vss   vss      sky130_fd_pr__res_xhigh_po_0p35  L=160
XRP   vdd   wp    vss      sky130_fd_pr__res_xhigh_po_0p35  L=133

* ------------------------------------------------------------------------------
* Well capacitors, over 20 times the gate-to-well capacitance
* ------------------------------------------------------------------------------

XCWP  wp    vdd   sky130_fd_pr__cap_mim_m3_1  W=26  L=26  MF=1
XCWN  wn    vss   sky130_fd_pr__cap_mim_m3_1  W=19  L=19  MF=1

* ------------------------------------------------------------------------------
* Transimpedance node and compensation
* ------------------------------------------------------------------------------

XM15  z     pcas  s15 vdd  sky130_fd_pr__pfet_01v8_lvt  W=10   L=6    m=12  mult=12
XM16  z     ncas  s16 vss  sky130_fd_pr__nfet_01v8_lvt  W=10   L=6    m=6   mult=6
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

.ends coa
