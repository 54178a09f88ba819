# ==============================================================================
# design.py           Sizing procedure of the amplifier coa
# ==============================================================================

import json
import os
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from recamp import ROOT, equations, gmid, placement
from recamp.kit import corners

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
MIM = "sky130_fd_pr__cap_mim_m3_1"
XHIGH = "sky130_fd_pr__res_xhigh_po_0p35"
HIGH = "sky130_fd_pr__res_high_po_0p35"

SIZING = ROOT / "build/sizing/coa.json"
NETLISTS = {"coa": ROOT / "design/coa/coa.spice", "coa_gm": ROOT / "design/coa/coa_gm.spice"}
GENERATOR = "python -m recamp netlist"


class DesignError(RuntimeError):
    """The procedure cannot meet a requirement, or a sizing file is unusable."""


# ------------------------------------------------------------------------------
# Specification and budgets
# ------------------------------------------------------------------------------

IBIAS = 1e-6               # reference current at ibias, drawn from the pin

# Quiescent budget at tt (A) of the output stage; the input stage's current
# follows from the servo's set point
BUDGET = {
    "tail":       8e-6,
    "outputs":    24e-6,
}

# Loop gain of the input stage: the servo's set point, the floor of the
# zero-bias gain that the M10 fault must reach, and its factor. The set point
# is the highest G that leaves 4 sigma of mismatch and the stage model's 2%
# under 1, (1 - 4 sigma) / 1.02, rounded down to two digits; the 1 kohm row
# asks only for G over about 0.78.
G_SET = 0.92
G_SIGMA = 0.012            # sigma of G over mismatch (tt_mm, design review F2)
G_FAULT_FLOOR = 1.05
FAULT_FACTOR = 2.5

# Forward bias of the feedback wells that the servo may use at any corner,
# inside the project row servo_range (0.02 to 0.28 V): 20 mV to spare at the
# top, and 30 mV at the bottom, where the model's bias is least certain
BIAS_LOW = 0.05
BIAS_HIGH = 0.26

# Offset budget: systematic within 1 mV at every corner, sigma at most 1.2 mV
OFFSET_SYSTEMATIC = 1e-3
OFFSET_SIGMA = 1.2e-3

# Output stage: current gain K of equation (5)
K_MIRROR = 3

# Resistors of the well driver (xhigh_po, L in um) set the ratio of the two
# forward biases, trimmed to centre the systematic offset over the corners
RN_LENGTH = 158
RP_LENGTH = 150.3


# ------------------------------------------------------------------------------
# Schematic template
# ------------------------------------------------------------------------------

# Each section holds its title, an optional comment and its element lines.
# Sizes that the procedure chooses are written {name} and filled from the
# sizing; every other value is a fixed choice of the topology (bias lengths,
# dummies, capacitor and resistor sizes set by the servo's dynamics).

COA_PORTS = "vdd vss in outp outn ibias vref"
COA_GM_PORTS = "vdd vss inp inm outp outn ibg"

