# ==============================================================================
# test_findings.py    Review findings on the first-cut amplifier
# ==============================================================================

import re

import pytest

from conftest import ROOT, DESIGN
import simulate

HEADROOM = ("ss_cold", "sf_cold", "ff_hot")


# ------------------------------------------------------------------------------
# F1: the return node is driven by a real buffer
# ------------------------------------------------------------------------------

def test_coa_holds_no_ideal_element():
    lines = (ROOT / "design/coa/coa.spice").read_text().splitlines()
    elements = [line.split()[0].lower() for line in lines
                if line.strip() and line[0] not in "*." and not line[0].isspace()]
    assert elements and all(name.startswith("x") for name in elements)


def test_return_node_driven_by_buffer():
    text = (ROOT / "design/coa/coa.spice").read_text()
    drains = re.findall(r"^(XMV\d+)\s+vr\s", text, re.M)
    follower = re.findall(r"^(XMV\d+)\s+\S+\s+\S+\s+vr\s", text, re.M)
    assert sorted(drains) == ["XMV10", "XMV11"]
    assert follower == ["XMV6"]


@pytest.mark.parametrize("corner", HEADROOM)
def test_op_prints_return_node_resistance(design_runs, corner):
    figures = design_runs[("op", corner)]
    for name in ("vr_rout_dc_ohm", "vr_rout_1meg_ohm", "vr_rout_10meg_ohm"):
        assert figures[name] > 0


def test_startup_fails_ringing_buffer(design_runs):
    assert design_runs[("ringing", "ff_hot")]["ripple_mv"] > 5


# ------------------------------------------------------------------------------
# F3: the zin bench fails a latching stage by its sign
# ------------------------------------------------------------------------------

def test_trial_stage_negative_at_ff_hot(design_runs):
    figures = design_runs[("trial", "ff_hot")]
    assert figures["rin_dc_ohm"] < 0
    assert figures["rin_max_ohm"] < 0


# ------------------------------------------------------------------------------
# F4, F5, F13: headroom and quiescent current
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner", ("tt", "ss_cold", "sf_cold", "ff_hot", "fs_cold"))
@pytest.mark.parametrize("device", ("m1", "m4", "m9", "m10", "m11", "m12", "m13", "m14",
                                    "mv5", "mv6", "mv7", "mv8", "mv10",
                                    "m2b", "m3b", "ms1", "msp", "mn2", "mp2", "mo2", "mo4",
                                    "mo9", "mw1", "mw4", "mw9"))
def test_headroom_devices_saturated(design_runs, corner, device):
    """M1 to M14 for F4 and F13, MV5 to MV10 for the buffer, the rest for the servo."""
    assert design_runs[("margins", corner)][f"{device}_margin_v"] > 0


def test_margins_agree_with_op_current(design_runs):
    for corner in HEADROOM:
        assert design_runs[("margins", corner)]["iq_ua"] == pytest.approx(
            design_runs[("op", corner)]["iq_ua"], rel=1e-3)


# ------------------------------------------------------------------------------
# Servo plan, section 1.1: no loop on the return-node current
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner", ("tt", "ff_hot"))
def test_return_current_loop_cancels_feedback(tmp_path, corner):
    case = (ROOT / "tests/cases/coa_offset_loop.spice").read_text()
    open_loop = tmp_path / "no_loop.spice"
    open_loop.write_text(case.replace(".param kk=1e-3", ".param kk=0"))
    bench = str(ROOT / "benches/zin.sp")
    with_loop = simulate.run(bench, corner, [str(DESIGN[0]), str(ROOT / "tests/cases/coa_offset_loop.spice")])
    without = simulate.run(bench, corner, [str(DESIGN[0]), str(open_loop)])
    assert without["rin_dc_ohm"] < 2500
    assert with_loop["rin_dc_ohm"] > 2 * without["rin_dc_ohm"]


# ------------------------------------------------------------------------------
# S5: current budget of the servo
# ------------------------------------------------------------------------------

def test_servo_budget(design_runs):
    assert design_runs[("budget", "tt")]["servo_ua"] <= 3
    assert design_runs[("budget", "ff_hot")]["servo_ua"] <= 4


def test_servo_reference_by_hand(design_runs):
    """MS3 is 5 um against the 10 um diode MB3 that carries the 1 uA reference."""
    assert design_runs[("budget", "tt")]["xms3_ua"] == pytest.approx(0.5, rel=0.1)
