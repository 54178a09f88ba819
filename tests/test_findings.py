# ==============================================================================
# test_findings.py    Review findings on the first-cut amplifier
# ==============================================================================

import re

import pytest

from conftest import ROOT
import simulate

CORNERS = list(simulate.corners())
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


@pytest.mark.xfail(strict=True, reason="listed misses coa:spec:vr_rout_1meg and vr_rout_10meg: "
                   "hundreds of ohms at 1 MHz and kilohms at 10 MHz")
@pytest.mark.parametrize("corner", HEADROOM)
def test_return_node_under_50_ohm_to_10_mhz(design_runs, corner):
    figures = design_runs[("op", corner)]
    assert max(figures["vr_rout_dc_ohm"], figures["vr_rout_1meg_ohm"],
               figures["vr_rout_10meg_ohm"]) < 50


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

@pytest.mark.parametrize("corner", HEADROOM)
def test_op_quiescent_current(design_runs, corner):
    assert 0 < design_runs[("op", corner)]["iq_ua"] <= 80


@pytest.mark.parametrize("corner", ("tt", "ss_cold", "sf_cold", "ff_hot", "fs_cold"))
@pytest.mark.parametrize("device", ("m1", "m4", "m9", "m10", "m11", "m12", "m13", "m14",
                                    "mv5", "mv6", "mv7", "mv8", "mv10"))
def test_headroom_devices_saturated(design_runs, corner, device):
    """M1 to M14 for findings F4 and F13, MV5 to MV10 for the return-node buffer."""
    assert design_runs[("margins", corner)][f"{device}_margin_v"] > 0


def test_margins_agree_with_op_current(design_runs):
    for corner in HEADROOM:
        assert design_runs[("margins", corner)]["iq_ua"] == pytest.approx(
            design_runs[("op", corner)]["iq_ua"], rel=1e-3)


# ------------------------------------------------------------------------------
# F6: systematic offset at every corner
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
def test_systematic_offset_within_5_mv(design_runs, corner):
    assert abs(design_runs[("zin", corner)]["vos_mv"]) <= 5


@pytest.mark.parametrize("corner", CORNERS)
def test_input_resistance_positive(design_runs, corner):
    assert design_runs[("zin", corner)]["rin_dc_ohm"] >= 1