COA = [
    ("Bias from the reference current", None, """
XMB1  ibias ibias vdd vdd  pfet W=20   L=4    m=1
XMB2  nb    ibias vdd vdd  pfet W=20   L=4    m=1
XMB3  nb    nb    vss vss  nfet W=10   L=4    m=1
XMB4  ibg   nb    vss vss  nfet W=10   L=4    m=1
XMB5  vcm   ibias vdd vdd  pfet W=10   L=4    m=1
XMB6  vcm   vcm   vss vss  nfet W=7    L=1    m=1
XMB7  pcas  pcas  vdd vdd  pfet W=0.5  L=4    m=1
XMB8  pcas  nb    vss vss  nfet W=5    L=4    m=1
XMB9  ncas  ibias vdd vdd  pfet W=10   L=4    m=1
XMB10 ncas  ncas  vss vss  nfet W=0.5  L=6    m=1
"""),
    ("Class AB chain", """
A quarter of the chain fingers are the diodes at g5 and g7; the other three
quarters draw the chain current from sn and deliver it to sp, where the
servo senses it. Both sense drains are held at the diode drains, so the
split stays at one quarter in and out of saturation.
""", """
XM1   g5    ibias vdd vdd  pfet W={w_m1}   L=4    m=1
XM2   g5    g5    m   vr   nfet W={w_n}   L={l_n}    m={chain_n}
XM2B  sn    g5    m   vr   nfet W={w_n}   L={l_n}    m={sense_n}
XM3   g7    g7    m   vr   pfet W={w_p}   L={l_p}  m={chain_p}
XM3B  sp    g7    m   vr   pfet W={w_p}   L={l_p}  m={sense_p}
XM4   g7    nb    vss vss  nfet W={w_m4}    L=4    m=1
"""),
    ("Followers and feedback diodes", None, """
XM5   d5    g5    in  vr   nfet W={w_n}  L={l_n}    m={follower_n}
XM6   g5    g5    vr  vr   nfet W={w_n}  L={l_n}    m={follower_n}
XMD5  vr    vr    vr  vr   nfet W={w_n}  L={l_n}    m=1
XMD6  vr    vr    vr  vr   nfet W={w_n}  L={l_n}    m=1
XM7   d7    g7    in  vr   pfet W={w_p}  L={l_p}  m={follower_p}
XM8   g7    g7    vr  vr   pfet W={w_p}  L={l_p}  m={follower_p}
XMD7  vr    vr    vr  vr   pfet W={w_p}  L={l_p}  m=1
XMD8  vr    vr    vr  vr   pfet W={w_p}  L={l_p}  m=1
"""),
    ("Mirrors, M10 and M13 in wells of their own", """
The dummies in the wells of M10 and M13 sit on the well itself: tied to vdd
or vss, their junctions would be forward-biased by the servo and load the
well, which moved the offset at ss_hot (doc/coa_layout.rst, section 1.1).
""", """
XM9   d5    d5    vdd vdd  pfet W={w_pm}    L={l_pm}  m={mirror_p}
XM10  g5    d5    vdd wp   pfet W={w_pm}    L={l_pm}  m={feedback_p}
XM11  s15   d5    vdd vdd  pfet W={w_pm}    L={l_pm}  m={mirror_p}
XMD9  vdd   vdd   vdd vdd  pfet W={w_pm}    L={l_pm}  m=1
XMD10 vdd   vdd   vdd vdd  pfet W={w_pm}    L={l_pm}  m=1
XM12  d7    d7    vss vss  nfet W={w_nm}    L={l_nm}    m={mirror_n}
XM13  g7    d7    vss wn   nfet W={w_nm}    L={l_nm}    m={feedback_n}
XM14  s16   d7    vss vss  nfet W={w_nm}    L={l_nm}    m={mirror_n}
XMD11 vss   vss   vss vss  nfet W={w_nm}    L={l_nm}    m=1
XMD12 vss   vss   vss vss  nfet W={w_nm}    L={l_nm}    m=1
XMD13 wp    wp    wp  wp   pfet W={w_pm}    L={l_pm}  m=1
XMD14 wp    wp    wp  wp   pfet W={w_pm}    L={l_pm}  m=1
XMD15 wn    wn    wn  wn   nfet W={w_nm}    L={l_nm}    m=1
XMD16 wn    wn    wn  wn   nfet W={w_nm}    L={l_nm}    m=1
"""),
    ("Loop-gain servo: drains of the sense fingers held at g5 and g7", """
Each hold loop has two high-impedance nodes, the OTA output and the sense
drain, so each gets a Miller capacitor across its output device: about
80 degrees of margin near 200 kHz, and 400 fF more at sn changes nothing.
""", """
XMN1  n1    sn    nt  vss  nfet W=4    L=2    m=1
XMN2  sg    g5    nt  vss  nfet W=4    L=2    m=1
XMN3  n1    n1    vdd vdd  pfet W=4    L=2    m=1
XMN4  sg    n1    vdd vdd  pfet W=4    L=2    m=1
XMN5  nt    nb    vss vss  nfet W=0.5  L=4    m=1
XMP1  p1    sp    pt  vdd  pfet W=4    L=2    m=1
XMP2  sq    g7    pt  vdd  pfet W=4    L=2    m=1
XMP3  p1    p1    vss vss  nfet W=4    L=2    m=1
XMP4  sq    p1    vss vss  nfet W=4    L=2    m=1
XMP5  pt    ibias vdd vdd  pfet W=1    L=4    m=1
XMSP  sp    sq    vss vss  nfet W=10   L=1    m=4
XCHN  sg    sn    mim W=12  L=12  MF=1
XCHP  sq    sp    mim W=12  L=12  MF=1
"""),
    ("Loop-gain servo: sense and reference diodes", """
MS1 carries the sensed chain current and MS2 the reference from MS3 on one
finger. The servo sets their gate voltages equal, which puts the sensed
current at the finger ratio times the reference: the set point of G.
""", """
XMS1  sn    sg    vdd vdd  pfet W=10   L=1    m={sense_ratio}
XMS2  sr    sr    vdd vdd  pfet W=10   L=1    m=1
XMS3  sr    nb    vss vss  nfet W={w_ms3}  L=4    m=1
"""),
    ("Loop-gain servo: integrator", """
The integrating capacitor is split: four fingers from sv to vss and two from
sv to vdd. The supply ramp then lifts sv to about a third of vdd, near the
lower edge of the well driver's range, where it starts at zero bias without
slewing up from ground first; with MO5 at 75 nA the servo settles in 58 to
84 us at the seven locked corners after extraction, against up to 190 us
with the whole capacitor on vss and 50 nA on the schematic ("Current-mode
amplifier coa with the loop-gain servo", section 7.3).
""", """
XMO1  o1    sg    so  vss  nfet W=4    L=4    m=2
XMO2  o2    sr    so  vss  nfet W=4    L=4    m=2
XMO5  so    nb    vss vss  nfet W=0.75 L=4    m=1
XMO3  o1    o1    vdd vdd  pfet W=4    L=4    m=2
XMO4  sv    o1    vdd vdd  pfet W=4    L=4    m=2
XMO6  o2    o2    vdd vdd  pfet W=4    L=4    m=2
XMO7  o3    o2    vdd vdd  pfet W=4    L=4    m=2
XMO8  o3    o3    vss vss  nfet W=4    L=4    m=1
XMO9  sv    o3    vss vss  nfet W=4    L=4    m=1
XMCS  vss   sv    vss vss  nfet W=10   L=10   m=4
XMCU  vdd   sv    vdd vdd  pfet W=10   L=10   m=2
"""),
    ("Loop-gain servo: well driver", """
The degenerated pair turns sv into a current of 0 to 0.3 uA, mirrored into
Rn from the p-well of M13 and into Rp to the n-well of M10, so neither
forward bias can pass It times R. The resistor ratio sets the ratio of the
two biases. RW is a high_po resistor, whose model is linear: the kit's
xhigh_po model turns negative above about 230 V across each 20 um leg, and
with RW drawn in xhigh_po the extracted cell had DC solutions with nodes of
RW at hundreds to thousands of volts, which pulled the pair's nodes outside
the rails and forward-biased the wells, up to 0.93 and 0.76 V at 679 uA
(design review T4, and its review of the servo change, R2).
""", """
XMW1  wd    sv    wa  vss  nfet W=2    L=2    m=1
XMW2  vdd   vr    wb  vss  nfet W=2    L=2    m=1
XMW5  wa    nb    vss vss  nfet W=1.5  L=4    m=1
XMW6  wb    nb    vss vss  nfet W=1.5  L=4    m=1
XRW   wa    wb    vss      high L=2075
XMW3  wd    wd    vdd vdd  pfet W=16   L=16   m={driver_mirror}
XMW4  wn    wd    vdd vdd  pfet W=16   L=16   m={driver_mirror}
XMW7  wq    wd    vdd vdd  pfet W=16   L=16   m={driver_mirror}
XMW8  wq    wq    vss vss  nfet W=16   L=16   m={driver_mirror}
XMW9  wp    wq    vss vss  nfet W=16   L=16   m={driver_mirror}
XRN   wn    vss   vss      xhigh L={rn_length}
XRP   vdd   wp    vss      xhigh L={rp_length}
"""),
    ("Well capacitors, over 20 times the gate-to-well capacitance", None, """
XCWP  wp    vdd   mim W={cwp_side}  L={cwp_side}  MF=1
XCWN  wn    vss   mim W={cwn_side}  L={cwn_side}  MF=1
"""),
    ("Transimpedance node and compensation", None, """
XM15  z     pcas  s15 vdd  pfet W=10   L=6    m=12
XM16  z     ncas  s16 vss  nfet W=10   L=6    m=6
XM17  cc    vdd   z   vss  nfet W=2    L=0.5  m=1
XCC   cc    vss   mim W={cc_side}  L={cc_side}  MF=1
"""),
    ("Window midpoint reference", """
Each diode is a finger replica of M9, M5, M7 or M12 at about their current
density, so vref sits where the drain voltages of the followers and the
mirrors balance.
""", """
XMRA1 ra1   ra1   vdd vdd  pfet W={w_pm}   L={l_pm}  m=4
XMRA2 ra1   ra1   ra  ra   nfet W={w_n}   L={l_n}    m=1
XMRA3 ra    nb    vss vss  nfet W=10   L=4    m=1
XMRB1 rb    ibias vdd vdd  pfet W=20   L=4    m=1
XMRB2 rb1   rb1   rb  rb   pfet W={w_p}   L={l_p}  m=2
XMRB3 rb1   rb1   vss vss  nfet W={w_rb3}   L={l_nm}    m=2
XRRA  ra    vref  vss      xhigh L=175
XRRB  vref  rb    vss      xhigh L=175
"""),
    ("Return-node buffer: level servo", """
The pair is cascoded from a diode on its tail, so its two drains sit at one
voltage whatever va does; uncascoded, va and xa differed by up to 0.44 V and
put up to 5 mV of offset on vr.
""", """
XMV1  xa1   vref  tv  vss  nfet W=10   L=2    m={buffer_pair}
XMV2  va1   vr    tv  vss  nfet W=10   L=2    m={buffer_pair}
XMD17 vss   vss   vss vss  nfet W=10   L=2    m=1
XMD18 vss   vss   vss vss  nfet W=10   L=2    m=1
XMVC1 xa    vc    xa1 vss  nfet W=10   L=1    m=4
XMVC2 va    vc    va1 vss  nfet W=10   L=1    m=4
XMVB1 vc    ibias vdd vdd  pfet W=2    L=4    m=1
XMVB2 vc    vc    tv  vss  nfet W=1    L=4    m=1
XMV3  tv    nb    vss vss  nfet W=10   L=4    m=1
XMV4  xa    xa    vdd vdd  pfet W=10   L=8    m={buffer_load}
XMV5  va    xa    vdd vdd  pfet W=10   L=8    m={buffer_load}
XMCV  vss   va    vss vss  nfet W=10   L=10   m=1
"""),
    ("Return-node buffer: flipped voltage follower", None, """
XMV6  x     va    vr  vr   nfet W=10   L=0.5  m=2
XMV7  x     ibias vdd vdd  pfet W=15   L=4    m=4
XMV8  vdd   x     y   vss  nfet W=10   L=0.5  m=2
XMV9  y     nb    vss vss  nfet W=10   L=4    m=1
XMV10 vr    y     vss vss  nfet W=4    L=0.5  m=4
XMV11 vr    ibias vdd vdd  pfet W=20   L=4    m=6
"""),
    ("Return-node snubber", """
Damps the follower's inductive output above its crossover, so that a bit-line
capacitance at in cannot ring with the input stage.
""", """
XRS   vr    vs    vss      high L=2
XMCR  vss   vs    vss vss  nfet W=10   L=10   m=6
"""),
    ("Output stage", None, """
XGM   vdd   vss   z   vcm outp outn ibg  coa_gm
"""),
]

