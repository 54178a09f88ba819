# ==============================================================================
# test_equations.py   Hand cases of the paper's equations and the input model
# ==============================================================================

import math
import re
from pathlib import Path

import pytest

from recamp import equations as eq
from recamp import kit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
U = 1e-6


# ------------------------------------------------------------------------------
# Input stage, equations (1) to (4)
# ------------------------------------------------------------------------------

def test_rin_open_loop():
    # 1 / (100 uS + 100 uS) = 5 kohm
    assert eq.rin_open_loop(100 * U, 100 * U) == pytest.approx(5000)


def test_rin_halves():
    # 1 kohm in parallel with 4 kohm is 800 ohm
    assert eq.rin_halves(1000, 4000) == pytest.approx(800)


def test_rin_nfet_half_without_gds():
    # (100u - 100u * 90u / 100u) / (100u * 100u) = 10u / 1e-8 = 1000 ohm
    assert eq.rin_nfet_half(gm5=100 * U, gm6=100 * U, gm9=100 * U, gm10=90 * U) == \
        pytest.approx(1000)


def test_rin_nfet_half_with_gds():
    # (1u + 100u + 1u) - 100u * 90u / (1u + 100u + 1u) = 102u - 88.235u = 13.765u,
    # over 1e-8: 1376.5 ohm
    assert eq.rin_nfet_half(100 * U, 100 * U, 100 * U, 90 * U, gds5=U, gds6=U, gds9=U,
                            gds10=U) == pytest.approx(1376.5, abs=0.1)


def test_rin_pfet_half_orders_its_mirror():
    # (50u - 200u * 40u / 200u) / (200u * 50u) = 10u / 1e-8 = 1000 ohm; with
    # the mirror's two sides swapped the term goes negative
    assert eq.rin_pfet_half(gm7=200 * U, gm8=200 * U, gm12=50 * U, gm13=40 * U) == \
        pytest.approx(1000)
    assert eq.rin_pfet_half(gm7=200 * U, gm8=200 * U, gm12=40 * U, gm13=50 * U) == \
        pytest.approx(-1250)


# ------------------------------------------------------------------------------
# Output stage, equations (5) to (12)
# ------------------------------------------------------------------------------

def test_mirror_gain():
    # (30 / 1) / (10 / 1) = 3, and a longer output device lowers it
    assert eq.mirror_gain(30, 1, 10, 1) == pytest.approx(3)
    assert eq.mirror_gain(30, 2, 10, 1) == pytest.approx(1.5)


def test_cmrr():
    # 100 uS times 10 Mohm = 1000, 60 dB
    assert eq.cmrr(100 * U, 10e6) == pytest.approx(1000)


def test_rout_simple_tail():
    assert eq.rout_simple_tail(1 * U) == pytest.approx(1e6)


def test_rout_cascode_tail():
    # 100u / (1u * 2u) = 50 Mohm
    assert eq.rout_cascode_tail(gm25=100 * U, gds24=1 * U, gds25=2 * U) == pytest.approx(50e6)


def test_rout_boosted_tail():
    # 100u * 50u / (1u * 2u * (1u + 1u)) = 5e-9 / 4e-18 = 1.25 Gohm
    assert eq.rout_boosted_tail(gm25=100 * U, gm19=50 * U, gds24=1 * U, gds25=2 * U,
                                gds19=1 * U, gds21=1 * U) == pytest.approx(1.25e9)


def test_rout_output():
    # 1u * 1u / 100u = 1e-8 and 1u * 2u / 50u = 4e-8; mean 2.5e-8, so 40 Mohm
    assert eq.rout_output(gm34=100 * U, gds34=1 * U, gds27=1 * U, gm32=50 * U, gds32=1 * U,
                          gds30=2 * U) == pytest.approx(40e6)


def test_current_gain_dc():
    # z sees 1 / (1u * 1u / 50u + 1u * 2u / 100u) = 1 / 4e-8 = 25 Mohm;
    # 3 * 100u / 2 * 25 Mohm = 3750
    assert eq.current_gain_dc(k=3, gm22=100 * U, gm15=50 * U, gds15=1 * U, gds11=1 * U,
                              gm16=100 * U, gds16=1 * U, gds14=2 * U) == pytest.approx(3750)


def test_gain_bandwidth():
    # 3 * 100u / (2 * 1 pF) = 1.5e8 rad/s, 23.87 MHz
    assert eq.gain_bandwidth(k=3, gm22=100 * U, cc=1e-12) == pytest.approx(23.873e6, rel=1e-4)


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def test_half_loop_gain():
    # 100u / 100u * 90u / 100u = 0.9; a load of 25 uS at g5 gives 0.8 * 0.9
    assert eq.half_loop_gain(100 * U, 100 * U, 100 * U, 90 * U) == pytest.approx(0.9)
    assert eq.half_loop_gain(100 * U, 100 * U, 100 * U, 90 * U, g_load=25 * U) == \
        pytest.approx(0.72)


