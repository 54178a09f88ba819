# ==============================================================================
# equations.py        Small-signal equations of the amplifier
# ==============================================================================
#
# Equation numbers are those of "High CMRR Current Mode Operational Amplifier
# with a Novel Class AB Input Stage" (Altun and Kuntman). Conductances in S,
# resistances in ohm, capacitances in F, frequencies in Hz.

import math
from dataclasses import dataclass

import numpy as np


def parallel(*resistances):
    return 1.0 / sum(1.0 / r for r in resistances)


# ------------------------------------------------------------------------------
# Input stage, equations (1) to (4)
# ------------------------------------------------------------------------------

def rin_open_loop(gm5, gm7):
    """Input resistance without the feedback loops, equation (1)."""
    return 1.0 / (gm5 + gm7)


def rin_halves(rin1, rin2):
    """Input resistance from the two halves in parallel, equation (2)."""
    return parallel(rin1, rin2)


def rin_nfet_half(gm5, gm6, gm9, gm10, gds5=0.0, gds6=0.0, gds9=0.0, gds10=0.0):
    """Input resistance of the half through M5, M9, M10 and M6, equation (3)."""
    return ((gds5 + gm9 + gds9) - gm5 * gm10 / (gds10 + gm6 + gds6)) / (gm5 * gm9)


def rin_pfet_half(gm7, gm8, gm12, gm13, gds7=0.0, gds8=0.0, gds12=0.0, gds13=0.0):
    """Input resistance of the half through M7, M12, M13 and M8, equation (4)."""
    return ((gds7 + gm12 + gds12) - gm7 * gm13 / (gds13 + gm8 + gds8)) / (gm7 * gm12)


# ------------------------------------------------------------------------------
# Output stage, equations (5) to (12)
# ------------------------------------------------------------------------------

def mirror_gain(w_out, l_out, w_in, l_in):
    """Current gain K of the output mirrors, (W/L)29 / (W/L)28, equation (5)."""
    return (w_out / l_out) / (w_in / l_in)


def cmrr(gm22, rout_tail):
    """Common-mode rejection gm22,23 times the tail resistance, equation (6)."""
    return gm22 * rout_tail


def rout_simple_tail(gds24):
    """Output resistance of the simple tail source, equation (7)."""
    return 1.0 / gds24


def rout_cascode_tail(gm25, gds24, gds25):
    """Output resistance of the cascoded tail source, equation (8)."""
    return gm25 / (gds24 * gds25)


def rout_boosted_tail(gm25, gm19, gds24, gds25, gds19, gds21):
    """Output resistance of the gain-boosted tail source, equation (9)."""
    return gm25 * gm19 / (gds24 * gds25 * (gds19 + gds21))


def rout_output(gm34, gds34, gds27, gm32, gds32, gds30):
    """Output resistance at outp or outn, equation (10).

    Coded as printed: the mean of the two cascode conductances, inverted. The
    two cascodes of one output in parallel give half of that; the prediction
    check of the sizer compares both forms with simulation."""
    return 1.0 / ((gds34 * gds27 / gm34 + gds32 * gds30 / gm32) / 2.0)


def current_gain_dc(k, gm22, gm15, gds15, gds11, gm16, gds16, gds14):
    """DC current gain: the transimpedance at z times K gm22,23 / 2, equation (11)."""
    return k * gm22 / 2.0 / (gds15 * gds11 / gm15 + gds16 * gds14 / gm16)


def gain_bandwidth(k, gm22, cc):
    """Gain-bandwidth product of the compensated amplifier, equation (12)."""
    return k * gm22 / (2.0 * cc) / (2.0 * math.pi)


# ------------------------------------------------------------------------------
# Loop gain of each half
# ------------------------------------------------------------------------------