COA_GM = [
    ("Bias", None, """
XM18  ibg  ibg  vdd  vdd  pfet W=5    L=1    m=2
XM21  nbg  ibg  vdd  vdd  pfet W=5    L=1    m=1
XM36  nbg  nbg  vss  vss  nfet W=5    L=1    m=1
XM20  pcg  nbg  vss  vss  nfet W=5    L=1    m=1
XM19  pcg  pcg  vdd  vdd  pfet W=1    L=2    m=1
XM37  ncg  ibg  vdd  vdd  pfet W=5    L=1    m=1
XM38  ncg  ncg  vss  vss  nfet W=0.5  L=4    m=1
"""),
    ("Tail", None, """
XM24  t1   ibg  vdd  vdd  pfet W=10   L=1    m={tail}
XM25  t    pcg  t1   vdd  pfet W=10   L=0.5  m=4
"""),
    ("Input pair", None, """
XM22  d22  inp  t    t    pfet W=10   L=0.5  m={pair}
XM23  d23  inm  t    t    pfet W=10   L=0.5  m={pair}
XMD1  t    t    t    t    pfet W=10   L=0.5  m=1
XMD2  t    t    t    t    pfet W=10   L=0.5  m=1
"""),
    ("Current mirrors, K = 3", None, """
XM26  d22  d22  vss  vss  nfet W=5    L=1    m={k_in}
XM27  x27  d22  vss  vss  nfet W=5    L=1    m={k_out}
XM28  d23  d23  vss  vss  nfet W=5    L=1    m={k_in}
XM29  x29  d23  vss  vss  nfet W=5    L=1    m={k_out}
XMD3  vss  vss  vss  vss  nfet W=5    L=1    m=1
XMD4  vss  vss  vss  vss  nfet W=5    L=1    m=1
XM34  outn ncg  x27  vss  nfet W=10   L=0.5  m=2
XM35  outp ncg  x29  vss  nfet W=10   L=0.5  m=2
"""),
    ("Output sources", None, """
XM30  x30  ibg  vdd  vdd  pfet W=10   L=1    m={source}
XM31  x31  ibg  vdd  vdd  pfet W=10   L=1    m={source}
XM32  outn pcg  x30  vdd  pfet W=10   L=0.5  m=6
XM33  outp pcg  x31  vdd  pfet W=10   L=0.5  m=6
"""),
]

MODELS = {"nfet": NFET, "pfet": PFET, "mim": MIM, "xhigh": XHIGH, "high": HIGH}


# ------------------------------------------------------------------------------
# Device tables
# ------------------------------------------------------------------------------

# The lvt models are binned in W at 1, 3, 5 and 7 um. The 10 um tables hold
# for fingers of 7 um and more, the 6 um tables for 5 to 7 um.
BINS = ((7.0, None), (5.0, 6.0))


class Tables:
    """The gm/ID tables of both lvt devices at every locked corner, and at
    further points whose entry names the table corner they use."""

    def __init__(self, folder=gmid.TABLES, points=None):
        self.folder = Path(folder)
        self.corners = dict(corners(), **(points or {}))
        self._tables = {}

    def __call__(self, model, corner, finger=None):
        """The table of a model at a corner, at the finger width where the
        device is swept at that width (the kit bins its models in W)."""
        name = MODELS.get(model, model)
        if finger is not None and name in (NFET, PFET):
            width = next((table for low, table in BINS if finger >= low - 1e-9), "none")
            if width == "none" or (width and f"{name}_w{width:g}" not in gmid.DEVICES):
                raise DesignError(f"no table of {name} in the bin of {finger:g} um fingers")
            if width:
                name = f"{name}_w{width:g}"
        corner = self.corners.get(corner, {}).get("table", corner)
        key = (name, corner)
        if key not in self._tables:
            self._tables[key] = gmid.load(name, corner, self.folder)
        return self._tables[key]


@dataclass
class Fet:
    """One transistor of the stage model: table, L, total width (um) and a
    threshold shift (V, raising |VT|) for mismatch sensitivities."""
    model: str
    l: float
    w: float
    shift: float = 0.0
    finger: float = None

    def at(self, tables, corner, vgs, vds, vsb=0.0):
        table = tables(self.model, corner, self.finger)
        point = table.point(self.l, vds, vsb, vgs=vgs - self.shift)
        return {name: (value * self.w if name.endswith("_w") else value)
                for name, value in point.items()}

    def current(self, tables, corner, vgs, vds, vsb=0.0):
        table = tables(self.model, corner, self.finger)
        return table.current(self.l, vds, vsb, vgs - self.shift) * self.w

    def vgs_for(self, tables, corner, current, vds=None, vsb=0.0):
        """VGS at which the device carries current; a diode when vds is None."""
        from scipy.optimize import brentq

        def excess(vgs):
            return self.current(tables, corner, vgs, vgs if vds is None else vds, vsb) - current
        return brentq(excess, 0.01, 1.3, xtol=1e-7)


