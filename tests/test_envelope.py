# ==============================================================================
# test_envelope.py    Points of the envelope that are not locked corners
# ==============================================================================

import pytest

import simulate
from conftest import DESIGN, ENVELOPE, ROOT


@pytest.mark.parametrize("name", ENVELOPE)
def test_envelope_input_resistance(design_runs, name):
    figures = design_runs[(name, "zin")]
    assert 1 <= figures["rin_dc_ohm"] and figures["rin_max_ohm"] <= 1000


@pytest.mark.parametrize("name", ENVELOPE)
def test_envelope_servo_in_window(design_runs, name):
    figures = design_runs[(name, "op")]
    assert 0.02 <= figures["wp_fb_v"] <= 0.28
    assert 0.02 <= figures["wn_fb_v"] <= 0.28
    assert figures["iq_ua"] <= 80


@pytest.mark.parametrize("name", ENVELOPE)
def test_envelope_systematic_offset(design_runs, name):
    assert abs(design_runs[(name, "zin")]["vos_mv"]) <= 5


# ------------------------------------------------------------------------------
# Servo settling at the hot fs point (review of the servo change, R1)
# ------------------------------------------------------------------------------

# The servo settles within 100 us at the seven locked corners, but at fs,
# 1.35 V, 85 C the wells need only some 25 mV and the driver's mirrors run
# on tens of nA: mismatch sample 2 settles in 107 us (schematic). A listed
# miss of the servo issue.
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="R1: 107 us at fs, 1.35 V, 85 C, sample 2")
def test_envelope_servo_settles_at_hot_fs():
    point = dict(ENVELOPE["fs_1v35_85c"], name="fs_1v35_85c")
    figures = simulate.run(str(ROOT / "benches/startup.sp"), point, DESIGN, seed=2)
    assert figures["settle_us"] <= 100