def half_loop_gain(gm_follower, gm_diode, gm_mirror_in, gm_mirror_out, gds_follower=0.0,
                   gds_diode=0.0, gds_mirror_in=0.0, gds_mirror_out=0.0, g_load=0.0):
    """Signal loop gain of one half, the term that equation (3) or (4)
    subtracts, as a fraction of the first term.

    For the nfet half: follower M5, diode M6, mirror M9 to M10. g_load is a
    conductance at the gate node (g5 or g7) that the paper's model lacks."""
    return (gm_follower / (gm_diode + gds_diode + gds_mirror_out + g_load)
            * gm_mirror_out / (gm_mirror_in + gds_mirror_in + gds_follower))


def loop_gain_with_return(gain, gm6, gm8, rv):
    """Loop gain raised by a resistance Rv at the return node: a signal moves
    the currents of M6 and M8 at vr the same way, and vr moves with them."""
    return gain * (1.0 + (gm6 + gm8) * rv)


def chain_admittance(gm2, gm3):
    """The chain's diodes M2 and M3 in series between g5 and g7."""
    if gm2 <= 0 or gm3 <= 0:
        return 0.0
    return gm2 * gm3 / (gm2 + gm3)


# ------------------------------------------------------------------------------
# Two-node input model
# ------------------------------------------------------------------------------

@dataclass
class InputStage:
    """Small-signal parameters of the input stage (S, ohm, F).

    Nodes: in, g5, g7, d5, d7 and vr. The chain M2, M3 joins g5 and g7, and
    Rv ties vr to ground. gm2b and gm3b are the sense fingers of a split
    chain, which share the midpoint m but draw from nodes held for AC. cd5
    and cd7 set the pole of the mirrors M9 to M10 and M12 to M13. g5_load
    and g7_load are conductances at the gate nodes that the paper's model
    lacks. gmb5 and gmb7 act between in and the wells of the followers,
    which sit at vr."""
    gm5: float
    gm6: float
    gm7: float
    gm8: float
    gm9: float
    gm10: float
    gm12: float
    gm13: float
    gm2: float = 0.0
    gm3: float = 0.0
    gm2b: float = 0.0
    gm3b: float = 0.0
    gmb5: float = 0.0
    gmb7: float = 0.0
    gds5: float = 0.0
    gds6: float = 0.0
    gds7: float = 0.0
    gds8: float = 0.0
    gds9: float = 0.0
    gds10: float = 0.0
    gds12: float = 0.0
    gds13: float = 0.0
    rv: float = 0.0
    cd5: float = 0.0
    cd7: float = 0.0
    g5_load: float = 0.0
    g7_load: float = 0.0


NODES = ["in", "g5", "g7", "d5", "d7", "vr"]


def input_admittance_matrix(stage, frequency=0.0):
    """Nodal admittance matrix of the input stage at one frequency."""
    s = 2j * math.pi * frequency
    index = {name: position for position, name in enumerate(NODES)}
    matrix = np.zeros((len(NODES), len(NODES)), dtype=complex)

    def conductance(a, b, g):
        for x, y in ((a, b), (b, a)):
            if x is not None:
                matrix[index[x], index[x]] += g
                if y is not None:
                    matrix[index[x], index[y]] -= g

    def transconductance(out_from, out_to, control_plus, control_minus, gm):
        # Current gm (v+ - v-) flows from node out_from to node out_to.
        for node, sign in ((out_from, 1), (out_to, -1)):
            if node is None:
                continue
            if control_plus is not None:
                matrix[index[node], index[control_plus]] += sign * gm
            if control_minus is not None:
                matrix[index[node], index[control_minus]] -= sign * gm

    p = stage
    # Followers: M5 from d5 to in, M7 from in to d7
    transconductance("d5", "in", "g5", "in", p.gm5)
    transconductance("d5", "in", "vr", "in", p.gmb5)
    conductance("d5", "in", p.gds5)
    transconductance("in", "d7", "in", "g7", p.gm7)
    transconductance("in", "d7", "in", "vr", p.gmb7)
    conductance("in", "d7", p.gds7)

    # Mirror inputs M9 and M12 as diodes, with the pole capacitances
    conductance("d5", None, p.gm9 + p.gds9 + s * p.cd5)
    conductance("d7", None, p.gm12 + p.gds12 + s * p.cd7)

    # Feedback mirrors M10 into g5 and M13 out of g7
    transconductance(None, "g5", None, "d5", p.gm10)
    conductance("g5", None, p.gds10 + p.g5_load)
    transconductance("g7", None, "d7", None, p.gm13)
    conductance("g7", None, p.gds13 + p.g7_load)

    # Feedback diodes M6 from g5 to vr and M8 from vr to g7, and the chain
    conductance("g5", "vr", p.gm6 + p.gds6)
    conductance("vr", "g7", p.gm8 + p.gds8)
    chain_in(matrix, index, p)
    return matrix