# ------------------------------------------------------------------------------
# Operating point of the input stage
# ------------------------------------------------------------------------------

XHIGH_SHEET = 2000.0       # ohm per square of xhigh_po, nominal
XHIGH_WIDTH = 0.35

NODES = ["g5", "g7", "m", "d5", "d7", "in"]


def stage_devices(values):
    v = values
    return {
        "M2":  Fet("nfet", v["l_n"], v["w_n"] * v["chain_n"], finger=v["w_n"]),
        "M2B": Fet("nfet", v["l_n"], v["w_n"] * v["sense_n"], finger=v["w_n"]),
        "M5":  Fet("nfet", v["l_n"], v["w_n"] * v["follower_n"], finger=v["w_n"]),
        "M6":  Fet("nfet", v["l_n"], v["w_n"] * v["follower_n"], finger=v["w_n"]),
        "M3":  Fet("pfet", v["l_p"], v["w_p"] * v["chain_p"], finger=v["w_p"]),
        "M3B": Fet("pfet", v["l_p"], v["w_p"] * v["sense_p"], finger=v["w_p"]),
        "M7":  Fet("pfet", v["l_p"], v["w_p"] * v["follower_p"], finger=v["w_p"]),
        "M8":  Fet("pfet", v["l_p"], v["w_p"] * v["follower_p"], finger=v["w_p"]),
        "M9":  Fet("pfet", v["l_pm"], v["w_pm"] * v["mirror_p"], finger=v["w_pm"]),
        "M10": Fet("pfet", v["l_pm"], v["w_pm"] * v["feedback_p"], finger=v["w_pm"]),
        "M12": Fet("nfet", v["l_nm"], v["w_nm"] * v["mirror_n"], finger=v["w_nm"]),
        "M13": Fet("nfet", v["l_nm"], v["w_nm"] * v["feedback_n"], finger=v["w_nm"]),
        "MS1": Fet("pfet", 1.0, 10 * v["sense_ratio"], finger=10),
        "MS2": Fet("pfet", 1.0, 10.0, finger=10),
    }


def reference_level(tables, corner, vdd, values):
    """vref, the midpoint of the two stacks of the window reference."""
    v = values
    pfet_a = Fet("pfet", v["l_pm"], 4 * v["w_pm"], finger=v["w_pm"])
    nfet_a = Fet("nfet", v["l_n"], v["w_n"], finger=v["w_n"])
    pfet_b = Fet("pfet", v["l_p"], 2 * v["w_p"], finger=v["w_p"])
    nfet_b = Fet("nfet", v["l_nm"], 2 * v["w_rb3"], finger=v["w_rb3"])
    resistance = 175 / XHIGH_WIDTH * XHIGH_SHEET
    divider = 0.0
    for _ in range(4):
        current_a = IBIAS + divider
        current_b = IBIAS + divider
        ra = (vdd - pfet_a.vgs_for(tables, corner, current_a)
              - nfet_a.vgs_for(tables, corner, current_a))
        rb = pfet_b.vgs_for(tables, corner, current_b) + nfet_b.vgs_for(tables, corner, current_b)
        divider = (ra - rb) / (2 * resistance)
    return 0.5 * (ra + rb)


@dataclass
class StagePoint:
    corner: str
    vdd: float
    vr: float
    voltages: dict
    bias_p: float
    bias_n: float
    currents: dict
    small: dict = field(default_factory=dict)

    @property
    def offset(self):
        return self.voltages["in"] - self.vr


class StageModel:
    """DC and small-signal model of the input stage at one corner.

    The servo holds the sensed chain current at sense_ratio times the
    reference; with bias given, the wells sit at that forward bias instead.
    The input carries no current (the outer loop balances z), sn and sp sit
    at g5 and g7, and vr sits at vref."""

    def __init__(self, values, tables, corner, factor10=1.0):
        self.values = values
        self.tables = tables
        self.corner = corner
        self.vdd = float(tables.corners[corner]["vdd"])
        self.devices = stage_devices(values)
        if factor10 != 1.0:
            m10 = self.devices["M10"]
            self.devices["M10"] = Fet(m10.model, m10.l, m10.w * factor10, finger=m10.finger)
        self.i1 = IBIAS * values["w_m1"] / 20
        self.i4 = IBIAS * values["w_m4"] / 10
        self.i_ref = IBIAS * values["w_ms3"] / 10
        self.bias_ratio = values["rn_length"] / values["rp_length"]
        self.vr = reference_level(tables, corner, self.vdd, values)
        self.vsg_ref = self.devices["MS2"].vgs_for(tables, corner, self.i_ref)

    def currents(self, x):
        g5, g7, m, d5, d7, vin, bias = x
        d, t, c, vdd, vr = self.devices, self.tables, self.corner, self.vdd, self.vr
        bias_n = self.bias_ratio * bias
        return {
            "I2":  d["M2"].current(t, c, g5 - m, g5 - m, m - vr),
            "I2B": d["M2B"].current(t, c, g5 - m, g5 - m, m - vr),
            "I3":  d["M3"].current(t, c, m - g7, m - g7, vr - m),
            "I3B": d["M3B"].current(t, c, m - g7, m - g7, vr - m),
            "I5":  d["M5"].current(t, c, g5 - vin, d5 - vin, vin - vr),
            "I6":  d["M6"].current(t, c, g5 - vr, g5 - vr, 0.0),
            "I7":  d["M7"].current(t, c, vin - g7, vin - d7, vr - vin),
            "I8":  d["M8"].current(t, c, vr - g7, vr - g7, 0.0),
            "I9":  d["M9"].current(t, c, vdd - d5, vdd - d5, 0.0),
            "I10": d["M10"].current(t, c, vdd - d5, vdd - g5, -bias),
            "I12": d["M12"].current(t, c, d7, d7, 0.0),
            "I13": d["M13"].current(t, c, d7, g7, -bias_n),
            "IS1": d["MS1"].current(t, c, self.vsg_ref, vdd - g5, 0.0),
        }

    def residuals(self, x, servo):
        i = self.currents(x)
        scale = 1e-6
        rows = [i["I9"] - i["I5"],
                i["I12"] - i["I7"],
                i["I10"] + self.i1 - i["I2"] - i["I6"],
                i["I3"] + i["I8"] - i["I13"] - self.i4,
                i["I2"] + i["I2B"] - i["I3"] - i["I3B"],
                i["I5"] - i["I7"]]
        if servo:
            rows.append(i["I2B"] - i["IS1"])
        return np.array(rows) / scale

    def solve(self, bias=None, guess=None):
        """Operating point with the servo (bias None) or at a fixed bias."""
        servo = bias is None
        vr, vdd = self.vr, self.vdd
        x = np.array(guess if guess is not None else
                     [vr + 0.4, vr - 0.32, vr, vdd - 0.33, 0.44, vr, 0.1])
        if not servo:
            x[6] = bias
        free = 7 if servo else 6
        for _ in range(200):
            f = self._residuals_safe(x, servo)
            if f is None:
                raise DesignError(f"stage model at {self.corner}: start point off the tables")
            if np.max(np.abs(f)) < 1e-6:
                break
            jacobian = np.zeros((len(f), free))
            for k in range(free):
                step = np.zeros(7)
                step[k] = 1e-5
                shifted = self._residuals_safe(x + step, servo)
                if shifted is None:
                    shifted = -self._residuals_safe(x - step, servo) + 2 * f
                jacobian[:, k] = (shifted - f) / 1e-5
            delta = np.linalg.lstsq(jacobian, -f, rcond=None)[0]
            limit = np.max(np.abs(delta)) / 0.05
            if limit > 1:
                delta /= limit
            damping = 1.0
            while damping > 1e-4:
                trial = x.copy()
                trial[:free] += damping * delta
                g = self._residuals_safe(trial, servo)
                if g is not None and np.linalg.norm(g) < np.linalg.norm(f) * (1 - 1e-4 * damping):
                    x = trial
                    break
                damping /= 2
            else:
                break
        f = self.residuals(x, servo)
        if np.max(np.abs(f)) > 1e-4:
            raise DesignError(f"stage model at {self.corner}: no operating point "
                              f"(largest current error {np.max(np.abs(f)):.3g} uA)")
        return self._point(x)

    def _residuals_safe(self, x, servo):
        try:
            return self.residuals(x, servo)
        except (gmid.GridError, ValueError):
            return None

    def _point(self, x):
        g5, g7, m, d5, d7, vin, bias = (float(value) for value in x)
        voltages = dict(zip(NODES, (g5, g7, m, d5, d7, vin)))
        point = StagePoint(self.corner, self.vdd, self.vr, voltages, bias,
                           self.bias_ratio * bias, self.currents(x))
        d, t, c, vdd, vr = self.devices, self.tables, self.corner, self.vdd, self.vr
        point.small = {
            "M2":  d["M2"].at(t, c, g5 - m, g5 - m, m - vr),
            "M2B": d["M2B"].at(t, c, g5 - m, g5 - m, m - vr),
            "M3":  d["M3"].at(t, c, m - g7, m - g7, vr - m),
            "M3B": d["M3B"].at(t, c, m - g7, m - g7, vr - m),
            "M5":  d["M5"].at(t, c, g5 - vin, d5 - vin, vin - vr),
            "M6":  d["M6"].at(t, c, g5 - vr, g5 - vr, 0.0),
            "M7":  d["M7"].at(t, c, vin - g7, vin - d7, vr - vin),
            "M8":  d["M8"].at(t, c, vr - g7, vr - g7, 0.0),
            "M9":  d["M9"].at(t, c, vdd - d5, vdd - d5, 0.0),
            "M10": d["M10"].at(t, c, vdd - d5, vdd - g5, -bias),
            "M12": d["M12"].at(t, c, d7, d7, 0.0),
            "M13": d["M13"].at(t, c, d7, g7, -point.bias_n),
        }
        return point