def test_half_loop_gain_is_the_term_of_equation_3():
    arguments = dict(gds_follower=2 * U, gds_diode=3 * U, gds_mirror_in=U, gds_mirror_out=4 * U)
    gain = eq.half_loop_gain(120 * U, 100 * U, 80 * U, 70 * U, **arguments)
    rin = eq.rin_nfet_half(120 * U, 100 * U, 80 * U, 70 * U, gds5=2 * U, gds6=3 * U,
                           gds9=U, gds10=4 * U)
    assert rin == pytest.approx((2 * U + 80 * U + U) * (1 - gain) / (120 * U * 80 * U))


def test_loop_gain_with_return():
    # 0.9 * (1 + 200 uS * 300 ohm) = 0.9 * 1.06 = 0.954
    assert eq.loop_gain_with_return(0.9, 100 * U, 100 * U, 300) == pytest.approx(0.954)


def test_chain_admittance():
    # 100 uS and 300 uS in series: 75 uS; no chain gives none
    assert eq.chain_admittance(100 * U, 300 * U) == pytest.approx(75 * U)
    assert eq.chain_admittance(0, 300 * U) == 0


# ------------------------------------------------------------------------------
# Two-node input model
# ------------------------------------------------------------------------------

def symmetric(**changes):
    values = dict(gm5=100 * U, gm6=100 * U, gm7=100 * U, gm8=100 * U, gm9=100 * U,
                  gm10=90 * U, gm12=100 * U, gm13=90 * U)
    values.update(changes)
    return eq.InputStage(**values)


def test_two_node_model_reduces_to_equation_2():
    # Equal halves, no chain, no gds: (1 - 0.9) / 200 uS = 500 ohm
    assert eq.input_impedance(symmetric()) == pytest.approx(500)


@pytest.mark.parametrize("rv", [100, 300, 1000])
def test_two_node_model_with_return_resistance(rv):
    # Rv raises the loop gain as loop_gain_with_return says; 1 kohm turns
    # the input negative, as in the design review's case
    gain = eq.loop_gain_with_return(0.9, 100 * U, 100 * U, rv)
    assert eq.input_impedance(symmetric(rv=rv)).real == pytest.approx((1 - gain) / (200 * U))


def test_two_node_model_pole_lowers_the_loop_gain():
    # 2 pF on d5 and d7 against 100 uS: a pole at 7.96 MHz. At that frequency
    # the mirror gain is 0.9 / (1 + j), so zin = (1 - 0.45 + 0.45j) / 200 uS
    stage = symmetric(cd5=2e-12, cd7=2e-12)
    pole = 100 * U / (2 * math.pi * 2e-12)
    assert eq.input_impedance(stage, pole) == pytest.approx(complex(2750, 2250), rel=1e-9)


def read_params(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        if line.startswith(".param"):
            for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)", line):
                values[name] = float(value)
    return values


def test_two_node_model_matches_ngspice_with_unequal_halves(tmp_path):
    deck = CASES / "two_node.spice"
    values = read_params(deck)
    assert len(values) == 23
    stage = eq.InputStage(**values)
    output = kit.ngspice(tmp_path, deck.read_text(), ["set num_threads=1"], timeout=60)
    numbers = [float(x) for x in re.findall(r"^\w+\(v\(in\)\) = (\S+)$", output, re.M)]
    assert len(numbers) == 4, output
    for frequency, (real, imaginary) in ((1.0, numbers[:2]), (1e6, numbers[2:])):
        model = eq.input_impedance(stage, frequency)
        assert model.real == pytest.approx(real, rel=1e-4)
        assert model.imag == pytest.approx(imaginary, rel=1e-4, abs=1e-3)

    # The paper's equations (2) to (4) leave out the chain, Rv and the body
    # transconductance of the followers, and give 867 ohm against 894 ohm
    paper = eq.rin_halves(
        eq.rin_nfet_half(values["gm5"], values["gm6"], values["gm9"], values["gm10"],
                         values["gds5"], values["gds6"], values["gds9"], values["gds10"]),
        eq.rin_pfet_half(values["gm7"], values["gm8"], values["gm12"], values["gm13"],
                         values["gds7"], values["gds8"], values["gds12"], values["gds13"]))
    assert paper == pytest.approx(867.2, abs=0.5)
    assert numbers[0] == pytest.approx(894.4, abs=0.5)