def chain_in(matrix, index, p):
    # The midpoint m is eliminated: it sits at the gm-weighted mean of g5 and
    # g7, and only the diode fingers draw from g5 and feed g7.
    total_n, total_p = p.gm2 + p.gm2b, p.gm3 + p.gm3b
    if total_n <= 0 or total_p <= 0:
        return
    from_g5 = p.gm2 * total_p / (total_n + total_p)
    into_g7 = p.gm3 * total_n / (total_n + total_p)
    five, seven = index["g5"], index["g7"]
    matrix[five, five] += from_g5
    matrix[five, seven] -= from_g5
    matrix[seven, five] -= into_g7
    matrix[seven, seven] += into_g7


def input_impedance(stage, frequency=0.0):
    """Impedance at in of the two-node model, vr held by Rv."""
    matrix = input_admittance_matrix(stage, frequency)
    if stage.rv > 0:
        matrix[-1, -1] += 1.0 / stage.rv
    else:
        matrix = matrix[:-1, :-1]
    current = np.zeros(matrix.shape[0], dtype=complex)
    current[0] = 1.0
    return complex(np.linalg.solve(matrix, current)[0])


# ------------------------------------------------------------------------------
# Loop gain with both feedback mirrors broken
# ------------------------------------------------------------------------------

@dataclass
class LoopGains:
    """Return ratios at the breaks of M10 (g5) and M13 (g7)."""
    matrix: np.ndarray

    @property
    def stage(self):
        """The larger eigenvalue of the return-ratio matrix, the loop gain G."""
        return float(max(np.linalg.eigvals(self.matrix).real))

    @property
    def g5(self):
        """Return ratio at g5 with the loop at g7 closed."""
        t = self.matrix.real
        return float(t[0, 0] + t[0, 1] * t[1, 0] / (1 - t[1, 1]))

    @property
    def g7(self):
        t = self.matrix.real
        return float(t[1, 1] + t[1, 0] * t[0, 1] / (1 - t[0, 0]))


def loop_gains(stage, frequency=0.0, in_held=True):
    """Return ratios of the two feedback mirrors, with in held for AC.

    A unit current is pushed into g5 (the sense of M10's drain current) or
    drawn from g7 (that of M13), and the currents the broken mirrors would
    return are read."""
    from dataclasses import replace

    broken = replace(stage, gm10=0.0, gm13=0.0)
    matrix = input_admittance_matrix(broken, frequency)
    keep = list(range(len(NODES)))
    if stage.rv > 0:
        matrix[-1, -1] += 1.0 / stage.rv
    else:
        keep.remove(NODES.index("vr"))
    if in_held:
        keep.remove(NODES.index("in"))
    matrix = matrix[np.ix_(keep, keep)]
    names = [NODES[k] for k in keep]
    result = np.zeros((2, 2), dtype=complex)
    for column, (node, sign) in enumerate((("g5", 1.0), ("g7", -1.0))):
        current = np.zeros(len(keep), dtype=complex)
        current[names.index(node)] = sign
        volts = np.linalg.solve(matrix, current)
        result[0, column] = -stage.gm10 * volts[names.index("d5")]
        result[1, column] = stage.gm13 * volts[names.index("d7")]
    return LoopGains(result)