# ------------------------------------------------------------------------------
# Small-signal model and loop gain
# ------------------------------------------------------------------------------

# The loop gain of record is taken at 100 kHz, in the read band and above the
# servo, as benches/gloop.sp does.
LOOP_FREQUENCY = 1e5


def source_conductance(tables, corner, current, vds, polarity):
    """Output conductance of the long chain sources M1 and M4 (L = 4 um),
    from the gds/ID of the longest swept length, which overstates it."""
    fet = Fet(polarity, 3.0, 1.0)
    vgs = fet.vgs_for(tables, corner, current, vds=max(vds, 0.01))
    point = fet.at(tables, corner, vgs, max(vds, 0.01))
    return point["gds_w"] / point["id_w"] * current


def input_stage(point, model, rv=0.0):
    s = point.small
    v, t, c = point.voltages, model.tables, point.corner
    g5_load = source_conductance(t, c, model.i1, point.vdd - v["g5"], "pfet")
    g7_load = source_conductance(t, c, model.i4, v["g7"], "nfet")
    m9_cgg = s["M9"]["cgg_w"]
    m12_cgg = s["M12"]["cgg_w"]
    return equations.InputStage(
        gm5=s["M5"]["gm_w"], gm6=s["M6"]["gm_w"], gm7=s["M7"]["gm_w"], gm8=s["M8"]["gm_w"],
        gm9=s["M9"]["gm_w"], gm10=s["M10"]["gm_w"], gm12=s["M12"]["gm_w"],
        gm13=s["M13"]["gm_w"], gm2=s["M2"]["gm_w"], gm3=s["M3"]["gm_w"],
        gm2b=s["M2B"]["gm_w"], gm3b=s["M3B"]["gm_w"],
        gmb5=s["M5"]["gmb_w"], gmb7=s["M7"]["gmb_w"],
        gds5=s["M5"]["gds_w"], gds6=s["M6"]["gds_w"], gds7=s["M7"]["gds_w"],
        gds8=s["M8"]["gds_w"], gds9=s["M9"]["gds_w"], gds10=s["M10"]["gds_w"],
        gds12=s["M12"]["gds_w"], gds13=s["M13"]["gds_w"], rv=rv,
        cd5=2 * m9_cgg + s["M10"]["cgg_w"] + s["M5"]["cdd_w"] + s["M9"]["cdd_w"],
        cd7=2 * m12_cgg + s["M13"]["cgg_w"] + s["M7"]["cdd_w"] + s["M12"]["cdd_w"],
        g5_load=g5_load, g7_load=g7_load)


def loop_gain(point, model, frequency=LOOP_FREQUENCY):
    return equations.loop_gains(input_stage(point, model), frequency)


# ------------------------------------------------------------------------------
# Offset over mismatch
# ------------------------------------------------------------------------------

# Devices of the stage model whose threshold mismatch moves the offset, with
# their finger width and the count that makes their area
MISMATCH_DEVICES = ["M2", "M2B", "M3", "M3B", "M5", "M6", "M7", "M8", "M9", "M10",
                    "M12", "M13", "MS1", "MS2"]
SHIFT = 1e-3


def offset_sensitivities(model, point):
    """d(offset)/d(VT) of each device of the stage model, servo closed."""
    guess = [point.voltages[name] for name in NODES] + [point.bias_p]
    base = point.offset
    result = {}
    for name in MISMATCH_DEVICES:
        device = model.devices[name]
        model.devices[name] = Fet(device.model, device.l, device.w, SHIFT, device.finger)
        if name == "MS2":
            model.vsg_ref = model.devices["MS2"].vgs_for(model.tables, model.corner, model.i_ref)
        try:
            shifted = model.solve(guess=guess)
        finally:
            model.devices[name] = device
            if name == "MS2":
                model.vsg_ref = device.vgs_for(model.tables, model.corner, model.i_ref)
        result[name] = (shifted.offset - base) / SHIFT
    return result


