# ==============================================================================
# test_loopgain.py    Loop-break deck and its netlist writer
# ==============================================================================

import pytest

from conftest import ROOT
import loopgain
import simulate

CASES = ROOT / "tests/cases"


def ideal(case, tmp_path):
    return loopgain.measure("tt", [CASES / case], folder=tmp_path)


# ------------------------------------------------------------------------------
# Deck on cells of known answer
# ------------------------------------------------------------------------------

def test_uncoupled_halves(tmp_path):
    figures = ideal("ideal_stage.spice", tmp_path)
    assert figures["g5_loop"] == pytest.approx(0.4, rel=1e-3)
    assert figures["g7_loop"] == pytest.approx(0.3, rel=1e-3)
    assert figures["stage_loop"] == pytest.approx(0.4, rel=1e-3)
    assert figures["g5_from_g7"] == pytest.approx(0, abs=1e-6)
    assert figures["rin_ohm"] == pytest.approx(2210.5, rel=1e-3)
    assert figures["rin_blackman_ohm"] == pytest.approx(2210.5, rel=1e-3)


def test_coupled_halves_stronger_g7(tmp_path):
    figures = ideal("ideal_stage_coupled.spice", tmp_path)
    assert figures["g5_return"] == pytest.approx(0.225, rel=1e-3)
    assert figures["g7_return"] == pytest.approx(0.3, rel=1e-3)
    assert figures["g5_from_g7"] == pytest.approx(0.075, rel=1e-3)
    assert figures["g7_from_g5"] == pytest.approx(0.1, rel=1e-3)
    assert figures["g5_loop"] == pytest.approx(0.2357, rel=1e-3)
    assert figures["g7_loop"] == pytest.approx(0.3097, rel=1e-3)
    assert figures["stage_loop"] == pytest.approx(0.3568, rel=1e-3)
    assert figures["rin_ohm"] == pytest.approx(2183.7, rel=1e-3)
    assert figures["rin_blackman_ohm"] == pytest.approx(2183.7, rel=1e-3)


# ------------------------------------------------------------------------------
# Second method: Blackman's rin against the zin bench on the design
# ------------------------------------------------------------------------------

def test_stage_loop_implies_zin_bench_rin(design_runs):
    figures = design_runs[("gloop", "tt")]
    bench = design_runs[("zin", "tt")]
    assert figures["rin_blackman_ohm"] == pytest.approx(bench["rin_dc_ohm"], rel=0.02)
    assert 0 < figures["stage_loop"] < 1
    assert abs(loopgain.blackman_error(figures)) < loopgain.BLACKMAN_TOLERANCE


# ------------------------------------------------------------------------------
# Broken netlist
# ------------------------------------------------------------------------------

NETLIST = """.subckt coa vdd vss in outp outn ibias vref
XM10 g5 d5 vdd wp pfet
XM13 g7 d7 vss wn nfet
XM6  g5 g5 vr vr nfet
.ends coa
"""


def test_break_renames_only_the_drains():
    text = loopgain.break_loop(NETLIST)
    assert text.splitlines()[0] == ".subckt coa_brk vdd vss in outp outn ibias vref g5 g5_ret g7 g7_ret"
    assert "XM10 g5_ret d5 vdd wp pfet" in text
    assert "XM13 g7_ret d7 vss wn nfet" in text
    assert "XM6  g5 g5 vr vr nfet" in text
    assert text.rstrip().endswith(".ends coa_brk")


def test_break_missing_device_fails():
    with pytest.raises(loopgain.LoopBreakError, match="XM13 not found"):
        loopgain.break_loop(NETLIST.replace("XM13", "XM99"))


def test_break_wrong_drain_fails():
    with pytest.raises(loopgain.LoopBreakError, match="expected g5"):
        loopgain.break_loop(NETLIST.replace("XM10 g5", "XM10 d5"))


def test_break_missing_cell_fails():
    with pytest.raises(loopgain.LoopBreakError, match="no subcircuit coa"):
        loopgain.break_loop(NETLIST.replace(".subckt coa", ".subckt other"))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(simulate.SimulationError, match="missing file"):
        loopgain.measure("tt", [CASES / "none.spice"], folder=tmp_path)


def test_blackman_error_sign():
    assert loopgain.blackman_error({"rin_blackman_ohm": 110, "rin_ohm": 100}) == pytest.approx(0.1)
    assert loopgain.blackman_error({"rin_blackman_ohm": 90, "rin_ohm": 100}) == pytest.approx(-0.1)


# ------------------------------------------------------------------------------
# Broken extracted netlist, fingers found by their well
# ------------------------------------------------------------------------------

EXTRACTED = """.subckt coa vdd vss in outp outn ibias vref
X0 g5 d5 vdd wp pfet w=4 l=0.5
X1 vdd d5 g5 wp pfet w=4 l=0.5
X2 g7 d7 vss wn nfet w=2 l=1
X3 g5 g5 vr vr nfet w=10 l=1
C0 g5 vss 1f
.ends coa
"""


def test_break_by_bulk_takes_either_end():
    text = loopgain.break_by_bulk(EXTRACTED)
    assert text.splitlines()[0].endswith("vref g5 g5_ret g7 g7_ret")
    assert "X0 g5_ret d5 vdd wp pfet w=4 l=0.5" in text
    assert "X1 vdd d5 g5_ret wp pfet w=4 l=0.5" in text
    assert "X2 g7_ret d7 vss wn nfet w=2 l=1" in text
    assert "X3 g5 g5 vr vr nfet w=10 l=1" in text
    assert "C0 g5 vss 1f" in text


def test_break_by_bulk_missing_well_fails():
    with pytest.raises(loopgain.LoopBreakError, match="no transistor in well wn"):
        loopgain.break_by_bulk(EXTRACTED.replace(" wn ", " vss "))


def test_break_by_bulk_both_ends_fail():
    with pytest.raises(loopgain.LoopBreakError, match="2 terminals on g5"):
        loopgain.break_by_bulk(EXTRACTED.replace("X0 g5 d5 vdd wp", "X0 g5 d5 g5 wp"))
