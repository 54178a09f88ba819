# ==============================================================================
# test_sweep.py       Sweep of the M10 fault factor
# ==============================================================================

import json

import pytest

from recamp import design, gmid, sweep
from recamp.__main__ import main

from test_design import SIZED

# Peak G of four factors, each at its own point
PEAKS = {1.1: ("ff_hot", 0.795), 2.8: ("sf_1v35_85c", 0.935), 2.9: ("ff_hot", 0.964),
         3.0: ("ff_hot", 0.969), 2.7: ("tt", 0.951)}


def gains(order):
    return {factor: {"tt": 0.5, PEAKS[factor][0]: PEAKS[factor][1], "ss_cold": None}
            for factor in order}


# ------------------------------------------------------------------------------
# Pick of the factors
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [sorted(PEAKS), sorted(PEAKS, reverse=True)])
def test_highest_three_in_either_order(order):
    assert sweep.highest(gains(order)) == [3.0, 2.9, 2.7]


@pytest.mark.parametrize("order", [sorted(PEAKS), sorted(PEAKS, reverse=True)])
def test_highest_leaves_out_odd_finger_counts(order):
    picked = sweep.highest(gains(order), allowed=lambda factor: sweep.drawable(12, factor))
    assert picked == [3.0, 2.7, 2.8]


def test_peak_skips_points_without_a_solution():
    assert sweep.peak({"tt": None, "ff_hot": 0.9}) == (0.9, "ff_hot")
    assert sweep.peak({"tt": None}) == (None, None)


def test_fingers_round_as_the_fault_draws_them():
    assert [sweep.fingers(12, factor) for factor in (1.1, 2.5, 2.9, 3.0)] == [13, 30, 35, 36]
    assert sweep.FACTORS[0] == 1.1 and sweep.FACTORS[-1] == 3.0 and len(sweep.FACTORS) == 20


# ------------------------------------------------------------------------------
# Sizing file
# ------------------------------------------------------------------------------

def test_missing_sizing_fails(tmp_path, capsys):
    assert main(["fault-sweep", "--sizing", str(tmp_path / "none.json")]) == 1
    assert "missing sizing" in capsys.readouterr().err


@pytest.mark.parametrize("text", ["{not json",
                                  json.dumps({"values": {}, "corners": {},
                                              "cells": {"coa": {"elements": []},
                                                        "coa_gm": {"elements": []}}})])
def test_garbled_sizing_fails(tmp_path, capsys, text):
    path = tmp_path / "sizing.json"
    path.write_text(text)
    assert main(["fault-sweep", "--sizing", str(path)]) == 1
    assert "garbled sizing" in capsys.readouterr().err


# ------------------------------------------------------------------------------
# One figure against the sizer's own check
# ------------------------------------------------------------------------------

def test_gain_at_tt_matches_the_sizer_check():
    _, result = sweep.point_gains(SIZED, gmid.TABLES, "tt", (2.5,))
    _, check = design.corner_check(SIZED, gmid.TABLES, "tt", 30 / 12)
    assert result[2.5] == pytest.approx(check["g_zero_bias"], rel=1e-6)
    assert 0.5 < result[2.5] < 1.0