# The groups of the offset budget
OFFSET_GROUPS = {
    "input stage": ["M2", "M2B", "M3", "M3B", "M5", "M6", "M7", "M8"],
    "mirrors": ["M9", "M10", "M12", "M13"],
    "servo": ["MS1", "MS2"],
    "return-node buffer": ["MV1, MV2"],
}


def offset_split(parts):
    """Sigma of each group of the offset budget (V), root of summed squares."""
    return {group: math.sqrt(sum(parts[name] ** 2 for name in names))
            for group, names in OFFSET_GROUPS.items()}


def offset_budget(figures):
    """Corners where the offset leaves its budget, with the figure."""
    problems = []
    for corner, f in figures.items():
        if f["sigma"] > OFFSET_SIGMA:
            problems.append(f"sigma {f['sigma'] * 1e3:.2f} mV at {corner}")
        if abs(f["offset"]) > OFFSET_SYSTEMATIC:
            problems.append(f"systematic {f['offset'] * 1e3:+.2f} mV at {corner}")
    return problems


def sigma_vt(tables, corner, fet):
    """Threshold sigma (V) of a device of the stage model from the kit's A_VT."""
    return tables(fet.model, corner, fet.finger).avt / math.sqrt(fet.w * fet.l)


def offset_sigma(model, point, values):
    """Sigma of the offset: the stage model's devices and the return-node
    buffer's pair, one to one. The output mirrors M11 and M14 and the output
    stage are left out."""
    parts = {}
    for name, slope in offset_sensitivities(model, point).items():
        parts[name] = abs(slope) * sigma_vt(model.tables, model.corner, model.devices[name])
    pair = Fet("nfet", 2.0, 10 * values["buffer_pair"])
    parts["MV1, MV2"] = math.sqrt(2) * sigma_vt(model.tables, model.corner, pair)
    return parts


# ------------------------------------------------------------------------------
# Sizing procedure
# ------------------------------------------------------------------------------

# Fixed choices, each with its reason
CHOICES = {
    # Input stage at L = 1 um (nfet) and 0.5 um (pfet): weak inversion at
    # the stage current with gates short enough for the loop pole at g5, g7
    "l_n": 1.0, "l_p": 0.5,
    # Followers and diodes: eight nfet fingers and sixteen pfet fingers, at
    # the finger widths that the offset budget gives (section 3 of the
    # sizing report); the chain follows them
    "follower_n": 8, "follower_p": 16, "w_n": 20, "w_p": 15,
    # Mirrors: the pfets at L = 0.5 um save some 60 mV of VSG9 in the d5
    # stack, the nfets at L = 1 um; 20 fingers of M9 and M12 at 6 um, the
    # width that the offset budget gives. Fingers of 8 um on M9 to M11 made
    # gmin stepping fail in most mismatch samples at ss_cold.
    "l_pm": 0.5, "l_nm": 1.0, "w_pm": 6, "w_nm": 6, "mirror_p": 20, "mirror_n": 20,
    # Reference: MRB3 is the replica of M12 at about its current density, in
    # two fingers, because a 30 um finger leaves the middle of its diffusion
    # over 15 um from the taps (latch-up rule LU.2)
    "w_rb3": 15,
    # Return-node buffer: pair of 10/2 um and load of 10/8 um fingers
    "buffer_pair": 24, "buffer_load": 16,
    # Well driver mirrors, 16/16 um fingers
    "driver_mirror": 2,
    # Input pair of the output stage and the compensation capacitor
    "pair": 8, "cc_side": 50,
    # Well capacitors (MIM side in um), over 20 times the gate-to-well
    # capacitance of M10 and M13
    "cwp_side": 37, "cwn_side": 33,
    "rn_length": RN_LENGTH, "rp_length": RP_LENGTH,
}

SERVO_REFERENCE = 0.5e-6   # current of MS3 into the reference diode MS2
CHAIN_SOURCE = 0.5e-6      # I1 and I4
FEEDBACK_RANGE = range(10, 19, 2)
SENSE_RANGE = range(6, 11)


@dataclass
class Sizing:
    values: dict
    corners: dict = field(default_factory=dict)
    log: list = field(default_factory=list)

    def say(self, text):
        self.log.append(text)


def mirror_width(reference_width, current, reference_current=IBIAS):
    return round(reference_width * current / reference_current, 3)


def set_feedback(values, count):
    """M10 and M13 at count twentieths of their mirrors, in even counts for
    their two wells."""
    for side in ("p", "n"):
        values[f"feedback_{side}"] = 2 * round(count * values[f"mirror_{side}"] / 40)


def set_point(values, tables):
    """Finger count of MS1 that puts G at tt nearest G_SET, and that G."""
    best = None
    for ratio in SENSE_RANGE:
        values["sense_ratio"] = ratio
        model = StageModel(values, tables, "tt")
        try:
            gain = loop_gain(model.solve(), model).stage
        except DesignError:
            continue
        if best is None or abs(gain - G_SET) < abs(best[1] - G_SET):
            best = (ratio, gain)
    if best is None:
        raise DesignError("the servo finds no set point at tt")
    return best


def corner_bias(values, folder, corner):
    return StageModel(values, Tables(folder), corner).solve().bias_p


def corner_biases(values, folder, names):
    """Forward bias of the well of M10 at each corner, servo closed."""
    from concurrent.futures import ProcessPoolExecutor

    with ProcessPoolExecutor(workers(len(names))) as pool:
        return list(pool.map(corner_bias, [values] * len(names), [folder] * len(names), names))


def workers(count):
    return max(1, min(count, len(os.sched_getaffinity(0))))


