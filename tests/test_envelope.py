# ==============================================================================
# test_envelope.py    Points of the envelope that are not locked corners
# ==============================================================================

import pytest

from conftest import ENVELOPE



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