def size(tables=None):
    """From the budgets and the loop-gain window to every sized value."""
    tables = tables or Tables()
    names = list(tables.corners)
    values = dict(CHOICES)
    sizing = Sizing(values)

    # chain sources and the servo's reference
    values["w_m1"] = mirror_width(20, CHAIN_SOURCE)
    values["w_m4"] = mirror_width(10, CHAIN_SOURCE)
    values["w_ms3"] = mirror_width(10, SERVO_REFERENCE)

    # chain: a quarter of its fingers are the diodes, the rest sense
    for side in ("n", "p"):
        values[f"chain_{side}"] = values[f"follower_{side}"] // 4
        values[f"sense_{side}"] = values[f"follower_{side}"] - values[f"chain_{side}"]

    # output stage: M18 (W/L = 10) carries IBIAS, and the tail M24 and the
    # sources M30 and M31 are fingers of W/L = 10, each source K times half
    # the tail; K from equation (5)
    values["tail"] = round(BUDGET["tail"] / IBIAS)
    values["source"] = round(BUDGET["outputs"] / 2 / IBIAS)
    if values["source"] != round(K_MIRROR * values["tail"] / 2):
        raise DesignError("the output budget is not K times the tail")
    values["k_in"] = 4
    values["k_out"] = K_MIRROR * values["k_in"]

    # set point and feedback mirrors, together: for each even count of M10
    # and M13 (two wells, one on either side of the mirror) the finger count
    # of MS1 whose sensed chain current puts G at tt nearest G_SET; of those,
    # the largest count that leaves the servo BIAS_LOW to BIAS_HIGH of
    # forward bias at every corner
    chosen = None
    for count in FEEDBACK_RANGE:
        set_feedback(values, count)
        ratio, gain = set_point(values, tables)
        values["sense_ratio"] = ratio
        try:
            biases = corner_biases(values, tables.folder, names)
        except DesignError:
            continue
        if min(biases) >= BIAS_LOW and max(biases) <= BIAS_HIGH:
            chosen = (count, ratio, gain, min(biases), max(biases))
    if chosen is None:
        raise DesignError("no count of M10 and M13 keeps the servo's bias within "
                          f"{BIAS_LOW} to {BIAS_HIGH} V at every corner")
    count, values["sense_ratio"], gain, low, high = chosen
    set_feedback(values, count)
    sizing.say(f"set point: MS1 at {values['sense_ratio']} fingers, G = {gain:.3f} at tt")
    sizing.say(f"feedback mirrors: {values['feedback_p']} of {values['mirror_p']} and "
               f"{values['feedback_n']} of {values['mirror_n']} fingers, forward bias "
               f"{low:.3f} to {high:.3f} V over the corners")

    evaluate(sizing, tables)
    return sizing


# ------------------------------------------------------------------------------
# Figures of the sized stage at every corner
# ------------------------------------------------------------------------------

def corner_figures(values, folder, corner, factor10=1.0):
    """The stage at one corner: servoed, at zero bias, and with M10 scaled
    by the fault's factor at zero bias; run in a worker of its own."""
    tables = Tables(folder)
    model = StageModel(values, tables, corner, factor10)
    point = model.solve()
    gains = loop_gain(point, model)
    stage = input_stage(point, model)
    zero_gains = loop_gain(model.solve(bias=0.0), model)
    zero = zero_gains.stage
    fault_model = StageModel(values, tables, corner, factor10 * FAULT_FACTOR)
    fault = loop_gain(fault_model.solve(bias=0.0), fault_model).stage
    parts = offset_sigma(model, point, values)
    small = point.small
    figures = {
        "g": gains.stage, "g5_loop": gains.g5, "g7_loop": gains.g7,
        "g_zero_bias": zero, "g5_zero_bias": zero_gains.g5, "g7_zero_bias": zero_gains.g7,
        "g_fault": fault,
        "bias_p": point.bias_p, "bias_n": point.bias_n,
        "offset": point.offset, "sigma": math.sqrt(sum(x * x for x in parts.values())),
        "sigma_parts": parts, "sigma_groups": offset_split(parts),
        "ratio_p": point.currents["I10"] / point.currents["I9"],
        "ratio_n": point.currents["I13"] / point.currents["I12"],
        "gm5_gm6": small["M5"]["gm_w"] / small["M6"]["gm_w"],
        "gm7_gm8": small["M7"]["gm_w"] / small["M8"]["gm_w"],
        "rin_paper": equations.rin_halves(
            equations.rin_nfet_half(stage.gm5, stage.gm6, stage.gm9, stage.gm10, stage.gds5,
                                    stage.gds6, stage.gds9, stage.gds10),
            equations.rin_pfet_half(stage.gm7, stage.gm8, stage.gm12, stage.gm13, stage.gds7,
                                    stage.gds8, stage.gds12, stage.gds13)),
        "rin_dc": equations.input_impedance(stage, 1.0).real,
        "rin_max": max(abs(equations.input_impedance(stage, frequency))
                       for frequency in np.logspace(0, 6, 121)),
        "gm9": stage.gm9, "cd5": stage.cd5,
        "vr": point.vr, "voltages": point.voltages,
        "currents": point.currents,
    }
    return corner, figures


def stage_figures(values, folder, names, factor10=1.0, jobs=None):
    from concurrent.futures import ProcessPoolExecutor

    jobs = jobs or workers(len(names))
    with ProcessPoolExecutor(jobs) as pool:
        futures = [pool.submit(corner_figures, values, folder, corner, factor10)
                   for corner in names]
        return dict(future.result() for future in futures)


def evaluate(sizing, tables):
    """Fill the figures of every corner and apply the procedure's checks."""
    values = sizing.values
    sizing.corners = stage_figures(values, tables.folder, list(tables.corners))
    problems = check_figures(sizing.corners)
    if problems:
        raise DesignError("; ".join(problems))


def check_figures(figures):
    """The sizer's checks of the loop gain: under the set point at zero bias,
    and with four sigma of margin to 1 at the set point. A G of None is a
    servo that found no set point with forward bias."""
    problems = []
    for corner, f in figures.items():
        if f["g_zero_bias"] >= G_SET:
            problems.append(f"G at zero bias is {f['g_zero_bias']:.3f} at {corner}, at or over "
                            f"the set point {G_SET}: the servo cannot pull G down")
        if f["g"] is None:
            problems.append(f"the servo finds no set point with forward bias at {corner}")
        elif f["g"] + 4 * G_SIGMA >= 1:
            problems.append(f"G at the set point is {f['g']:.3f} at {corner}, so G + 4 sigma "
                            f"reaches 1")
    return problems


def fault_reach(figures):
    """Corners where M10 at the fault's factor leaves the coupled zero-bias
    G under G_FAULT_FLOOR, so that rin stays positive under the fault."""
    return {corner: f["g_fault"] for corner, f in figures.items()
            if f["g_fault"] < G_FAULT_FLOOR}


# ------------------------------------------------------------------------------
# Elements, JSON and netlists
# ------------------------------------------------------------------------------

def render(template, values):
    """Element dicts of one cell from its template and the sized values."""
    elements = []
    for title, comment, body in template:
        for line in body.strip().splitlines():
            words = line.format(**values).split()
            element = {"name": words[0], "section": title}
            nets, parameters = [], {}
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=")
                    parameters[key.lower()] = value
                else:
                    nets.append(word)
            element["model"] = MODELS.get(nets[-1], nets[-1])
            element["nets"] = nets[:-1]
            if "m" in parameters:
                parameters["mult"] = parameters["m"]
            element.update(parameters)
            elements.append(element)
    return elements


def cells(values):
    values = {key: (f"{value:g}" if isinstance(value, float) else value)
              for key, value in values.items()}
    return place({
        "coa": {"ports": COA_PORTS.split(), "elements": render(COA, values),
                "comments": {title: comment for title, comment, _ in COA if comment}},
        "coa_gm": {"ports": COA_GM_PORTS.split(), "elements": render(COA_GM, values),
                   "comments": {title: comment for title, comment, _ in COA_GM if comment}},
    })


def place(layout):
    """The common-centroid placement of the matched groups of every cell,
    which the layout draws; the dummies take the count it draws."""
    for cell, data in layout.items():
        try:
            data["groups"] = placement.cell_groups(cell, data["elements"])
        except placement.PlacementError as error:
            raise DesignError(f"{cell}: {error}") from error
    return layout


def scale_element(layout, cell, name, factor):
    """Multiply the finger count of one transistor of a cell."""
    for element in layout[cell]["elements"]:
        if element["name"] == name:
            count = int(round(int(element["m"]) * factor))
            element["m"] = element["mult"] = str(count)
            return
    raise DesignError(f"{name} is not in {cell}")


def write_json(sizing, layout, path=SIZING):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figures = {corner: {key: value for key, value in f.items()}
               for corner, f in sizing.corners.items()}
    document = {"generator": "python -m recamp size", "values": sizing.values,
                "log": sizing.log, "corners": figures, "cells": place(layout)}
    path.write_text(json.dumps(document, indent=1) + "\n")
    return path


def read_json(path=SIZING):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"missing sizing {path}; run python -m recamp size")
    try:
        document = json.loads(path.read_text())
        for key in ("values", "corners", "cells"):
            document[key]
        for cell in ("coa", "coa_gm"):
            document["cells"][cell]["elements"]
    except (ValueError, KeyError, TypeError) as error:
        raise DesignError(f"garbled sizing {path}: {error}") from error
    return document


TITLES = {"coa": "Current-mode op amp with the loop-gain servo",
          "coa_gm": "Output transconductance stage of the amplifier"}
FORM = """
Transistors are written per finger, with m fingers and mult equal to m: the
kit scales its threshold correction by the instance width and its mismatch
by W L mult, so this form simulates like the extracted fingers.
"""


def element_line(element, widths):
    widths = list(widths) + [0] * len(element["nets"])
    nets = "  ".join(f"{net:<{width}s}" for net, width in zip(element["nets"], widths))
    name = f"{element['name']:<6s}{nets}"
    model = element["model"]
    if "fet" in model:
        return (f"{name}  {model}  W={element['w']:<5s}L={element['l']:<5s}"
                f"m={element['m']:<4s}mult={element['mult']}").rstrip()
    if "cap_mim" in model:
        return f"{name}  {model}  W={element['w']}  L={element['l']}  MF={element['mf']}"
    if "res_" in model:
        return f"{name}  {model}  L={element['l']}"
    return f"{name}  {model}"


def netlist(cell, layout):
    """SPICE text of one cell, written from the sizing."""
    rule = "* " + "=" * 78
    data = layout[cell]
    lines = [rule, f"* {cell + '.spice':<20s}{TITLES[cell]}", rule,
             f"* Generated by {GENERATOR} from the sizing of python -m recamp size;"
             " do not edit.", "",
             f".subckt {cell} {' '.join(data['ports'])}", ""]
    lines += ["* " + text for text in FORM.strip().splitlines()]
    widths = [5, 5, 3, 3] if cell == "coa" else [4, 4, 4, 4]
    current = None
    for element in data["elements"]:
        if element["section"] != current:
            current = element["section"]
            lines += ["", "* " + "-" * 78, f"* {current}", "* " + "-" * 78, ""]
            comment = data.get("comments", {}).get(current)
            if comment:
                lines += ["* " + text for text in comment.strip().splitlines()] + [""]
        lines.append(element_line(element, widths))
    lines += ["", f".ends {cell}"]
    return "\n".join(lines) + "\n"


def write_netlists(layout, folder=None):
    written = []
    for cell, path in NETLISTS.items():
        path = Path(folder) / path.name if folder else path
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(netlist(cell, layout))
        written.append(path)
    return written


# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------

def corner_table(figures):
    rows = [f"{'corner':9s}{'G':>7s}{'g5':>7s}{'g7':>7s}{'G0':>7s}{'g5 0':>7s}{'g7 0':>7s}"
            f"{'G fault':>9s}{'wp (V)':>8s}{'wn (V)':>8s}{'vos (mV)':>10s}{'sigma':>7s}"
            f"{'rin':>7s}"]
    for corner, f in figures.items():
        rows.append(f"{corner:9s}{f['g']:7.3f}{f['g5_loop']:7.3f}{f['g7_loop']:7.3f}"
                    f"{f['g_zero_bias']:7.3f}{f['g5_zero_bias']:7.3f}{f['g7_zero_bias']:7.3f}"
                    f"{f['g_fault']:9.3f}{f['bias_p']:8.3f}"
                    f"{f['bias_n']:8.3f}{f['offset'] * 1e3:10.2f}{f['sigma'] * 1e3:7.2f}"
                    f"{f['rin_dc']:7.0f}")
    return "\n".join(rows)


def split_table(figures):
    groups = list(OFFSET_GROUPS)
    rows = [f"{'offset sigma (mV)':18s}" + "".join(f"{group:>20s}" for group in groups)
            + f"{'total':>8s}"]
    for corner, f in figures.items():
        rows.append(f"{corner:18s}" + "".join(f"{f['sigma_groups'][group] * 1e3:20.2f}"
                                              for group in groups) + f"{f['sigma'] * 1e3:8.2f}")
    return "\n".join(rows)


def run_size(path=SIZING, tables_folder=gmid.TABLES):
    sizing = size(Tables(tables_folder))
    layout = cells(sizing.values)
    write_json(sizing, layout, path)
    return sizing


def corner_check(values, folder, corner, factor10):
    """G with both halves coupled at zero bias, and at the set point where
    the servo finds one with forward bias."""
    tables = Tables(folder)
    model = StageModel(values, tables, corner, factor10)
    zero = loop_gain(model.solve(bias=0.0), model).stage
    try:
        point = model.solve()
        servoed = loop_gain(point, model).stage if point.bias_p >= 0 else None
    except DesignError:
        servoed = None
    return corner, {"g_zero_bias": zero, "g": servoed}


def run_check(path=SIZING, tables_folder=gmid.TABLES):
    """The loop gain at zero bias and at the set point, recomputed with both
    halves coupled from the sized elements, M10 as drawn."""
    from concurrent.futures import ProcessPoolExecutor

    document = read_json(path)
    values = document["values"]
    m10 = next((e for e in document["cells"]["coa"]["elements"] if e["name"] == "XM10"), None)
    if m10 is None:
        raise DesignError(f"no XM10 in the sizing {path}")
    factor = int(m10["m"]) / int(values["feedback_p"])
    names = list(corners())
    with ProcessPoolExecutor(workers(len(names))) as pool:
        results = dict(pool.map(corner_check, [values] * len(names), [tables_folder] * len(names),
                                names, [factor] * len(names)))
    return results, check_figures(results)


def check_table(results):
    rows = [f"{'corner':9s}{'G0':>8s}{'G':>8s}"]
    for corner, f in results.items():
        servoed = f"{f['g']:8.3f}" if f["g"] is not None else f"{'none':>8s}"
        rows.append(f"{corner:9s}{f['g_zero_bias']:8.3f}{servoed}")
    return "\n".join(rows)
